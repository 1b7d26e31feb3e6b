.. ------------------------------------------------------------------------------
.. datasheet.rst   autoband-vco, trimmed 2.59 GHz LC VCO macro
.. ------------------------------------------------------------------------------

===========================================
autoband-vco: trimmed 2.59 GHz LC VCO macro
===========================================

1. Description
==============

autoband-vco is an LC VCO hard macro for the local oscillator of a sub-6 GHz
NR receiver on IHP SG13G2. It tunes 2.50 to 2.67 GHz at every corner of a
1.08 to 1.32 V supply and -40 to 125 C, with a 4-bit coarse band picked by an
on-chip binary search and a fine tuning input (VTUNE, 0.1 to 1.1 V).

A tailless cross-coupled pair of sg13_lv nMOS devices drives a tank made of a
lumped 4.0 nH differential inductor (Q 10, kept outside the drawn core), a
fixed MIM capacitor, AC-coupled MOS varactors and a 4-bit binary MIM bank. The
pair's gates are AC-coupled to the opposite drains and take two separate bias
voltages (VC1, VC2) through rppd resistors, which form a low-pass filter with
the gate capacitance. The inductor's centre tap is fed from VDD through a
decoupled rppd head resistor, which keeps every device inside the kit's 1.5 V
limit. An rppd string fed from the 50 uA bench current sets VC1, VC2 and the
varactor bias (VVAR), with a 3-bit VC trim about a neutral code. Two
AC-coupled self-biased inverter buffers, one on each drain, give
rail-to-rail LO outputs. An sg13g2_inv_4 on LOP clocks a TSPC divide-by-8
(DIV8), and an equal inverter on LON clocks a dummy stage, so that the
divider's load stays off the LO nets and both are loaded alike. The band-trim logic (band_trim) counts DIV8 over a 1 us window of the
10 MHz reference and searches the bank code.

The pair runs class AB on its fixed dual gate bias, not class C (section 11).

.. code-block:: text

    IREF ─►┌─────────┐ VC1,VC2 ┌───────────────── vco_core (drawn) ──────────────────┐
    T[2:0]►│vco_bias │────────►│ vco_pair   vco_varactor ◄─VTUNE   vco_capbank ◄─B[3:0]│
    EN ───►│         │ VVAR ──►│      outp ═══════════════════════════════ outn       │
           └─────────┘         └──────┬─────────────────┬─────────────────────┬───────┘
                                      │   vco_inductor (4 nH, Q 10), tap ◄─ R_head ◄─ VDD
                                 vco_buffer (p)                          vco_buffer (n)
                                      ├──► LOP                                ├──► LON
                                      └─► inv_4 ─► vco_div8 ─► DIV8           └─► inv_4 ─► dummy stage
                                                                 └──► band_trim ──► B[3:0]

2. Pins
=======

The macro's pins are listed below. band_trim is a separate digital block,
whose pins follow.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground
   * - IREF
     - input
     - 50 uA bench current into the bias string, at least 2 us before EN
   * - EN
     - input
     - enables the pair's gate bias and the buffers
   * - VTUNE
     - input
     - 0.1 to 1.1 V, frequency rises with VTUNE
   * - B[3:0]
     - input
     - bank code, code 0 is the highest band and code 15 the lowest
   * - T[2:0]
     - input
     - VC trim, code 4 neutral, a higher code raises VC1 and lowers VC2 by
       8 mV a code each
   * - LOP, LON
     - output
     - rail-to-rail LO outputs, held high while EN is low
   * - DIV8
     - output
     - LOP divided by 8
   * - OUTP, OUTN
     - inductor
     - tank nodes, the ends of the external 4 nH inductor
   * - TAP
     - inductor
     - the inductor's centre tap, fed from VDD through the head resistor

Each pin lies on the macro's edge as the table below gives, in um from the
macro's lower left corner, as in the LEF that Magic writes.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position, um
   * - VDD
     - bottom
     - TopMetal2
     - x 68 to 78, a tab of the VDD ring
   * - VSS
     - every edge
     - TopMetal1
     - the VSS ring, 5 um wide
   * - IREF, EN
     - bottom
     - Metal3
     - x 146.2, 135.8
   * - T2, T1, T0
     - bottom
     - Metal3
     - x 120.2, 130.6, 125.4
   * - VTUNE
     - left
     - Metal3
     - y 478.5
   * - B3, B2, B1, B0
     - left
     - Metal4
     - y 226.5, 228.0, 229.5, 231.0
   * - DIV8, LOP, LON
     - top
     - Metal3
     - x 72.4, 97.4, 158.6
   * - OUTP, TAP, OUTN
     - top
     - TopMetal2
     - x 111.5 to 123.5, 126 to 130, 132.5 to 144.5

.. list-table::
   :header-rows: 1

   * - band_trim pin
     - Direction
     - Function
   * - clk_ref
     - input
     - 10 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a search, also during one
   * - fdiv
     - input
     - DIV8 of the macro
   * - target[10:0]
     - input
     - target in quarter counts of DIV8 over 1 us (1295 for 2.59 GHz)
   * - band[3:0]
     - output
     - bank code, to B[3:0]
   * - done
     - output
     - the search has ended, asserted after every search
   * - no_clock
     - output
     - DIV8 was flat or stopped (fewer than 250 counts in a window)
   * - out_of_range
     - output
     - code 0 stays below the target, or code 15 above it

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below. The corners
combine them as section 4 lists.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply (VDD)
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Bench current (IREF)
     - 50 uA, from a source that stays in compliance at 0.8 V
   * - VTUNE
     - 0.1 to 1.1 V
   * - LO loads
     - 30 fF on each of LOP and LON
   * - DIV8 load
     - one sg13g2_inv_1 input
   * - Reference (clk_ref)
     - 10 MHz

4. Electrical characteristics
=============================

The table below gives the worst figure of each row at each corner from the
``signoff run signoff/vco.toml`` of the clean-clone CI run recorded in the
README (section 7), with the netlist that each bench ran. "Macro, extracted
whole" is the assembled macro's layout extracted as one netlist, every block
and the top-level wiring included, with the lumped inductor on its pads. The
balance figure is the worst of 10 mismatch samples. A cell is empty where the row names fewer corners. The
corners are those of section 9.

.. include:: results_table.rst

The pair's conduction angle (class_c_conduction) is not met, nor are the
quadrature stage's phase over mismatch and its division of 3.5 GHz at ss_cold
(sections 10 and 11). The phase noise is a Leeson estimate from .noise, with the
pair's noise averaged over 16 phases of one cycle and the tank's Rp, and not a
periodic noise analysis.

5. Start-up and enable
======================

The bias string must carry IREF for at least 2 us before EN rises, so that
the 49 pF of tap and VVAR decoupling is charged. EN then closes the switches
between the VC taps and the gate resistors and powers the buffers, and the
tank grows from its own noise. The figure shows the differential drain
voltage and its envelope at ss_hot, code 15, VTUNE 0.1 V, the slowest case.

.. image:: startup_envelope.png

With EN low the gate side of each switch is pulled to VSS and the oscillation
stops. The buffers' first inverters lose their footer, no branch of either
buffer conducts, and LOP and LON are held high. VC1 and VC2 fall and rise
together, so their ripple bypass, a MIM between them, takes no charge from
the taps at either edge. At code 15 and VTUNE 0.1 V, the slowest case, EN
low for 6 ns while oscillating and then high again restarts the oscillator
to 90% of the amplitude held before in 19.7 ns at ss_hot and 14.8 ns at
ss_cold after settled oscillation, and in 24.8 ns and 19.6 ns when EN falls
60 ns after a first enable (own row enable_restart, at most 30 ns; last
signoff run, macro extracted whole). Scratch runs at ss_hot with EN low for
20 to 150 ns restarted within 19.9 to 24.1 ns (VCO macro design notes,
section 10).

6. Band trim
============

6.1 Search
----------

band_trim counts DIV8 edges in the DIV8 domain during a window of 10 periods
of the 10 MHz reference (1 us). Each window is preceded by one reference
period in which the DIV8-domain counter and its two-flop synchroniser are held
in reset, so a count never survives into the next window, and is followed by
a hold until the synchronised window enable has been seen low again, when the
count is read. A window takes 1.5 us, and a search takes four windows, or
five when code 0 must be counted.

The search sets the MSB first. A count above the target (4 x count > target)
keeps the bit under trial, because more capacitance lowers the frequency. It
ends on whichever of the two bracketing codes lies nearer the target, and
asserts done. The target is given in quarter counts:

    target = 4 x f / 8 x 1 us, which is 1295 for 2.59 GHz

.. list-table::
   :header-rows: 1

   * - Flag
     - Raised when
     - band
   * - no_clock
     - a window counts fewer than 250 edges (about 2.0 GHz), or the window
       enable is not seen low again within 5 reference periods
     - 8 (its reset value)
   * - out_of_range
     - code 0 counts below the target, or every trial counts above it
     - 0 or 15
   * - done
     - every search ends, with or without a flag
     - the picked code

A rising edge of start during a search restarts it from the MSB. start must
be high for at least one reference period, and target is taken at the start.

6.2 Trim procedure and trim table
---------------------------------

The code is trimmed at the supply and temperature of use, with VTUNE held at
0.6 V: assert rst_n, give the target, pulse start, and wait for done (7.5 us
at most). ``make trim`` runs this search of rtl/band_trim.sv in Icarus around
the Verilog-A model at each corner, fitted there from block benches (section
7), and confirms the picked code on the macro extracted whole. The table
below is written by it, with the residual against 2.59 GHz on the macro
extracted whole.

.. include:: trim_table.rst

The search picks the nearer bracketing code to within the count's resolution
(8 MHz a count, two counts between two codes). The residual budget is half a
code step (15 MHz at ss) plus the count resolution (8 MHz) plus the model's
error (4 MHz at 0.15%), 27 MHz against the 35 MHz of trim_residual.

6.3 Logic verification and layout
---------------------------------

The self-checking logic bench runs band_trim through ngspice's d_cosim with
Icarus around the model, with each corner's card from ``make trim``. Its
cases are a target at 2.59 GHz at each corner, targets above and below the
band, DIV8 flat with EN low, DIV8 stopping in the second window, and a start
during a search. An Icarus reset test checks every output for unknown values
after reset, with DIV8 running and held, and after a reset in mid-search.

band_trim goes through the kit's stock OpenROAD flow at the slow and fast
corners with a 5% derate, fdiv constrained at 2.4 ns and clk_ref at 100 ns.
The crossings between the two clocks pass through the synchronisers, and are
bounded to 2.4 ns with no hold check. The routed block holds 680 cells, 81 of
them flip-flops, on a 199.2 x 199.2 um die.

.. image:: band_trim_routed.png

7. Model
========

model/vco.va is a continuous-time Verilog-A model for OpenVAF with no events.
Capacitances are per side of the tank, to ground. The tank capacitance is

    C = C_fix + C_fix_vdd (VDD - 1.2 V) + sum of c_bit_k b_k + C_var(VTUNE, A)

where C_var is a monotone cubic through five VTUNE points at two amplitudes,
interpolated at the steady amplitude A_ss. The frequency is the zero-phase
frequency of the differential inductor L with its series loss Rs across C/2,
less the Groszkowski pull of the pair's harmonic currents:

    f = (1/2 pi) sqrt(2/(L C) - (Rs/L)^2) x (1 - (g_harm/(2 pi f C))^2 / 2)

A_ss is where the pair's large-signal negative conductance meets the
inductor and bank loss. The phase is integrated in cycles on an internal node,
and outp, outn and DIV8 follow it. The differential amplitude A follows
dA/dt = (A/tau)(1 - (A/A_ss)^2) from EN, with tau = 2C/(g_small - g_tank).

The model bench fits every parameter at its corner from block benches of the
extracted blocks, with the macro's top-level wiring typed in from its
extraction (VCO macro design notes, section 8.1): the core's AC admittance at code 0
and at each bank bit alone, and at a raised supply; and the core driven
differentially by a sinusoid through 0.2 ohm at the oscillation amplitude and
frequency, at five VTUNE points, two amplitudes and codes 0, 8 and 15, whose
fundamental current gives the large-signal capacitance and conductance and
whose third harmonic gives the pull. No free-running transient of the
oscillator enters the fit. The figure shows the model at all 16 codes over
VTUNE with the transistor points at codes 0, 8 and 15 from the model bench at
tt.

.. image:: tuning_curves.png

In the CI run recorded in the README, the model bench agrees with the macro's
transistors within 0.091% (ss_cold) at codes 0, 8 and 15 and VTUNE 0.6 V,
against the 0.3% of model_agreement. At the ends of VTUNE, which no row
holds, it agrees within 0.27% (ff_cold, code 0, 1.1 V). Over all 16 codes the
model spans 2.417 GHz or less to 2.752 GHz or more at every corner, and
adjacent codes overlap by 31.2 MHz at least (ss_hot). On the transistors each
of codes 0, 8 and 15 tunes over 51 to 126 MHz from VTUNE 0.1 to 1.1 V, at
least 27.7 MHz more than the largest code step beside it (ss_hot, code 15),
against the 20 MHz of the own row code_range_transistors.

8. Layout
=========

Every block but the inductor is drawn in Magic by a Tcl script of its own
from the kit's device generators, and the macro's script places them, with
the head resistor, the tap and supply MIMs, the rings, the pins and the
inductor pads, and wires them by coordinates. The macro measures 256 by
530 um (0.136 mm2). Only capacitance is extracted. The inductor stays a
lumped model outside the layout, on the TopMetal2 pads OUTP, TAP and OUTN at
the top edge. The drawn blocks are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
     - Matching
   * - vco_core
     - 97.8 x 237.8
     - mirrored about the tank axis, with p and n exchanged; pair in ABBA
       BAAB order with a dummy at each end; gate and tank buses change
       height at the axis
   * - vco_bias
     - 218.8 x 205.3
     - string as one row of equal segments with a dummy at each end; VC1
       and VC2 selectors mirrored; replica beside the string; the 49 pF of
       MIM over the circuit; the VC1 to VC2 bypass as two MIMs whose top plates take crossed lines
   * - vco_buffer
     - 49.4 x 13.3
     - one cell, placed on each drain; feedback resistor folded so both its
       ends lie at the first inverter
   * - tspc_div2_fast, tspc_div2
     - 5.5 x 8.3, 5.5 x 7.6
     - pMOS over nMOS with shared diffusion in each series pair
   * - vco_macro
     - 256 x 530
     - core on the tank axis, bias below, buffers mirrored at the core's
       top edge, DIV8 and the dummy stage behind equal inverters, VC1 and VC2
       up both sides of the core, each crossing under its own tank line

Each block and the assembled macro pass the kit's DRC and LVS in their own
configurations, and the macro's LEF passes signoff's LEF check. Every N+ area
lies within 20 um of a substrate tie (LU.b) and the wide-line spacing holds
(tools/rules.py). The extracted wiring of the mirrored nets of the macro
extracted whole (tank nodes, pair gates, varactor gates, buffer gates, LOP
and LON) differs by at most 2% within each pair (own row symmetry).

.. image:: vco_macro_layout.png

.. image:: vco_core_layout.png

.. image:: vco_bias_layout.png

9. Verification
===============

Every row is checked by ``signoff run`` at the four corners below, which the
specification locks. The slow corners take low rppd and high MIM, and the
fast corner the opposite.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD, V
     - Temperature, C
     - rppd
     - MIM
   * - tt
     - tt
     - 1.20
     - 27
     - typical
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 125
     - low
     - high
   * - ss_cold
     - ss
     - 1.08
     - -40
     - low
     - high
   * - ff_cold
     - ff
     - 1.32
     - -40
     - high
     - low

The balance row runs 10 mismatch samples at each corner with fixed seeds,
each with its own VC trim search (the neutral code, then the code computed
from the measured imbalance). The figure shows the imbalance of the 10 samples
at tt before and after the search.

.. image:: balance_samples.png

Each block's shortest bench was also run once outside CI at the crossings
that the specification's ranges allow (``make crossings``): slow and cold at
1.32 V, fast and hot at 1.08 V, rppd at one extreme with MIM at the other
against each process, EN toggled while oscillating and a code step from 0 to
15 and back. The misses found there were mended and kept as own rows
(amplitude_fast_hot_low, enable_restart), and the top of the bias string was
lowered (VCO macro design notes, section 6.2). The crossings record in doc/
holds every figure of the last run.

Five planted faults, each a patch applied to a copy of the project, must turn
a passing check into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted in
     - Must fail
   * - buffer_feedback
     - the buffer's feedback resistor taken from the second inverter
     - buffer_startup
   * - pair_finger
     - one pair finger left out of the layout script
     - LVS of the core
   * - bank_msb
     - a bank MSB of 4 units, in the schematic and the layout script
     - code_overlap (the model's overlap)
   * - search_inverted
     - the search's comparison inverted in rtl/band_trim.sv
     - logic_bench
   * - vc_crossed
     - VC1 run on to the core's vc2 port in the macro's layout script
     - LVS of the assembled macro

10. Quadrature stage
====================

The quadrature divide-by-2 gives I and Q at half the LO frequency for the
receiver's mixers. Two static latches of transmission gates and inverters,
held by minimum keepers, divide LOP and LON: the master is open while LOP is
high and gives I, the slave is open while LON is high and gives Q, so Q lags
I by a quarter of the output period. Every output is buffered and drives an
sg13g2_inv_2. With EN or ENQ low a header removes the stage's supply and
clamps park the four outputs low, and the loop's n side is released after its p
side, so the stage starts from one state. The stage is designed and runs from
its schematic behind the extracted buffers; it is not drawn and not yet in
the macro, so its pins are not on the macro's edge. Its rows from the CI run
recorded in the README are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - quad_ratio
     - 1.99 to 2.01
     - 2.0001
     - 2.0001
     - 2.0001
     - 2.0002
   * - quad_phase_nominal
     - 88 to 92 deg
     - 90.09
     - 
     - 
     - 
   * - quad_phase
     - 88 to 92 deg
     - 88.61 to 91.75
     - 87.86 to 92.8
     - 87.63 to 92.98
     - 89.04 to 91.23
   * - quad_duty_ip
     - 48 to 52 %
     - 49.89
     - 50.33
     - 49.86
     - 50.09
   * - quad_duty_in
     - 48 to 52 %
     - 49.88
     - 50.31
     - 49.84
     - 50.09
   * - quad_duty_qp
     - 48 to 52 %
     - 49.89
     - 50.33
     - 49.84
     - 50.08
   * - quad_duty_qn
     - 48 to 52 %
     - 49.88
     - 50.32
     - 49.87
     - 50.09
   * - quad_toggle
     - 1.99 to 2.01
     - 
     - 
     - 3.133
     - 
   * - quad_power
     - 1.0 mW or less
     - 0.2401
     - 
     - 
     - 
   * - quad_off_current
     - 1.0 uA or less
     - 0.1682
     - 0.1578
     - 0.1511
     - 0.1854
   * - quad_parked
     - 0.05 V or less
     - 0.01073 to 0.01073
     - 0.009495 to 0.009495
     - 0.01084 to 0.01084
     - 0.01361 to 0.01361

The phase row over mismatch and the division of a 3.5 GHz input at ss_cold
are not met (section 11).

11. What is not met
===================

The pair runs class AB, not class C. Each pair device's channel current
stays above 1% of its own peak for more than half of the cycle at every
corner, against the 180 deg of the own row class_c_conduction: 229.9 to 263.0 deg (ss_hot)
on the macro extracted whole in the CI run recorded in the README. With a
fixed gate bias below threshold the pair's describing-function transconductance
rises with the amplitude, so only the drain reaching triode ends the growth,
and at 125 C the subthreshold slope and the compression of the gate swing
widen the pulse further. Three attempts, each with a start level and a
hand-over to a class-C level from the replica, were run at five cases (a 5x
pair, a 7x pair, and a coupling ratio of 0.875 with a lower tap). They reached
181 deg at best, only at slow process and -40 C on 1.32 V with 1.9 to 2.0 V
across gate and drain, beyond the kit's 1.5 V. Class C would need a gate bias
that falls as the amplitude grows, which the specification's single bias
string does not provide. The row stands in the pending list as out of reach,
with the three records of the VCO macro design notes (section 2).

The quadrature stage's phase of Q against I spreads from 87.63 to 92.98 deg (6 of 40 samples outside 88 to 92 deg) over 10
mismatch samples a corner, with the mismatch of the drawn buffers and of the
stage together, against 88 to 92 deg. A stage with every width doubled
would spread less but stopped dividing at ss_cold, because its clock load
slowed LOP and LON. With a 3.5 GHz input at ss_cold the stage divides by
3.13 in place of 2: each latch must settle within 143 ps on LO edges
that the buffers give in about 100 ps there. Three recorded attempts
(clocked-inverter latches, transmission-gate latches at two sizes, and
buffered clocks) did not divide 3.5 GHz behind the buffers (VCO macro design
notes, section 9). Both rows stay in the pending list.

The kit's KLayout DRC deck checks the wide-line spacing with shielding, which
misses two wide lines facing each other. The core's own rule script checks it
without shielding and finds no violation, and the finding stays in the
pending list.

With every MOS device of the assembled macro held to the kit's 1.5 V, in
place of the core's alone, the first TSPC stage reads 1.457 V at 1.2 V and
1.582 V at 1.32 V between two of its dynamic nodes (tt, run once outside
CI). This is no row of the specification, and it stays in the pending list
as an open finding until the stage is redrawn.
