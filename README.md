<!-- ------------------------------------------------------------------------------
     README.md   autoband-vco, trimmed 2.59 GHz LC VCO macro
     ------------------------------------------------------------------------------ -->

# autoband-vco

autoband-vco is a trimmed 2.59 GHz LC VCO hard macro for the local oscillator
of a sub-6 GHz NR receiver on IHP SG13G2. It tunes 2.50 to 2.67 GHz over a
1.08 to 1.32 V supply and -40 to 125 C. A tailless cross-coupled pair of
sg13_lv nMOS devices, meant to run class C, drives a tank of a lumped 4.0 nH
differential inductor, a fixed
MIM capacitor, AC-coupled MOS varactors and a 4-bit switched MIM bank. The
pair's gates take two separate bias voltages (VC1, VC2) through rppd
resistors from an rppd bias string with a 3-bit trim. AC-coupled self-biased
inverter buffers give the LO outputs, and a TSPC divide-by-8 feeds the
band-trim search.

This is the first cut of the whole macro as schematic transistors. The
Verilog-A model, the band-trim logic, the drawn core and the datasheet are not
built yet, and every row that they carry is on the pending list.

## 1. Block diagram

```
 IREF ─►┌─────────┐ VC1,VC2 ┌───────────────────── vco_core ──────────────────────┐
 T[2:0]►│vco_bias │────────►│ vco_pair   vco_varactor ◄─VTUNE   vco_capbank ◄─B[3:0]│
 EN ───►│         │ VVAR ──►│      outp ═══════════════════════════════ outn       │
        └─────────┘         └──────┬─────────────────┬─────────────────────┬───────┘
                                   │   vco_inductor (4 nH, Q 10), tap ◄─ R_head ◄─ VDD
                              vco_buffer (p)                          vco_buffer (n)
                                   ├──► LOP                                ├──► LON
                                   └──► vco_div8 ──► DIV8
```

Each block is one hand-written SPICE subcircuit in ip/.

| Block        | File                 | Contents                                                        |
|--------------|----------------------|-----------------------------------------------------------------|
| vco_pair     | ip/vco_pair.sp       | cross-coupled pair of four 11 um devices a side, gate coupling, rppd gate resistors |
| vco_varactor | ip/vco_varactor.sp   | AC-coupled MOS varactors biased from VVAR                       |
| vco_capbank  | ip/vco_capbank.sp    | 4-bit MIM bank of repeated unit cells with nMOS switches        |
| vco_core     | ip/vco_core.sp       | pair, varactors, bank and fixed MIM, the block to be drawn      |
| vco_inductor | ip/vco_inductor.sp   | two 1.33 nH halves at k = 0.5, Q 10 from series loss            |
| vco_bias     | ip/vco_bias.sp       | rppd string on a replica diode, trim selection, EN gating       |
| vco_buffer   | ip/vco_buffer.sp     | AC-coupled self-biased inverter and output inverter             |
| tspc_div2    | ip/tspc_div2.sp      | TSPC divide-by-2 with static output inverter                    |
| vco_div8     | ip/vco_div8.sp       | three tspc_div2 stages                                          |
| vco_macro    | ip/vco_macro.sp      | all blocks, head resistor at the centre tap, decoupling         |

## 2. Pins

The macro's pins are listed below.

| Pin     | Direction | Function                                                  |
|---------|-----------|-----------------------------------------------------------|
| VDD     | supply    | 1.08 to 1.32 V                                            |
| VSS     | supply    | ground                                                    |
| IREF    | input     | 50 uA bench current into the bias string, 1 us before EN  |
| EN      | input     | enables the pair gates and the buffers                    |
| VTUNE   | input     | 0.1 to 1.1 V, frequency rises with VTUNE                  |
| B[3:0]  | input     | bank code, code 15 is the lowest band                     |
| T[2:0]  | input     | VC trim, a higher code raises VC1 and lowers VC2          |
| LOP/LON | output    | rail-to-rail LO outputs                                   |
| DIV8    | output    | LOP divided by 8                                          |

## 3. Results

The table gives the worst figure over the corners of each row from
`signoff run signoff/vco.toml` on the schematic (section 5 gives its run time).
Every figure comes from the schematic. No layout is drawn, so no figure is
extracted yet, and the model rows are not built.

| Row                          | Limit              | Worst figure   | Corner               |
|------------------------------|--------------------|----------------|----------------------|
| function_typical (DIV8 ratio)| 7.96 to 8.04       | 8.0000         | tt                   |
| function (DIV8 ratio)        | 7.96 to 8.04       | 8.0001         | ff_cold              |
| coverage_low                 | 2.50 GHz or less   | 2.4755 GHz     | ff_cold              |
| coverage_high                | 2.67 GHz or more   | 2.7879 GHz     | ss_hot               |
| startup (t90)                | 30 ns or less      | 26.21 ns       | ss_hot               |
| amplitude                    | 0.8 V or more      | 0.888 V        | ss_hot               |
| balance, 10 samples a corner | 5% or less         | 0.51%          | ss_cold, sample 9    |
| pushing                      | 120 MHz/V or less  | 18.0 MHz/V     | ff_cold              |
| power                        | 10 mW or less      | 5.71 mW        | tt                   |
| buffer_startup               | 30 ns or less      | 2.92 ns        | ss_cold              |
| buffer_stability             | 60 deg or more     | 63.4 deg       | ff_cold              |
| phase_noise (estimate)       | -115 dBc/Hz        | -118.6 dBc/Hz  | tt                   |
| stress_vds (own)             | 1.5 V or less      | 1.342 V        | ff_cold              |
| stress_vgd (own)             | 1.5 V or less      | 1.385 V        | ff_cold              |
| stress_vds_slow_high_supply (own) | 1.5 V or less | 1.432 V        | ss_hot at 1.32 V     |
| tank_inductance (own)        | 3.96 to 4.04 nH    | 4.000 nH       | tt                   |
| bias_headroom (own)          | 0.8 V or less      | 0.792 V        | ss_cold              |
| divider_toggle (own)         | 7.96 to 8.04       | 12.1, unmet    | ss_cold              |

The phase noise is a Leeson estimate from .noise and the tank's Rp, not a
periodic noise analysis. divider_toggle divides a 3.5 GHz input by 8 at
ss_hot but not at ss_cold, where it divides correctly at 3.2 GHz, and it
stands in signoff/pending. The tank reaches at most 2.79 GHz at ss_cold. The trim, model, logic, flow and layout rule rows are
not measured yet and stand in signoff/pending, as do the drawn core, the
three later planted faults, the transistor check of each code's tuning range
and the class-C conduction angle. The function deck at tt, run with one pair
device's current saved, shows that device conducting for 255 deg of each
cycle on the schematic. The pair runs class AB, which is an open fault of this
cut.
The planted buffer fault (feedback resistor taken from the second inverter)
is caught by buffer_startup, which reads 40 ns at every corner with it.

## 4. Sign-off

`signoff` is a tool the project needs. It holds every figure of the benches to
the specification's rows in signoff/vco.limits.toml (copied unchanged) and the
project's own rows in signoff/vco.toml. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, signoff/pending, which `make check` prints with the rest of the run. The
run of section 3 ends in SIGNOFF OPEN.

```
make          # macro at tt: frequency, amplitude, power
make check    # extractor tests, then signoff run on each configuration
make halving  # function bench at 3 ps and at 1.5 ps
```

`make check` needs ngspice, tclsh, patch, the IHP SG13G2 kit under PDK_ROOT
and signoff. `.ci/run` installs what is missing from apt and runs it.

## 5. Run time

The CPU time of each bench comes from the start and end times of each run's
files in build/signoff/vco/spec of `signoff run signoff/vco.toml`, with every
ngspice run on one thread and eight runs at a time on 8 cores.

| Bench    | Runs | CPU time, min | Per run, s |
|----------|------|---------------|------------|
| balance  | 40   | 31.4          | 47         |
| startup  | 4    | 4.2           | 62         |
| pushing  | 4    | 3.8           | 57         |
| coverage | 4    | 2.6           | 39         |
| function | 6    | 2.0           | 20         |
| buffer   | 4    | 0.6           | 8          |
| divider  | 2    | 0.5           | 16         |
| noise    | 1    | 0.4           | 23         |
| power    | 1    | 0.3           | 18         |
| bias     | 4    | 0.2           | 4          |
| tank     | 1    | 0.0           | 0.2        |
| Total    | 71   | 46.0          |            |

The whole `signoff run` took 6.1 min of wall time and 46.7 CPU-minutes on
8 cores, with the planted fault's run included. The 3-step trim search of
the balance bench takes two thirds of it. The whole of `.ci/run` (extractor
tests and `signoff run`) in a clean clone with an empty HOME took 7.1 min of
wall time and 53.4 CPU-minutes on 8 cores, in the run before the divider's
ss_cold run was added.

## 6. Integration step

The function bench at tt was run at its 3 ps step and at 1.5 ps by
`make halving`. The tank frequency moved from 2.908970 GHz to 2.909473 GHz,
by 0.017%, against the plan's bound of 0.05% (schematic, trapezoidal
integration).

## 7. Documents

The VCO macro design review record holds the review of the plan, each failing
case with its fix and the run that covers it. The VCO macro design notes hold
the design failures met, with cause and fix. Both are in doc/.
