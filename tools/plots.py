# ------------------------------------------------------------------------------
# plots.py   datasheet figures from named runs
# ------------------------------------------------------------------------------
# QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -rd out=doc \
#     -rd model=MODEL_RUN -rd startup=STARTUP_RUN -rd balance=BALANCE_BENCH \
#     -r tools/plots.py
#
# Neither Python on this machine has matplotlib, so the figures are drawn
# with the Qt painter that KLayout carries. Text needs Qt's font database,
# which exists under -z with the offscreen platform but not under -zz.

import math
import os
import re
import sys
import tomllib

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "vco.limits.toml")

WIDTH = 640
HEIGHT = 400


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# signoff keeps each run in OUT/spec/BENCH/RUN, and a figure names the run
# by BENCH/RUN.
def run_name(folder):
    parts = os.path.abspath(folder).split(os.sep)
    if "spec" in parts[:-1]:
        return "/".join(parts[len(parts) - parts[::-1].index("spec"):])
    return shown(folder)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"{shown(path)} cannot be read ({error.strerror})")


# Rows of numbers, at least the columns asked for; the first are returned.
def read_table(path, columns):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if not rows and all(re.match(r"^[A-Za-z_]", word) for word in words):
                continue
            raise PlotError(f"{shown(path)}:{number}: not a row of numbers: {line.strip()}")
        if len(values) < columns:
            raise PlotError(f"{shown(path)}:{number}: {len(values)} columns, {columns} expected")
        rows.append(values[:columns])
    if not rows:
        raise PlotError(f"{shown(path)} holds no rows")
    return rows


def figures(path):
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def figure(path, name):
    values = figures(path)
    if name not in values:
        raise PlotError(f"{shown(path)} prints no {name}")
    return values[name]


def corner_names():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def corner_of(folder):
    name = os.path.basename(os.path.normpath(folder))
    for corner in sorted(corner_names(), key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    raise PlotError(f"{shown(folder)} is not named after a corner of {shown(LIMITS)}")


# The cells that signoff wrote for the run say whether the core was the
# extracted layout or its schematic, on its own or in the macro extracted
# whole.
def core_netlist(folder):
    path = os.path.join(folder, "cells.spice")
    text = read_text(path)
    if re.search(r"^\*\s*vco_macro, extracted", text, re.MULTILINE):
        return "macro extracted whole"
    if re.search(r"^\*\s*vco_core, extracted", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\.subckt\s+vco_core\s", text, re.MULTILINE | re.IGNORECASE):
        return "schematic core"
    raise PlotError(f"{shown(path)} holds no vco_core")


# The bench's own parameters, as signoff wrote them into the run's deck
def deck_parameters(folder):
    found = {}
    for line in read_text(os.path.join(folder, "run.sp")).splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
                found.setdefault(name, value)
    for name in ("code", "vtune_v"):
        if name not in found:
            raise PlotError(f"{shown(folder)}/run.sp sets no {name}")
    return found


def limit(row, bound):
    with open(LIMITS, "rb") as handle:
        for spec in tomllib.load(handle).get("spec", []):
            if spec.get("name") == row and bound in spec:
                return float(spec[bound]), spec.get("unit", "")
    raise PlotError(f"{shown(LIMITS)} has no row {row} with a {bound}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def nice_ticks(low, high, count=6, step=None):
    if step:
        first, last = math.floor(low / step) * step, math.ceil(high / step) * step
        return [first + index * step for index in range(int(round((last - first) / step)) + 1)], step
    span = high - low
    if span <= 0:
        span = abs(low) or 1.0
        low, high = low - span / 2, high + span / 2
        span = high - low
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw)
    first = math.floor(low / step + 1e-9) * step
    last = math.ceil(high / step - 1e-9) * step
    ticks = []
    value = first
    while value <= last + step / 2:
        ticks.append(round(value, 12))
        value += step
    return ticks, step


def tick_label(value, step):
    decimals = max(0, -int(math.floor(math.log10(step) + 1e-9)))
    if step * 10 ** decimals % 1:
        decimals += 1
    return f"{value:.{decimals}f}"


def colour(text):
    return pya.QColor(text)


def pen(text, width=1.0, style=None):
    result = pya.QPen(colour(text))
    result.setWidthF(width)
    if style is not None:
        result.setStyle(style)
    return result


def align(*flags):
    value = flags[0]
    for flag in flags[1:]:
        value = value | flag
    return value.to_i() if hasattr(value, "to_i") else int(value)


class Plot:
    left = 70
    right = 20
    top = 46
    bottom = 48
    legend_corner = "upper left"

    def __init__(self, title, subtitle, xlabel, ylabel, xrange, yrange, xstep=None):
        self.image = pya.QImage(WIDTH, HEIGHT, pya.QImage.Format_ARGB32)
        self.image.fill(colour("#ffffff"))
        self.painter = pya.QPainter(self.image)
        self.painter.setRenderHint(pya.QPainter.Antialiasing, True)
        self.xticks, self.xstep = nice_ticks(*xrange, step=xstep)
        self.yticks, self.ystep = nice_ticks(*yrange)
        self.x0, self.x1 = self.xticks[0], self.xticks[-1]
        self.y0, self.y1 = self.yticks[0], self.yticks[-1]
        self.box = pya.QRectF(self.left, self.top, WIDTH - self.left - self.right,
                              HEIGHT - self.top - self.bottom)
        self.legend = []
        self.frame(title, subtitle, xlabel, ylabel)

    def font(self, pixels, bold=False):
        result = pya.QFont("DejaVu Sans")
        result.setPixelSize(pixels)
        result.setBold(bold)
        self.painter.setFont(result)

    def text(self, x, y, width, height, flags, words, tint="#000000"):
        self.painter.setPen(pen(tint))
        self.painter.drawText(pya.QRectF(x, y, width, height), flags, words)

    def px(self, x):
        return self.box.left + (x - self.x0) / (self.x1 - self.x0) * self.box.width

    def py(self, y):
        return self.box.bottom - (y - self.y0) / (self.y1 - self.y0) * self.box.height

    def frame(self, title, subtitle, xlabel, ylabel):
        painter = self.painter
        self.font(13, True)
        self.text(0, 4, WIDTH, 18, align(pya.Qt.AlignHCenter, pya.Qt.AlignVCenter), title)
        self.font(11)
        self.text(0, 22, WIDTH, 16, align(pya.Qt.AlignHCenter, pya.Qt.AlignVCenter), subtitle,
                  "#404040")

        painter.setPen(pen("#e4e4e4"))
        for x in self.xticks:
            painter.drawLine(pya.QLineF(self.px(x), self.box.top, self.px(x), self.box.bottom))
        for y in self.yticks:
            painter.drawLine(pya.QLineF(self.box.left, self.py(y), self.box.right, self.py(y)))
        painter.setPen(pen("#000000"))
        painter.setBrush(pya.QBrush(pya.Qt.NoBrush))
        painter.drawRect(self.box)

        self.font(11)
        for x in self.xticks:
            self.text(self.px(x) - 40, self.box.bottom + 3, 80, 14,
                      align(pya.Qt.AlignHCenter, pya.Qt.AlignTop), tick_label(x, self.xstep))
        for y in self.yticks:
            self.text(0, self.py(y) - 7, self.left - 5, 14,
                      align(pya.Qt.AlignRight, pya.Qt.AlignVCenter), tick_label(y, self.ystep))
        self.text(self.box.left, HEIGHT - 20, self.box.width, 16,
                  align(pya.Qt.AlignHCenter, pya.Qt.AlignVCenter), xlabel)
        painter.save()
        painter.translate(14, self.box.top + self.box.height / 2)
        painter.rotate(-90)
        self.text(-self.box.height / 2, -8, self.box.height, 16,
                  align(pya.Qt.AlignHCenter, pya.Qt.AlignVCenter), ylabel)
        painter.restore()
        painter.setClipRect(self.box)

    def line(self, xs, ys, tint, width=1.2, style=None, label=None):
        points = [pya.QPointF(self.px(x), self.py(y)) for x, y in zip(xs, ys)]
        self.painter.setPen(pen(tint, width, style))
        self.painter.setBrush(pya.QBrush(pya.Qt.NoBrush))
        self.painter.drawPolyline(pya.QPolygonF(points))
        if label:
            self.legend.append(("line", tint, label, style))

    def markers(self, xs, ys, tint, shape="circle", filled=False, label=None, size=4.0):
        self.painter.setPen(pen(tint, 1.4))
        self.painter.setBrush(pya.QBrush(colour(tint)) if filled else pya.QBrush(pya.Qt.NoBrush))
        for x, y in zip(xs, ys):
            self.marker(self.px(x), self.py(y), shape, size)
        if label:
            self.legend.append((shape, tint, label, filled))

    def marker(self, x, y, shape, size):
        if shape == "square":
            self.painter.drawRect(pya.QRectF(x - size, y - size, 2 * size, 2 * size))
        else:
            self.painter.drawEllipse(pya.QPointF(x, y), size, size)

    def label(self, x, y, words, tint="#000000", dx=0, dy=-14):
        self.font(10)
        self.text(self.px(x) - 30 + dx, self.py(y) + dy, 60, 12,
                  align(pya.Qt.AlignHCenter, pya.Qt.AlignVCenter), words, tint)

    def draw_legend(self, corner="upper left"):
        if not self.legend:
            return
        self.font(11)
        metrics = pya.QFontMetrics(self.painter.font)
        width = 34 + max(metrics.boundingRect(entry[2]).width for entry in self.legend)
        height = 8 + 16 * len(self.legend)
        x = self.box.left + 8 if "left" in corner else self.box.right - 8 - width
        y = self.box.top + 8 if "upper" in corner else self.box.bottom - 8 - height
        painter = self.painter
        painter.setPen(pen("#a0a0a0"))
        painter.setBrush(pya.QBrush(colour("#ffffff")))
        painter.drawRect(pya.QRectF(x, y, width, height))
        for index, (kind, tint, words, extra) in enumerate(self.legend):
            middle = y + 12 + 16 * index
            if kind == "line":
                painter.setPen(pen(tint, 1.6, extra))
                painter.drawLine(pya.QLineF(x + 6, middle, x + 24, middle))
            else:
                painter.setPen(pen(tint, 1.4))
                painter.setBrush(pya.QBrush(colour(tint)) if extra else pya.QBrush(pya.Qt.NoBrush))
                self.marker(x + 15, middle, kind, 4.0)
            self.text(x + 30, middle - 8, width - 30, 16,
                      align(pya.Qt.AlignLeft, pya.Qt.AlignVCenter), words)

    def save(self, path, source):
        self.painter.setClipping(False)
        self.draw_legend(self.legend_corner)
        self.painter.end()
        self.image.setText("Description", f"Generated by tools/plots.py from {source}")
        if not self.image.save(path, "PNG"):
            raise PlotError(f"{shown(path)} cannot be written")
        print(f"plots.py: wrote {shown(path)} from {source}")


def spread(values, margin=0.05):
    low, high = min(values), max(values)
    pad = (high - low) * margin
    return low - pad, high + pad


# ------------------------------------------------------------------------------
# Tuning curves: model and transistors
# ------------------------------------------------------------------------------

def code_tint(code):
    hue = int(240 - 240 * code / 15)
    return pya.QColor.fromHsv(hue, 200, 200).name()


def plot_tuning(folder, out):
    curves = read_table(os.path.join(folder, "model_curves.txt"), 3)
    points = read_table(os.path.join(folder, "transistor_points.txt"), 3)
    corner = corner_of(folder)
    netlist = core_netlist(folder)
    for name in ("model_curves.txt", "transistor_points.txt"):
        match = re.search(r"\bcorner (\S+?):", read_text(os.path.join(folder, name)))
        if match and match.group(1) != corner:
            raise PlotError(f"{name} was written at {match.group(1)}, its folder is {corner}")

    codes = sorted({int(round(code)) for code, _, _ in curves})
    if codes != list(range(16)):
        raise PlotError(f"model_curves.txt covers codes {codes}, not 0 to 15")
    vtunes = [row[1] for row in curves + points]
    ghz = [row[2] for row in curves + points]

    plot = Plot(f"Frequency against VTUNE, all codes, {corner}",
                f"run {run_name(folder)}: model (lines), {netlist} (points)",
                "VTUNE (V)", "Frequency (GHz)", spread(vtunes, 0.0),
                (min(ghz), max(ghz) + 0.3 * (max(ghz) - min(ghz))))
    for code in codes:
        rows = sorted((row for row in curves if int(round(row[0])) == code), key=lambda row: row[1])
        label = f"model, code {code}" if code in (0, 15) else None
        plot.line([row[1] for row in rows], [row[2] for row in rows], code_tint(code), 1.2,
                  label=label)
    plot.markers([row[1] for row in points], [row[2] for row in points], "#000000",
                 label=f"transistors, codes {', '.join(sorted({str(int(row[0])) for row in points}, key=int))}")
    plot.save(out, run_name(folder))


# ------------------------------------------------------------------------------
# Start-up envelope
# ------------------------------------------------------------------------------

def envelope(times, values):
    peaks = []
    start = 0
    for index in range(1, len(values)):
        if (values[index - 1] < 0) != (values[index] < 0):
            if index - start > 1:
                segment = max(range(start, index), key=lambda i: abs(values[i]))
                peaks.append((times[segment], abs(values[segment])))
            start = index
    return peaks


def plot_startup(folder, out):
    rows = read_table(os.path.join(folder, "startup.dat"), 3)
    post = os.path.join(folder, "post.log")
    t90_ns = figure(post, "t90_ns")
    amplitude = figure(post, "amp_diff_v")
    command = read_text(os.path.join(folder, "post.log.cmd"))
    match = re.search(r"-enable\s+([0-9.eE+-]+)n\b", command)
    if not match:
        raise PlotError(f"{shown(folder)}/post.log.cmd gives no -enable time in ns")
    enable_ns = float(match.group(1))
    corner = corner_of(folder)
    netlist = core_netlist(folder)

    times = [row[0] * 1e9 for row in rows]
    differential = [row[1] - row[2] for row in rows]
    peaks = envelope(times, differential)
    if len(peaks) < 10:
        raise PlotError(f"{shown(folder)}/startup.dat holds {len(peaks)} half cycles")

    top = max(abs(value) for value in differential)
    parameters = deck_parameters(folder)
    plot = Plot(f"Start-up from tank noise, code {parameters['code']}, "
                f"VTUNE {parameters['vtune_v']} V, {corner}",
                f"run {run_name(folder)}, {netlist}",
                "Time (ns)", "outp - outn (V)", (times[0], times[-1]), (-1.1 * top, 1.1 * top))
    plot.legend_corner = "lower right"
    plot.line(times, differential, "#9ab8d8", 0.6, label="differential voltage")
    plot.line([time for time, _ in peaks], [peak for _, peak in peaks], "#1a3f8f", 1.6,
              label="envelope (half-cycle peaks)")
    dash = pya.Qt.DashLine
    plot.line([times[0], times[-1]], [0.9 * amplitude] * 2, "#c03030", 1.0, dash,
              label=f"90% of final amplitude {amplitude:.3f} V")
    plot.line([enable_ns] * 2, [plot.y0, plot.y1], "#707070", 1.0, dash,
              label=f"EN rises at {enable_ns:g} ns")
    plot.line([enable_ns + t90_ns] * 2, [plot.y0, plot.y1], "#c03030", 1.0, pya.Qt.DotLine,
              label=f"t90 = {t90_ns:.2f} ns after EN")
    plot.save(out, run_name(folder))


# ------------------------------------------------------------------------------
# Balance over the mismatch samples
# ------------------------------------------------------------------------------

def plot_balance(folder, out):
    samples = []
    for name in os.listdir(folder):
        match = re.match(r"^(.+)_sample_([0-9]+)$", name)
        if match and os.path.isdir(os.path.join(folder, name)):
            samples.append((match.group(1), int(match.group(2)), os.path.join(folder, name)))
    if not samples:
        raise PlotError(f"{shown(folder)} holds no sample folders")
    samples.sort()

    netlists = {core_netlist(path) for _, _, path in samples}
    if len(netlists) != 1:
        raise PlotError(f"{shown(folder)} mixes netlists {netlists}")
    netlist = netlists.pop()
    points = {(deck_parameters(path)["code"], deck_parameters(path)["vtune_v"]) for _, _, path in samples}
    if len(points) != 1:
        raise PlotError(f"the samples of {shown(folder)} ran at different codes or VTUNE")
    first = deck_parameters(samples[0][2])

    series = {}
    for name, number, path in samples:
        corner = corner_of(path)
        if corner != name:
            raise PlotError(f"{shown(path)} ran at {corner}")
        codes = series.setdefault(corner, ([], [], []))
        codes[0].append(number)
        codes[1].append(figure(os.path.join(path, "post.log"), "imbalance_pct"))
        codes[2].append(int(figure(os.path.join(path, "run.log"), "trim_code")))
    numbers = [number for _, number, _ in samples]
    largest = max(value for _, values, _ in series.values() for value in values)
    bound, unit = limit("balance", "max")

    plot = Plot(f"Drain imbalance after the trim search, code {first['code']}, "
                f"VTUNE {first['vtune_v']} V",
                f"runs {run_name(folder)}/CORNER_sample_N, {len(samples)} samples, "
                f"{netlist}; row limit {bound:g} {unit}",
                "Mismatch sample", "Imbalance (%)",
                (min(numbers) - 1, max(numbers) + 1), (0.0, 1.25 * largest), xstep=1)
    plot.legend_corner = "upper left"
    tints = ["#1a3f8f", "#b03030", "#2a8a3a", "#c08020"]
    shapes = ["circle", "square", "circle", "square"]
    for index, corner in enumerate(sorted(series)):
        xs, values, codes = series[corner]
        tint = tints[index % len(tints)]
        picked = f"trim code {codes[0]}" if min(codes) == max(codes) else \
            f"trim codes {min(codes)} to {max(codes)}"
        plot.markers(xs, values, tint, shapes[index % len(shapes)], index < 2,
                     label=f"{corner}, {picked}")
    plot.save(out, run_name(folder))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

FIGURES = [
    ("model", plot_tuning, "tuning_curves.png"),
    ("startup", plot_startup, "startup_envelope.png"),
    ("balance", plot_balance, "balance_samples.png"),
]

given = {name: globals().get(name) for name, _, _ in FIGURES}
folder_out = globals().get("out", os.path.join(ROOT, "doc"))
try:
    if not any(given.values()):
        raise PlotError("name a run with -rd model=, -rd startup= or -rd balance=")
    os.makedirs(folder_out, exist_ok=True)
    for name, maker, file_name in FIGURES:
        if not given[name]:
            print(f"plots.py: no {name} run named, {file_name} not written")
            continue
        if not os.path.isdir(given[name]):
            raise PlotError(f"{given[name]} is not a folder")
        maker(given[name], os.path.join(folder_out, file_name))
except PlotError as error:
    print(f"plots.py: {error}", file=sys.stderr)
    sys.exit(1)
