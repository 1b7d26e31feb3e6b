.. ------------------------------------------------------------------------------
.. design_review.rst   failing cases found against the plan, and their fixes
.. ------------------------------------------------------------------------------

==============================
VCO macro design review record
==============================

1. Review of the plan
=====================

The plan was reviewed before design work by hunting one kind of failure at a
time: ordinary operation, limits and mode changes, and budgets. Each failing
case below was worked through from its figures or against the kit's files, and the plan
was changed to the fix before any circuit was drawn. No limit of the
specification was eased.

The table lists each case with its severity, the fix and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Inductor halves of 1.0 nH at k = 0.5 make 3.0 nH, so code 15 stays
       above 2.50 GHz at every corner and Rp falls to about 490 ohm.
     - high
     - Halves of 1.33 nH at k = 0.5 with 3.25 ohm each, 4.0 nH and Q 10 at
       2.59 GHz.
     - tank bench (L_diff and resonance at 1.87 pF a side), own row
       tank_inductance; coverage rows.
   * - R2
     - Amplitude and start-up were budgeted at 2.59 GHz with Rp = 650 ohm.
       At code 15 on the slow corners Rp is about 475 ohm, so the swing
       falls under 0.8 V and growth is too slow.
     - high
     - Pair sized at code 15 on ss_hot (amplitude) and ss_cold (start-up).
     - startup bench at code 15 at every corner (rows startup, amplitude).
   * - R3
     - The model's 1/(2 pi sqrt(LC)) misses the inductor-loss pull and the
       harmonic pull of the class-C current, against a 0.3% agreement row.
     - high
     - Zero-phase frequency with the inductor's Rs and the pull from a
       driven core bench, target 0.15%.
     - model bench (model_agreement, codes 0, 8 and 15 at every corner on
       the extracted core) and trim bench (trim_residual).
   * - R4
     - With the centre tap at VDD the off device sees more than 1.5 V
       between drain and source (1.70 V at tt, 1.85 V at ff_cold).
     - high
     - rppd head resistor at the decoupled centre tap, peak VDS and VGD
       printed and held.
     - function bench, own rows stress_vds and stress_vgd at every corner.
   * - R5
     - A current-fed tap has about 10 kohm source resistance, so the gate
       network draws it down at EN and start-up reaches 28 to 38 ns at
       ss_cold.
     - medium
     - 15 pF on each VC tap, R_gate x C_gate of 2 ns or less, EN switch
       between tap and gate resistor, IREF 1 us ahead of EN.
     - startup bench from EN with the taps settled; bias bench
       (gate_settle_ns, droop_pct).
   * - R6
     - At 90 s a transient the whole run takes 34 to 44 min on 8 cores.
     - high
     - Initial condition near the steady swing, about 20 measured cycles,
       3-run trim search, coverage at its row points, CPU table per step.
     - CPU table in the README.
   * - R7
     - Gear at 3 ps moves the frequency by 0.08 to 0.10%, so a halving check
       at 0.05% fails.
     - medium
     - Trapezoidal integration at 3 ps wherever frequency is compared.
     - make halving (function bench at 3 ps and 1.5 ps), result in the
       README.
   * - R8
     - band_trim with DIV8 flat ends with done and code 0000 as if valid,
       or hangs, and a target beyond the band ends silently.
     - medium
     - no_clock and out_of_range outputs, a fifth window for code 0 or 15,
       done always asserted.
     - logic bench cases div8_flat, div8_stops, above_band, below_band and
       restart (logic_bench); logic_reset.

2. Second review of the plan
============================

A second reading of the plan against the specification found four more
cases. R11 and R12 were each shown by one short run of the schematic. R9 was
closed when the core was drawn. R10 was closed by the model bench, whose
first run showed the case: the varactors tuned each code by less than the
code step (VCO macro design notes, section 6.1).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Coverage, start-up, amplitude, balance, pushing and trim residual are
       specified on extracted transistors, but the plan runs them once, on
       the schematic core. A drawn core that adds 60 fF a side passes DRC and
       LVS while the release misses coverage or balance.
     - high
     - Once vco_core is drawn, a configuration of kind analog holds its
       extracted netlist inside the macro, these rows run there, and the
       CPU table counts them twice.
     - signoff/vco_core.toml (DRC, LVS, function_extracted) and every row
       of signoff/vco.toml on the extracted core.
   * - R10
     - Code overlap rests on a tuning range that transistors only see at
       VTUNE 0.6 V. A varactor that flattens at full swing could leave
       15 MHz of overlap while the model shows 30 MHz.
     - medium
     - Codes 0, 8 and 15 at VTUNE 0.1 and 1.1 V on transistors at every
       corner, with an own row holding each range 20 MHz above the largest
       adjacent code step.
     - model bench: codes 0, 8 and 15 at VTUNE 0.1 and 1.1 V on the
       extracted core at every corner, own row code_range_transistors.
   * - R11
     - The 1.5 V device limit was checked only at ff_cold. Slow devices on
       low rppd at 1.32 V draw the least current, drop the least across the
       head resistor and swing highest.
     - high
     - The function bench also runs at ss_hot and ss_cold at 1.32 V, held
       by an own row.
     - own row stress_vds_slow_high_supply, 1.43 V at ss_hot and 1.32 V on
       the schematic.
   * - R12
     - VC sized for slow-cold start-up leaves the pair resting above
       threshold at tt and ff, which is class AB, and no row shows it.
     - medium
     - A higher start tap that drops to a class-C tap once the swing has
       built up, with the conduction angle printed and held below 180 deg.
     - own row class_c_conduction (core bench, every corner), unmet and
       listed as out of reach after three recorded attempts (R20 to R23).

3. Changes found in design
==========================

The first transistor runs changed two parts of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A plain rppd string sets VC in proportion to the sheet resistance,
       which moves against the pair's threshold: VC is lowest at ss (low
       rppd) where the threshold is highest. With the pair sized for ff_cold
       the macro did not start at ss_cold, and a pair sized for ss_cold
       pulled the tap down to 0.1 V at ff_cold and stopped.
     - high
     - The string stands on a diode-connected replica of a pair finger
       (4 um), so VC follows the threshold: 0.68 V at tt, 0.75 V at ss_cold,
       0.67 V at ss_hot and ff_cold.
     - startup bench at ss_cold, function bench at ff_cold, bias bench.
   * - R14
     - The plan holds the divider's 3.5 GHz toggle rate at ss_hot alone.
       At ss_cold the chain divides a 3.5 GHz input by 12.1 and a 3.2 GHz
       input by 8, so the slow, cold corner sets the margin.
     - medium
     - The own row divider_toggle holds every corner, and the first TSPC
       stage is resized (tspc_div2_fast).
     - divider bench, own row divider_toggle at every corner.

4. Review of the class-C plan and the drawn core
================================================

The revision of the plan for class C, the trim with a neutral code, the drawn
core and the CPU budget was reviewed by working each case from the
first cut's measured figures. Probe runs of the class-C plan followed, and a
second reading of those runs corrected the record. The table keeps each case
in the project's terms. R15 and R18 belonged to the two-state bias (a start
level with a hand-over to a class-C level inside the macro), which was
dropped when class C was shown out of reach, so both stand as dropped.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - A start level at the first cut's VC (0.68 V) on a widened pair draws
       6 mA or more, so a head resistor sized for class C pulls the tap
       near 0.1 V and the pair never starts.
     - high
     - Dropped with the two-state bias. Each class-C attempt sets its start
       level by the current it draws (about 2.5 mA at rest).
     - attempt benches (make attempts), design notes section 2.
   * - R16
     - At a 160 deg conduction angle 1.9 mA at ss_hot, code 15 gives about
       0.75 V, under the 0.8 V amplitude row.
     - high
     - Kept as analysis only, because the macro runs class AB.
     - startup bench, row amplitude at ss_hot on the extracted core.
   * - R17
     - In class C the gate swings below ground, so the pair's VGD reaches
       1.6 to 1.7 V at slow process on 1.32 V while only VDS is held there.
     - high
     - Own row on the peak VGD at ss_hot and ss_cold on 1.32 V, beside the
       VDS row.
     - function bench, own row stress_vgd_slow_high_supply.
   * - R18
     - Every tap stands on the replica diode, above the class-C level, and a
       plain IREF times rppd level moves against the threshold.
     - medium
     - Dropped with the two-state bias. The attempts take their class-C
       level as a fraction of the replica's voltage.
     - attempt benches (make attempts).
   * - R19
     - Balance at 3 runs of 10 ns, the extra coverage runs and the model
       runs exceed the CPU budget, and a 3-run binary search never reaches
       code 0.
     - medium
     - Balance in at most 2 runs of 8 ns a sample (neutral code, then the
       code computed from the imbalance and the corner's slope), clamped to
       0 to 7.
     - CPU table and whole-CI time in the README.
   * - R20
     - A tailless pair with a fixed gate bias does not reach class C within
       the 1.5 V limits. Only triode limits the amplitude, and the drain
       sits near 0 V while the gate peaks.
     - high
     - The macro runs class AB. Own row class_c_conduction at every corner,
       unmet and listed as out of reach after three recorded attempts.
     - conduction bench at every corner; attempts in the design notes.
   * - R21
     - I1/I0 marks 180 deg only for a linear cosine pulse, so it cannot
       stand as the row's figure.
     - medium
     - The row holds the 1% angle. The 5% angle and I1/I0 are printed and
       gate nothing.
     - extractor tests on cosine, flat and dented pulses of known angle.
   * - R22
     - A row that saves a named schematic device finds no vector in the
       extracted core, and a Fourier sum off by a factor of 2 would pass
       unseen.
     - medium
     - The conduction bench finds the pair in whatever netlist is run by
       its drain, gate and source nets, and fails where a side has no
       device. Tests: a 150 deg cosine pulse reads 149.1 deg at 1% and
       I1/I0 1.689, a flat one 150 deg and 1.476, a truncated record fails.
     - extractor tests; conduction bench on the extracted core.
   * - R23
     - The attempts were unnamed, and a static class-C VC never starts.
     - medium
     - Three named attempts, each with a start level and a hand-over ramp
       through a real source impedance, run at five cases.
     - make attempts, table in the design notes.
   * - R24
     - Start-up had 3.8 ns of margin at ss_hot on the schematic, and a drawn
       gate node would take it to about 30 ns.
     - medium
     - The startup bench prints gate settling, the growth time constant and
       the final approach. The pair was widened to 4 x 14 um a side and the
       gate resistor halved, for an effective gm of 9.0 mS at ss_hot,
       code 15 on the schematic and 8.7 mS on the extracted core.
     - startup bench at every corner on the extracted core.
   * - R25
     - The 8-tap string pairs tap k with tap 7 - k, so no code is neutral.
     - low
     - A 9-tap string, VC1 on taps 0 to 7 and VC2 on taps 8 to 1, so code 4
       is neutral.
     - bias bench, vc_offset_code4_mv at every corner.

5. Review of the drawn macro and the quadrature stage
=====================================================

The plan for drawing the remaining blocks, assembling the hard macro and
adding the quadrature divide-by-2 was reviewed against the landed design
(netlists, results and CPU tables), with every case worked from the
landed figures. R28 and R30 belong to the assembly of the macro; R30 was
closed there and R28 stays open on the CI time. The rows below say where
each one stands.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R26
     - The buffer file held three subcircuits, so a drawn buffer's flat
       netlist lacked the halves that the harness and the stability bench
       instantiated, and the loop could not be opened on the drawn wiring.
     - high
     - vco_buffer is one subcircuit. The buffer bench copies it out of the
       simulated netlist and opens the loop at the feedback resistor's node
       there, schematic or extracted.
     - buffer bench on the extracted buffer at every corner
       (buffer_startup, buffer_stability); function_extracted of the
       buffer's configuration.
   * - R27
     - The quadrature stage's clock input and its wire on LOP would slow
       the buffer's edge by about 20% and stop the divider at 3.5 GHz,
       ss_cold.
     - high
     - DIV8 and an equal dummy stage hang behind an sg13g2_inv_4 on each of
       LOP and LON. The divider bench loads the buffer with the pin, the
       wire, the inverter, the dummy and 14 fF for the planned quadrature
       clock input.
     - divider bench at 3.5 GHz at every corner on the extracted TSPC cells
       (divider_toggle).
   * - R28
     - Five more configurations, a mismatch bench of the quadrature stage
       and the extraction slowdown would take CI to 64 to 73 CPU-minutes on
       the faster machines.
     - high
     - Configurations run two at a time, the block configurations on a
       quarter of the cores beside the macro's. The function bench keeps
       two DIV8 periods after 3 ns (12.5 ns), the start-up record ends at
       38 ns and the balance window holds 8 cycles (6.3 ns runs). The
       mismatch bench of the quadrature stage holds only the buffers, the
       stage and their loads. Open: the whole CI run recorded in the README
       (section 7) took 20.7 min and 103.1 CPU-minutes, over the budget.
     - CI wall and CPU time with the table per bench in the README.
   * - R29
     - A 5.4 fF difference between LOP and LON uses the whole 2 deg
       quadrature budget at ss_cold, and the TSPC's load changes from cycle
       to cycle.
     - medium
     - LOP and LON join the symmetry row, and the TSPC hangs behind an
       inverter with an equal dummy on LON. The core's gate and tank buses
       change height at the axis, with the pair in ABBA BAAB order, so the
       core is a mirror image with outp and outn exchanged.
     - symmetry row (tools/symmetry.tcl on the simulated netlist); the
       quadrature phase row with the stage.
   * - R30
     - The macro instantiated the ideal inductor and had no inductor ports,
       so LVS of the assembled macro would fail.
     - medium
     - The inductor moves to the harness and the macro gains the pad ports
       outp, outn and tap, on TopMetal2 pads at its top edge. Closed with
       the assembled macro.
     - LVS of the assembled macro (signoff/vco_macro.toml), with the
       vc_crossed fault caught by it.
   * - R31
     - Restart at code 15, VTUNE 0.1 V after EN low 6 ns took 33 to 42 ns
       at ss_hot: switch bypass MIMs drew the taps 8% low.
     - high
     - Bypass MIM between VC1 and VC2 instead.
     - enable_restart, two toggles.
