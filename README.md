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
| vco_bias       | ip/vco_bias.sp       | 9-tap rppd string on a replica diode, trim selection about code 4, EN switches with a 1 pF ripple bypass from VC1 to VC2, the drawn block |
| vco_buffer     | ip/vco_buffer.sp     | AC-coupled self-biased inverter and a two-inverter output taper, one drawn cell placed twice |
| tspc_div2_fast | ip/tspc_div2_fast.sp | first TSPC divide-by-2, sized for 3.5 GHz at ss_cold, drawn     |
| tspc_div2      | ip/tspc_div2.sp      | TSPC divide-by-2 with static output inverter, drawn             |
| vco_div8       | ip/vco_div8.sp       | tspc_div2_fast and two tspc_div2                                |
| vco_macro      | ip/vco_macro.sp      | all blocks, head resistor at the centre tap, decoupling, DIV8 and an equal dummy stage behind an sg13g2_inv_4 on each LO output, pad ports for the external inductor |
| vco_quad       | ip/vco_quad.sp       | quadrature divide-by-2 from two static latches, enabled by EN and ENQ, not yet in the macro |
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

The table gives the worst figure of each row over its corners (and mismatch
samples) from the `signoff run signoff/vco.toml` in the whole CI run of
section 7. "Macro, extracted whole" is the assembled macro's layout extracted
as one netlist, every block and the top-level wiring included, with the
lumped inductor on its pads; signoff's table calls these rows "on the
schematic" only because the inductor and the harness's sg13g2_inv_1 load have
no layout. The model rows compare the Verilog-A model, fitted at the corner
from block benches of the extracted blocks with the macro's top-level wiring
typed in from its extraction, with the macro's transistors. The buffer, bias
and divider rows run those blocks alone, extracted. The quadrature rows run
the stage from its schematic behind the extracted buffers (section 3.1). The
datasheet gives every row at every corner.

| Row | Limit | Worst figure | Corner | Netlist |
|-----|-------|--------------|--------|---------|
| function_typical | 7.96 to 8.04 | 8.0002  | tt | macro, extracted whole |
| function | 7.96 to 8.04 | 8.0007  | ff_cold | macro, extracted whole |
| coverage_low | 2.5 GHz or less | 2.4114 GHz | ff_cold | macro, extracted whole |
| coverage_high | 2.67 GHz or more | 2.7407 GHz | ss_hot | macro, extracted whole |
| startup | 30 ns or less | 20.355 ns | ss_hot | macro, extracted whole |
| amplitude | 0.8 V or more | 0.93105 V | ss_hot | macro, extracted whole |
| balance | 5 % or less | 0.12199 % | ff_cold sample 9 | macro, extracted whole |
| pushing | 120 MHz/V or less | 27.977 MHz/V | ff_cold | macro, extracted whole |
| power | 10 mW or less | 6.5124 mW | tt | macro, extracted whole |
| trim_residual | 35 MHz or less | 16.87 MHz | ss_cold | model pick, macro extracted whole |
| model_agreement | 0.3 % or less | 0.102 % | ss_cold | model |
| coverage_model_low | 2.5 GHz or less | 2.4121 GHz | ff_cold | model |
| coverage_model_high | 2.67 GHz or more | 2.7407 GHz | ss_hot | model |
| code_overlap | 20 MHz or more | 30.18 MHz | ss_hot | model |
| buffer_startup | 30 ns or less | 1.8296 ns | ff_cold | extracted buffer |
| buffer_stability | 60 deg or more | 72.868 deg | ff_cold | extracted buffer |
| logic_bench | 0 | 0  | tt | RTL on the model |
| logic_reset | 0 | 0  | tt | RTL (Icarus) |
| flow_setup_slack | 0 ns or more | 0.3014 ns | tt | routed block |
| flow_hold_slack | 0 ns or more | 0.072 ns | tt | routed block |
| flow_route | 0 | 0  | tt | routed block |
| rule_latchup | 0 | 0  | tt | drawn blocks and macro (GDS) |
| rule_wide_spacing | 0 | 0  | tt | drawn blocks and macro (GDS) |
| phase_noise | -115 dBc/Hz or less | -118.99 dBc/Hz | tt | macro extracted whole, estimate |
| stress_vds | 1.5 V or less | 1.3525 V | ff_cold | macro, extracted whole |
| stress_vgd | 1.5 V or less | 1.3172 V | ff_cold | macro, extracted whole |
| stress_vds_slow_high_supply | 1.5 V or less | 1.4443 V | ss_hot vdd=1.32 | macro, extracted whole |
| stress_vgd_slow_high_supply | 1.5 V or less | 1.4001 V | ss_cold vdd=1.32 | macro, extracted whole |
| class_c_conduction | 180 deg or less | 263.06 deg, unmet | ss_hot | macro, extracted whole |
| amplitude_fast_hot_low | 0.8 V or more | 0.8745 V | ff_cold temp=125 vdd=1.08 | macro, extracted whole |
| enable_restart | 30 ns or less | 24.844 ns | ss_hot | macro, extracted whole |
| code_range_transistors | 20 MHz or more | 26.73 MHz | ss_hot | model |
| model_cards | 1 MHz or less | 0.01 MHz | tt | model pick, macro extracted whole |
| symmetry | 2 % or less | 1.1756 % | tt | macro, extracted whole |
| tank_inductance | 3.96 to 4.04 nH | 3.9999 nH | tt | schematic |
| bias_headroom | 0.8 V or less | 0.76019 V | ss_cold | extracted bias block |
| divider_toggle | 7.96 to 8.04 | 7.9999  | tt | extracted buffer and TSPC stages |
| quad_ratio | 1.99 to 2.01 | 2.0002  | ff_cold | stage schematic, extracted buffers |
| quad_phase_nominal | 88 to 92 deg | 90.088 deg | tt | stage schematic, extracted buffers |
| quad_phase | 88 to 92 deg | 92.976 deg, unmet | ss_cold sample 5 | stage schematic, extracted buffers |
| quad_duty_ip | 48 to 52 % | 50.331 % | ss_hot | stage schematic, extracted buffers |
| quad_duty_in | 48 to 52 % | 50.306 % | ss_hot | stage schematic, extracted buffers |
| quad_duty_qp | 48 to 52 % | 50.328 % | ss_hot | stage schematic, extracted buffers |
| quad_duty_qn | 48 to 52 % | 50.317 % | ss_hot | stage schematic, extracted buffers |
| quad_toggle | 1.99 to 2.01 | 3.133, unmet | ss_cold | stage schematic, extracted buffers |
| quad_power | 1.0 mW or less | 0.24014 mW | tt | stage schematic, extracted buffers |
| quad_off_current | 1.0 uA or less | 0.18541 uA | ff_cold | stage schematic, extracted buffers |
| quad_parked | 0.05 V or less | 0.013608 V | ff_cold | stage schematic, extracted buffers |

Every drawn block's configuration and the assembled macro's end in SIGNOFF
PASS: DRC, LVS, function_extracted at every corner, and for the macro its LEF
check and the own row macro_area (0.136 mm2). The phase noise is a Leeson
estimate from .noise, with the pair's noise averaged over 16 phases of one
cycle and the tank's Rp, not a periodic noise analysis. The stress rows hold
every MOS device of the core, found by its nets in the macro extracted whole.
signoff/vco.toml ends in SIGNOFF OPEN: every row is met but
class_c_conduction, which stands in signoff/pending as out of reach (section
4), and the two quadrature rows of section 3.1. The pending list also holds a
finding in the kit's DRC deck (wide-line spacing checked with shielding),
which tools/rules.py checks without, the stress of the first TSPC stage
outside the specification's rows (VCO macro design notes, section 8.6), and
the parts of the quadrature stage not built yet.

The trim bench runs band_trim on the model at each corner and the macro at
the code that it picks; the trim table (doc/trim_table.rst, from `make trim`)
gives codes 6, 3, 3 and 10 at tt, ss_hot, ss_cold and ff_cold, 1.0 to
16.9 MHz from 2.59 GHz on the macro extracted whole. Six planted faults are
caught: with the buffer's feedback resistor taken from the second
inverter, buffer_startup reads 40 ns at every corner; with one pair finger
left out of the core's layout script, LVS reports the outp device 42 um wide
against the schematic's 56 um; with a bank MSB of 4 units in the schematic
and the layout, code_overlap reads -25.2 MHz at ss_hot; with the search's
comparison inverted, the logic bench counts 7 failures; with VC1 run on to
the core's vc2 port in the macro's layout script, LVS of the assembled macro
finds VC1 and VC2 joined and the core's vc1 port open; and with the
quadrature stage's slave clocked by LOP, the phase of Q against I reads
149.6 deg at tt.

### 3.1 Quadrature stage

The quadrature divide-by-2 (ip/vco_quad.sp) is designed: two static latches
of transmission gates and inverters with minimum keepers, the master open
while LOP is high and giving I, the slave open while LON is high and giving
Q, with buffered outputs, a header and clamps that park the outputs low with
EN or ENQ low. It runs from its schematic behind the two extracted buffers, with
every load that they carry in the macro, in the benches quad (2.59 GHz) and
quad_fast (3.5 GHz), where a sine through 300 ohm stands in for the tank. The
stage is not drawn and not in the macro yet; its layout, the pins ENQ, LOIP,
LOIN, LOQP and LOQN, signoff/vco_quad.toml with the locked row
quadrature_extracted, and the macro's xschem symbol stand in the pending list.
Two rows are not met. Over 10 mismatch samples a corner the phase spreads
from 87.63 to 92.98 deg (6 of 40 samples outside 88 to 92 deg), and a 3.5 GHz input at ss_cold is divided by 3.13, with three
recorded attempts (VCO macro design notes, section 9). The Verilog-A model
gives I and Q at half its tank phase, gated by ENQ, and tools/measure.tcl
has a quadrature subcommand with its tests.

## 4. Operating class

The pair runs class AB on its fixed dual gate bias. The core bench finds the
pair's devices in the simulated netlist and times each one's channel current
above 1% of its own peak: 229.9 to 263.0 deg (ss_hot) on the macro extracted whole
(CI run of section 7). Three class-C attempts, each with a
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
a time on 8 cores. Every macro run simulates the macro extracted whole. The
flow runs on two threads, and its own count of CPU time is given.

| Bench | Runs | CPU time, min | Per run, s |
|-------|------|---------------|------------|
| balance | 40 | 17.2 | 26 |
| enable_toggle | 2 | 15.8 | 475 |
| startup | 5 | 13.5 | 162 |
| model | 4 | 10.1 | 152 |
| pushing | 4 | 6.0 | 90 |
| quad | 44 | 5.5 | 7 |
| trim | 4 | 4.2 | 63 |
| coverage | 4 | 4.2 | 62 |
| core | 6 | 3.2 | 32 |
| divider | 4 | 3.1 | 46 |
| flow | 1 | 2.5 | 151 |
| function | 4 | 2.3 | 34 |
| buffer | 4 | 1.6 | 24 |
| noise | 1 | 1.0 | 60 |
| power | 1 | 0.7 | 44 |
| logic | 1 | 0.7 | 44 |
| bias | 4 | 0.3 | 4 |
| quad_fast | 1 | 0.2 | 11 |
| rules | 1 | 0.0 | 2 |
| tank | 1 | 0.0 | 0 |
| symmetry | 1 | 0.0 | 0 |
| logic_reset | 1 | 0.0 | 0 |
| Total | 138 | 92.2 | |

The planted faults rerun their rows in copies of the project after the spec
check, one after another: bank_msb the model bench at four corners with the
layout rebuilt, search_inverted the logic bench, buffer_feedback the buffer
bench, and quad_slave_clock the quad bench at tt (239 s of wall
time in all). The configurations of the drawn blocks and of the assembled
macro run beside it on a quarter of the cores, one after another; each runs
DRC, LVS and the function bench at four corners, and the macro's adds its LEF
check and the vc_crossed fault.

The whole of `.ci/run` (extractor and rule tests, the layout, and
`signoff run` on every configuration) in a clean clone beside the shared
folder, with an empty HOME, measured with /usr/bin/time, took 20.7 min of
wall time and 103.1 CPU-minutes on 8 cores (101.4 min user, 1.7 min system).
The plan asks for about 11 min and 60 CPU-minutes on the faster machine kind
and 30 min of wall time on the slower. If this run was on the faster kind,
which the run does not tell, it is over the first two by 88% and 72%, and at
2.6 times slower it would take about 54 min on the slower kind. The enable
toggle bench, which runs two records of 62 and 104 ns at code 15 at
ss_hot and ss_cold (VCO macro design notes, section 10), takes 15.8
CPU-minutes, 11 more than its single 50 ns record did. The same decks as in
the previous clean-clone run took about a quarter longer a run (balance 26
against 21 s, startup 162 against 124 s, model 152 against 135 s), so part
of the rise is the machine's speed, which varied by about a fifth between
earlier runs of nearly the same code. The function bench's two DIV8
periods, the 38 ns start-up record, the 8-cycle balance window and the block
configurations on a quarter of the cores are the cuts made so far (VCO macro
design notes, section 7.10), and the quadrature stage's mismatch bench adds
5.5 CPU-minutes. R28 in the review record stays open on this figure.

## 8. Integration step

`make halving` ran the function bench (12.5 ns) and the balance bench
(6.3 ns) at tt at their 3 ps step and at 1.5 ps on the macro extracted
whole. The tank frequency moved from 2.8478 GHz to 2.8483 GHz, by 0.018%,
against the plan's bound of 0.05% (trapezoidal integration). The balance
figure of tt sample 2 moved from 0.0273% to 0.0277%; sample 1 moved from
0.1222% to 0.0817%, because its imbalance at the neutral code lies near the
half-code boundary and the finer step picked the trim code one lower. Both
stay within the bound of 0.1 percentage points.

## 9. Documents

The datasheet (doc/datasheet.rst) describes the macro, its pins, operating
conditions, results at every corner, start-up, trim procedure and trim table,
model, layout and verification. The VCO macro design review record holds the
review of the plan, each failing case with its fix and the run that covers
it. The VCO macro design notes hold the design failures met with cause and
fix, and the three class-C attempts. The crossings record holds every figure
of `make crossings`. All are in doc/.
