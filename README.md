<!-- ------------------------------------------------------------------------------
     README.md   autoband-vco, trimmed 2.59 GHz LC VCO macro
     ------------------------------------------------------------------------------ -->

# autoband-vco

autoband-vco is a trimmed 2.59 GHz LC VCO hard macro for the local oscillator
of a sub-6 GHz NR receiver on IHP SG13G2. It tunes 2.50 to 2.67 GHz over a
1.08 to 1.32 V supply and -40 to 125 C. A tailless cross-coupled pair of
sg13_lv nMOS devices drives a tank of a lumped 4.0 nH differential inductor, a
fixed MIM capacitor, AC-coupled MOS varactors and a 4-bit switched MIM bank.
The pair's gates take two separate bias voltages (VC1, VC2) through rppd
resistors from an rppd bias string with a 3-bit trim about a neutral code.
AC-coupled self-biased inverter buffers give the LO outputs, and a TSPC
divide-by-8 feeds the band-trim search.

Every block but the lumped inductor is drawn in Magic by a Tcl script of its
own (the core, the bias block, the LO buffer and the two TSPC stages), and
layout/vco_macro.tcl assembles them into one hard macro of 256 by 530 um
(0.136 mm2) with supply rings, pins on its edges and TopMetal2 pads for the
external inductor. Magic writes its LEF abstract. Every row of the macro runs
on the macro extracted whole, top-level wiring included, with the inductor as
a lumped model on its pads. A Verilog-A model, fitted at each corner from
block benches of the extracted blocks, carries a SystemVerilog band-trim
search that picks the bank code, and the extracted transistors confirm the
pick. The pair runs class AB, not class C (section 4). The datasheet is
doc/datasheet.rst.

## 1. Block diagram

```
                    ┌──────────────────────────── vco_macro ─────────────────────────────┐
 IREF ─►┌─────────┐ │ VC1,VC2 ┌───────────────── vco_core ─────────────────────┐         │
 T[2:0]►│vco_bias │─┼────────►│ vco_pair  vco_varactor ◄─VTUNE  vco_capbank ◄─B[3:0]    │
 EN ───►│         │ │ VVAR ──►│      outp ═══════════════════════════ outn     │         │
        └─────────┘ │         └──────┬───────────────────────────────────┬─────┘         │
                    │                │  pads OUTP, TAP, OUTN ◄─ R_head ◄─ VDD          │
                    │           vco_buffer (p)                      vco_buffer (n)      │
                    │                ├──► LOP                           ├──► LON        │
                    │                └─► inv_4 ─► vco_div8 ─► DIV8      └─► inv_4 ─► dummy stage
                    └────────────────────────────────────────────────────────────────────┘
                     external 4 nH inductor on OUTP, OUTN and TAP;  DIV8 ──► band_trim ──► B[3:0]
```

Each block is one hand-written SPICE subcircuit in ip/, and each drawn block's
layout is drawn by layout/NAME.tcl. band_trim is synthesisable SystemVerilog
and goes through the kit's stock OpenROAD flow (flow/).

| Block          | File                 | Contents                                                        |
|----------------|----------------------|-----------------------------------------------------------------|
| vco_pair       | ip/vco_pair.sp       | cross-coupled pair of four 14 um devices a side, 320 fF gate coupling, 3.0 kohm rppd gate resistors |
| vco_varactor   | ip/vco_varactor.sp   | 18 um AC-coupled MOS varactors biased from VVAR                 |
| vco_capbank    | ip/vco_capbank.sp    | 4-bit MIM bank of repeated unit cells with nMOS switches        |
| vco_core       | ip/vco_core.sp       | pair, varactors, bank and fixed MIM, the drawn block            |
| vco_inductor   | ip/vco_inductor.sp   | two 1.33 nH halves at k = 0.5, Q 10 from series loss, outside the macro in the benches' harness |
| vco_bias       | ip/vco_bias.sp       | 9-tap rppd string on a replica diode, trim selection about code 4, EN switches bypassed by 2 pF, the drawn block |
| vco_buffer     | ip/vco_buffer.sp     | AC-coupled self-biased inverter and a two-inverter output taper, one drawn cell placed twice |
| tspc_div2_fast | ip/tspc_div2_fast.sp | first TSPC divide-by-2, sized for 3.5 GHz at ss_cold, drawn     |
| tspc_div2      | ip/tspc_div2.sp      | TSPC divide-by-2 with static output inverter, drawn             |
| vco_div8       | ip/vco_div8.sp       | tspc_div2_fast and two tspc_div2                                |
| vco_macro      | ip/vco_macro.sp      | all blocks, head resistor at the centre tap, decoupling, DIV8 and an equal dummy stage behind an sg13g2_inv_4 on each LO output, pad ports for the external inductor |
| band_trim      | rtl/band_trim.sv     | binary search of B[3:0] on DIV8 counts over 1 us                |
| vco_model      | model/vco.va         | Verilog-A model: frequency, envelope, phase and DIV8            |

## 2. Pins

The macro's pins are listed below with the edge and layer of each, as Magic
writes them into the LEF. Positions are in um from the macro's lower left
corner; the tank axis lies at x = 128.

| Pin     | Direction | Edge, layer        | Position, um               | Function |
|---------|-----------|--------------------|----------------------------|----------|
| VDD     | supply    | bottom, TopMetal2  | x 68 to 78, a tab of the VDD ring | 1.08 to 1.32 V |
| VSS     | supply    | every edge, TopMetal1 | the VSS ring, 5 um wide | ground |
| IREF    | input     | bottom, Metal3     | x 146.2                    | 50 uA bench current into the bias string, 2 us before EN |
| EN      | input     | bottom, Metal3     | x 135.8                    | enables the pair gates and the buffers |
| T[2:0]  | input     | bottom, Metal3     | x 120.2, 130.6, 125.4      | VC trim, code 4 neutral, a higher code raises VC1 and lowers VC2 by 8 mV a code each |
| VTUNE   | input     | left, Metal3       | y 478.5                    | 0.1 to 1.1 V, frequency rises with VTUNE |
| B[3:0]  | input     | left, Metal4       | y 226.5, 228.0, 229.5, 231.0 | bank code, code 15 is the lowest band |
| LOP     | output    | top, Metal3        | x 97.4                     | rail-to-rail LO output, held high while EN is low |
| LON     | output    | top, Metal3        | x 158.6                    | as LOP, in antiphase |
| DIV8    | output    | top, Metal3        | x 72.4                     | LOP divided by 8 |
| OUTP    | inductor  | top, TopMetal2 pad | x 111.5 to 123.5, 14 um high | tank node, one end of the external inductor |
| OUTN    | inductor  | top, TopMetal2 pad | x 132.5 to 144.5, 14 um high | tank node, the other end |
| TAP     | inductor  | top, TopMetal2 pad | x 126 to 130, 17 um high   | the inductor's centre tap, fed from VDD through the head resistor |

The drawn core's ports are outp, outn, vc1, vc2, vvar, vtune, b0 to b3 and
vss. Nothing inside the core uses VDD, so the core has no VDD port.

## 3. Results

The table gives the worst figure over the corners of each row from the
`signoff run` of each configuration in the whole CI run of section 7. Every
macro figure comes from the macro with the extracted core and the other
blocks as schematic transistors ("extracted core"). signoff's table marks
these rows "on the schematic", because the blocks outside the core have no
layout; the netlist of every run (cells.spice in its run folder) holds the
extracted vco_core. The model rows compare the Verilog-A model, fitted at the
corner from block benches of the extracted core, with the macro's
transistors. The buffer, bias, divider and tank rows run their blocks alone
on the schematic. The datasheet gives every row at every corner.

| Row                               | Limit             | Worst figure     | Corner            | Netlist        |
|-----------------------------------|-------------------|------------------|-------------------|----------------|
| function_typical (DIV8 ratio)     | 7.96 to 8.04      | 8.0000           | tt                | extracted core |
| function (DIV8 ratio)             | 7.96 to 8.04      | 8.0002           | ff_cold           | extracted core |
| function_extracted (vco_core.toml)| 7.96 to 8.04      | 8.0002           | ff_cold           | extracted core |
| coverage_low                      | 2.50 GHz or less  | 2.4170 GHz       | ff_cold           | extracted core |
| coverage_high                     | 2.67 GHz or more  | 2.7510 GHz       | ss_hot            | extracted core |
| startup (t90)                     | 30 ns or less     | 20.31 ns         | ss_hot            | extracted core |
| amplitude                         | 0.8 V or more     | 0.926 V          | ss_hot            | extracted core |
| balance, 10 samples a corner      | 5% or less        | 0.068%           | ff_cold, sample 3 | extracted core |
| pushing                           | 120 MHz/V or less | 31.2 MHz/V       | ff_cold           | extracted core |
| power                             | 10 mW or less     | 6.15 mW          | tt                | extracted core |
| trim_residual                     | 35 MHz or less    | 11.07 MHz        | ss_cold           | model pick, extracted core |
| model_agreement                   | 0.3% or less      | 0.091%           | ss_cold           | model and extracted core |
| coverage_model_low                | 2.50 GHz or less  | 2.4169 GHz       | ff_cold           | model          |
| coverage_model_high               | 2.67 GHz or more  | 2.7521 GHz       | ss_hot            | model          |
| code_overlap                      | 20 MHz or more    | 31.2 MHz         | ss_hot            | model          |
| buffer_startup                    | 30 ns or less     | 2.92 ns          | ss_cold           | schematic      |
| buffer_stability                  | 60 deg or more    | 63.4 deg         | ff_cold           | schematic      |
| logic_bench (failed checks)       | 0                 | 0                | model corners     | RTL on the model |
| logic_reset (unknown outputs)     | 0                 | 0                |                   | RTL (Icarus)   |
| flow_setup_slack                  | 0 ns or more      | 0.301 ns         | slow              | routed block   |
| flow_hold_slack                   | 0 ns or more      | 0.072 ns         | fast              | routed block   |
| flow_route (violations)           | 0                 | 0                |                   | routed block   |
| rule_latchup (LU.b)               | 0                 | 0                | drawn core        | layout         |
| rule_wide_spacing                 | 0                 | 0                | drawn core        | layout         |
| phase_noise (stretch, estimate)   | -115 dBc/Hz       | -118.9 dBc/Hz    | tt                | extracted core |
| stress_vds (own)                  | 1.5 V or less     | 1.348 V          | ff_cold           | extracted core |
| stress_vgd (own)                  | 1.5 V or less     | 1.321 V          | ff_cold           | extracted core |
| stress_vds_slow_high_supply (own) | 1.5 V or less     | 1.438 V          | ss_hot at 1.32 V  | extracted core |
| stress_vgd_slow_high_supply (own) | 1.5 V or less     | 1.411 V          | ss_cold at 1.32 V | extracted core |
| amplitude_fast_hot_low (own)      | 0.8 V or more     | 0.873 V          | ff, 1.08 V, 125 C | extracted core |
| enable_restart (own)              | 30 ns or less     | 15.62 ns         | ss_cold           | extracted core |
| code_range_transistors (own)      | 20 MHz or more    | 27.7 MHz         | ss_hot            | extracted core and model |
| class_c_conduction (own)          | under 180 deg     | 266.3 deg, unmet | ss_hot            | extracted core |
| tank_inductance (own)             | 3.96 to 4.04 nH   | 4.000 nH         | tt                | schematic      |
| bias_headroom (own)               | 0.8 V or less     | 0.764 V          | ss_cold           | schematic      |
| divider_toggle (own)              | 7.96 to 8.04      | 8.0000           | every corner      | schematic      |

The core configuration (signoff/vco_core.toml) passes the kit's DRC, LVS
against the schematic of vco_core and its three child blocks, and
function_extracted at every corner, and ends in SIGNOFF PASS. The phase noise
is a Leeson estimate from .noise, with the pair's noise averaged over 16
phases of one cycle, and the tank's Rp, not a periodic noise analysis. The
stress rows hold every MOS device of the core, found by its nets.
signoff/vco.toml ends in SIGNOFF OPEN: every row is met but
class_c_conduction, which stands in signoff/pending as out of reach
(section 4). The pending list holds one more row, a finding in the kit's DRC
deck (wide-line spacing checked with shielding), which tools/rules.py checks
without.

The trim bench runs band_trim on the model at each corner and the macro at
the code that it picks; the trim table (doc/trim_table.rst, from `make trim`)
gives codes 7, 4, 4 and 10 at tt, ss_hot, ss_cold and ff_cold, 5.9 to
11.1 MHz from 2.59 GHz on the extracted core. Four planted faults are caught.
With the buffer's feedback resistor taken from the second inverter,
buffer_startup reads 40 ns at every corner. With one pair finger left out of
the layout script, LVS reports the outp device 42 um wide against the
schematic's 56 um.
With a bank MSB of 4 units in the schematic and the layout, code_overlap
reads -24.6 MHz at ss_hot. With the search's comparison inverted, the logic
bench counts 7 failures.

## 4. Operating class

The pair runs class AB on its fixed dual gate bias. The core bench finds the
pair's devices in the simulated netlist and times each one's channel current
above 1% of its own peak: 243.9 deg at tt, 266.3 deg at ss_hot, 235.7 deg at
ss_cold and 240.3 deg at ff_cold on the extracted core, with I1/I0 of 1.00 to
1.09 and 5% angles of 198 to 232 deg (CI run of section 7). Three class-C attempts, each with a
start level and a hand-over to a class-C level taken from the replica diode,
were run at five cases by `make attempts` (a 5x pair, a 7x pair, and a
coupling ratio of 0.875 with a lower tap). The wide pairs reached 181 deg at
ss_cold on 1.32 V only with 1.9 to 2.0 V across gate and drain, and the
coupling attempt stayed at 195 to 208 deg and collapsed at ss_hot, code 15.
The VCO macro design notes (section 2) hold the three records. The row
class_c_conduction is therefore unmet and stands in signoff/pending as out of
reach, with its three records in its out_of_reach key.

## 5. Layout

Each drawn block has a Magic Tcl script in layout/ that places the kit's
device generators and wires them by coordinates, with no router, and
writes build/layout/NAME.gds (`make layout`); layout/extblock.py adds the
EXTBlock layer that Magic leaves off rppd. layout/vco_macro.tcl reads the
leaves' GDS files as they are and adds the macro's own devices, wires, rings,
pins and pads, and layout/lef.tcl has Magic write build/lef/vco_macro.lef
from the macro's GDS. The blocks and their sizes are listed below.

| Block          | Script                   | Size, um       | Matching and notes |
|----------------|--------------------------|----------------|--------------------|
| vco_core       | layout/vco_core.tcl      | 97.8 x 237.8   | mirrored about the tank axis, pair in ABBA BAAB order with end dummies, gate and tank buses changing height at the axis |
| vco_bias       | layout/vco_bias.tcl      | 218.8 x 205.3  | string as one row of equal segments with end dummies, VC1 and VC2 trees mirrored, replica beside the string, every MIM over the circuit |
| vco_buffer     | layout/vco_buffer.tcl    | 49.4 x 13.3    | one cell for both drains, feedback resistor folded so both ends lie at the first inverter |
| tspc_div2_fast | layout/tspc_div2_fast.tcl| 5.5 x 8.3      | pMOS over nMOS, shared diffusion in each series pair |
| tspc_div2      | layout/tspc_div2.tcl     | 5.5 x 7.6      | the floorplan of tspc_div2_fast with its own widths |
| vco_macro      | layout/vco_macro.tcl     | 256 x 530      | core on the tank axis, bias below it, buffers mirrored at the core's top edge, DIV8 and the dummy stage behind their inverters beside them, VC1 and VC2 up both sides of the core |

The macro's area is 0.136 mm2, against 0.15 mm2 in the own row macro_area.
The bias block lies at the bottom with its pins on the bottom edge. VC1 and
VC2 leave its top edge, run up both sides of the core on Metal5 and cross
under the tank lines to the core's ports at its top edge, each under its own
tank line. VTUNE enters from the left edge above the core and runs on past
outn, so that both tank lines cross it alike, and EN runs round the bias on
the right and across above both buffers. The tank lines continue on
TopMetal2 from the core to the OUTP and OUTN pads, with each buffer's input
abutting the outer side of its line, and TAP sits on the axis between them.
The head resistor and the tap MIMs feed a TopMetal1 tap line under both tank
lines. The supply MIMs lie beside the core. VSS is a TopMetal1 ring along the
edge and VDD a TopMetal2 ring inside it, open at the top where the pads cross.

![vco_macro layout](doc/vco_macro_layout.png)

The core's tank nodes run on two TopMetal2 lines to their ports on the top
edge, with the fixed MIMs, the pair's coupling MIMs, the pair, the varactors
with their coupling MIMs, the 15 bank rows and the bias inverters below.
The extracted wiring of each mirrored net pair in the macro extracted whole is
held within 2% by the own row symmetry (tools/symmetry.tcl, which sums the
capacitors of the simulated netlist). When the core was first drawn, its
extraction lowered the tank by 4.45% at tt, code 0 (VCO macro design notes,
section 4). The drawn leaves' failures and fixes are in section 7 there, and
the assembly's in section 8.

![vco_core layout](doc/vco_core_layout.png)
![vco_bias layout](doc/vco_bias_layout.png)
![vco_buffer layout](doc/vco_buffer_layout.png)
![tspc_div2_fast layout](doc/tspc_div2_fast_layout.png)

The views that ship are the SPICE subcircuits in ip/, the GDS and LEF of the
macro that `make layout` builds (build/layout/vco_macro.gds,
build/lef/vco_macro.lef), the Verilog-A model (model/vco.va) with its corner
cards (model/corners), and band_trim's RTL (rtl/band_trim.sv) with its block
routed by the kit's OpenROAD flow (flow/).

The two locked layout rules are measured on every drawn block by
tools/rules.py with KLayout's Python module, because both are distance and
projection checks between derived layers, which klayout.db's region
operations express directly and Magic's Tcl does not. Its tests
(tests/run_rules_tests.py) build small layouts inside the test.

## 6. Sign-off

`signoff` is a tool the project needs. It holds every figure of the benches to
the specification's rows in the locked limits files signoff/NAME.limits.toml
(copied unchanged) and the project's own rows in signoff/vco.toml. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which `make check`
prints with the rest of the run. The configurations are listed below.

| Configuration          | Kind   | Holds                                                        | Verdict       |
|------------------------|--------|--------------------------------------------------------------|---------------|
| signoff/vco.toml       | models | every row of the macro, on the macro extracted whole         | SIGNOFF OPEN  |
| signoff/vco_core.toml  | analog | DRC, LVS, function_extracted with the core extracted, the pair_finger fault | SIGNOFF PASS |
| signoff/vco_bias.toml  | analog | DRC, LVS, function_extracted with the bias block extracted   | SIGNOFF PASS  |
| signoff/vco_buffer.toml| analog | DRC, LVS, function_extracted with both buffers extracted     | SIGNOFF PASS  |
| signoff/vco_div8.toml  | analog | DRC, LVS of both TSPC stages, function_extracted with them extracted | SIGNOFF PASS |
| signoff/vco_macro.toml | analog | DRC, LVS and the LEF check of the assembled macro, function_extracted on the macro extracted whole, macro_area, the vc_crossed fault | SIGNOFF PASS |

The locked file of the quadrature stage (vco_quad) is copied too, and its
configuration does not exist yet, so nothing includes it.

```
make            # macro at tt: frequency, amplitude, power
make check      # extractor and rule tests, the layout, then signoff run on each configuration
make layout     # build/layout/NAME.gds of every drawn block and the macro, and build/lef/vco_macro.lef
make layout_png # a PNG of every drawn block, into doc/
make halving    # function and balance benches at 3 ps and at 1.5 ps
make attempts   # the three class-C attempts at five cases, into doc/class_c_attempts
make crossings  # each block's shortest bench at the crossings, into doc/crossings_record.txt
make trim       # band_trim on the model at each corner, into doc/trim_table.rst and model/corners
make datasheet  # the datasheet's figures and results table from the last signoff run
make routed_png # the routed band_trim, into doc/band_trim_routed.png
```

`make check` needs ngspice (with its Icarus co-simulation library), tclsh,
patch, Magic, netgen, KLayout with its Python module, OpenVAF, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME, the IHP SG13G2
kit under PDK_ROOT and signoff. `.ci/run` installs what is missing from apt,
checks the rest and runs it. `make attempts`, `make crossings` and `make trim`
run outside CI, and their records are committed with their generators. The
logic bench reads the model cards that `make trim` writes into model/corners.

## 7. Run time

The CPU time of each bench comes from the start and end times of each run's
files in build/signoff/vco/spec of the `signoff run signoff/vco.toml` inside
the whole CI run below, with every ngspice run on one thread and eight runs at
a time on 8 cores. Every macro run simulates the extracted core. The flow
runs on two threads, and its own count of CPU time is given.

| Bench         | Runs | CPU time, min | Per run, s |
|---------------|------|---------------|------------|
| balance       | 40   | 7.5           | 11         |
| startup       | 5    | 6.6           | 79         |
| model         | 4    | 5.2           | 78         |
| pushing       | 4    | 2.8           | 42         |
| trim          | 4    | 2.2           | 33         |
| flow          | 1    | 2.1           | 126        |
| coverage      | 4    | 1.8           | 27         |
| core          | 6    | 1.7           | 17         |
| function      | 4    | 1.5           | 22         |
| enable_toggle | 2    | 1.4           | 41         |
| divider       | 4    | 0.9           | 13         |
| logic         | 1    | 0.6           | 37         |
| noise         | 1    | 0.5           | 29         |
| buffer        | 4    | 0.5           | 7          |
| power         | 1    | 0.4           | 23         |
| bias          | 4    | 0.2           | 3          |
| rules, tank, logic_reset | 3 | 0.0    | 0.3        |
| Total         | 92   | 35.8          |            |

The planted faults rerun their rows in copies of the project: bank_msb the
model bench at four corners (4.7 CPU-min, with the layout rebuilt),
search_inverted the logic bench (0.7) and buffer_feedback the buffer bench
(0.4). signoff/vco_core.toml adds the function bench on the extracted core at
four corners (1.5 CPU-min), and DRC, LVS and the layout fault in about 10 s.
The coverage and pushing runs were cut from 20 to 12 ns in this step, which
took them from 10.5 to 4.6 CPU-minutes.

The whole of `.ci/run` (extractor and rule tests, the layout, and
`signoff run` on both configurations) in a clean clone with an empty HOME,
measured with /usr/bin/time, took 8.2 min of wall time and 43.4 CPU-minutes
on 8 cores (42.3 min user, 1.1 min system), on the machine where the first
cut's CI took about 6 min. A second run on the final commit, from a clone in
/tmp with an empty HOME, took 8.4 min and 45.0 CPU-minutes with the same
figures; there no shared lock folder lies beside the clone, so signoff's lock
check read not applicable, where the first run passed it.

## 8. Integration step

`make halving` ran the function bench at tt at its 3 ps step and at 1.5 ps on
the extracted core. The tank frequency moved from 2.8355 GHz to 2.8359 GHz,
by 0.014%, against the plan's bound of 0.05% (trapezoidal integration). The
balance figure of tt samples 1 and 2 moved from 0.0152% to 0.0154% and from
0.0750% to 0.0752%, by 0.0002 percentage points against a bound of 0.1.

## 9. Documents

The datasheet (doc/datasheet.rst) describes the macro, its pins, operating
conditions, results at every corner, start-up, trim procedure and trim table,
model, layout and verification. The VCO macro design review record holds the
review of the plan, each failing case with its fix and the run that covers
it. The VCO macro design notes hold the design failures met with cause and
fix, and the three class-C attempts. The crossings record holds every figure
of `make crossings`. All are in doc/.
