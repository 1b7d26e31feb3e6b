.. ------------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
VCO macro design notes
======================

1. Schematic design
===================

Each failure met while the first cut of the macro was designed is listed
below with its cause and fix. Figures before a fix come from ``signoff sim``
runs of the schematic at the corner named. Figures after it come from the
last ``signoff run signoff/vco.toml`` of the schematic, unless a run is named.
The review cases that changed the plan are in the design review record.

1.1 Tank frequency at code 8
----------------------------

The first tank resonated at 2.73 GHz with code 8 at VTUNE 0.6 V, against a
target of 2.59 GHz. The cause was not split block by block. The fixed MIM
capacitor of each side was raised until code 8 sat near 2.59 GHz at tt. Code 8
at VTUNE 0.6 V now runs at 2.583 GHz at tt (balance bench, sample 1).

1.2 Head resistor
-----------------

The rppd head resistor at the centre tap trades drain stress against swing.
At 100 ohm the drains reached more than 1.5 V at ff_cold, and at 220 ohm the
amplitude at ss_hot fell under 0.8 V. 150 ohm meets both, with a peak VDS of
1.342 V at ff_cold and an amplitude of 0.888 V at ss_hot.

1.3 Plain bias string
---------------------

A plain rppd string from IREF set VC in proportion to the sheet resistance,
which moves against the pair's threshold. The macro did not start at ss_cold,
and a pair sized for ss_cold pulled the tap down and stopped at ff_cold. The
string now stands on a diode-connected replica of a pair finger, so VC follows
the threshold (design review case R13).

1.4 Varactor bias
-----------------

The varactor bias (VVAR), the top of the string, was first set at 0.80 V at
tt, which left no room under the 0.8 V headroom row at the slow corners. The
VVAR was lowered to 0.72 V at tt, and it reads 0.79 V at ss_cold
(bias_headroom, 0.792 V).

1.5 Balance search sign
-----------------------

The first balance bench moved the VC trim the wrong way, so the search walked
away from balance. A higher trim code raises VC1, which strengthens M1 and
shrinks the swing on its drain (outp). The search now raises the code when
outp swings more than outn.

1.6 Operating point on mismatch samples
---------------------------------------

Two of the 40 balance runs of a whole sign-off run stopped in the operating
point (ss_cold sample 5 and ff_cold sample 10), and their figures were
missing. With the divider taken out of the deck, each failing sample that was
tried (ss_cold 5, ff_cold 14, 22 and 26) converged. In the operating point the
divider clock sits at the buffer's self-bias level, and the TSPC stages leave
their dynamic nodes floating, so Newton had little to hold them. A conductance of 1 nS from every node to
ground (rshunt) stands in for junction leakage. With it, the operating point
at trim 4 converged without source stepping for 40 seeds at ss_cold and 40 at
ff_cold, against 1 failure in 20 and 3 in 30 with 1 pS.

The benches first forced the drains 1.1 V apart with .ic. The inductor is a
short in the operating point, so this put 170 mA through its 6.5 ohm, about
ten times the peak current of the steady swing. A 0.9 pC current kick
across the tank at t = 0 now starts each run near its steady swing. The
amplitude of ss_cold sample 3 measured from 3 ns and from 12 ns agrees within
0.1%.

1.7 Lowest frequency at ff_cold
-------------------------------

coverage_low read 2.511 GHz at ff_cold against a limit of 2.50 GHz. The bank
unit was raised to 52 fF and the fixed capacitor lowered by 50 fF, so the top
code reaches lower while code 0 moves little. coverage_low now reads 2.4755 GHz
at ff_cold, and coverage_high reads 2.7879 GHz at ss_hot.

1.8 Noise bench unit
--------------------

The first phase noise estimate was wrong because the .noise output density was
read as a power density, while ngspice prints it per root hertz. The bench now
squares it before the Leeson estimate.

1.9 Start-up at ss_hot
----------------------

Start-up at ss_hot took 30.16 ns against a limit of 30 ns with pair fingers of
10 um. The fingers were widened to 11 um, which raises the small-signal
transconductance at rest by about 10%. t90 is now 26.21 ns at ss_hot, and the
amplitude there is 0.888 V.

1.10 Buffer self-bias
---------------------

The buffer's feedback resistor was first 78 kohm of rppd, 150 um long. Its own
capacitance loaded both the gate and the first inverter's output and slowed
the buffer at ss_hot. At 42 kohm (80 um) the input settles in 2.92 ns at the
worst corner, with a loop phase margin of 63.4 deg.

1.11 Divider output
-------------------

Each TSPC stage first drove the next stage's clock input from its dynamic
node, which did not swing rail to rail at 3.5 GHz at ss_hot. A static inverter
was added at the output of every stage, so the dynamic node only drives the
stage's own feedback and that inverter.

1.12 Divider at ss_cold
-----------------------

The plan held the divider's toggle rate at 3.5 GHz at ss_hot, taken as its
slowest corner. The divider bench run at ss_cold divided the 3.5 GHz input by
12.1, while it divided by 8 at 3.2 GHz there. At ss_cold the buffer's clock
peaks at only 0.97 V at 3.5 GHz, and the first stage's series pull-down took
its dynamic node q only to about 0.3 V in the high half, so the stage slipped
cycles. Enlarging only the q pull-up and pull-down moved the failure to the
precharge of y and the discharge of x. Every device of the first stage was
about doubled (tspc_div2_fast). The chain now divides by 8.0000 at all four
corners (divider_toggle, every corner), it still divides at 3.6 GHz at
ss_cold and fails at 3.7 GHz, and the divider draws 0.175 mW at tt.

2. Operating class
==================

2.1 Conduction of the kept pair
-------------------------------

The core bench finds the pair's devices in the simulated netlist and times
each side's channel current above 1% and 5% of its own peak over 16 whole
cycles at code 0, VTUNE 1.1 V. On the extracted core (README section 3) it
reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1% angle (deg)
     - 5% angle (deg)
     - I1/I0
     - DC a side (mA)
   * - tt
     - 248.6
     - 203.6
     - 0.998
     - 2.11
   * - ss_hot
     - 273.9
     - 236.9
     - 1.066
     - 1.92
   * - ss_cold
     - 239.1
     - 201.0
     - 1.030
     - 2.05
   * - ff_cold
     - 246.1
     - 204.3
     - 0.969
     - 2.31

The pair runs class AB. VC rests above threshold, and each current pulse has
a deep dent at its centre, where the drain sits near 0 V in triode while the
gate peaks. I1/I0 stays near 1 because the dent takes the fundamental out of
the pulse's middle.

2.2 Three class-C attempts
--------------------------

Three attempts were run by ``make attempts`` (benches/attempts), each at five
cases, with a start level and a hand-over to a class-C level. VC1 = VC2 comes
from the replica diode of the real bias string, scaled by ks before the
hand-over and by kc after it, as a divider across the replica switched in by
a start-up timer would give it. The ramp runs from 16 to 22 ns, and the level
reaches the gate resistors through 1.5 kohm with 0.49 pF at the bias end. The
EN edge is at 2 ns, the tank starts from seeded noise as in the startup
bench, and each run lasts 40 ns. t90 is taken to the amplitude at the end of
the run, the angles and I1/I0 over 20 whole cycles from 26 ns, and the peak
VDS and VGD of the pair from 24 ns.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair a side
     - Coupling
     - Gate resistor
     - Fixed MIM
     - Head resistor
     - ks, kc
   * - 1
     - 4 x 55 um, 20 fingers each
     - 864 fF
     - 1.7 kohm
     - 0.90 pF
     - 100 ohm
     - 0.93, 0.70
   * - 2
     - 4 x 77 um, 28 fingers each
     - 1.18 pF
     - 1.3 kohm
     - 0.75 pF
     - 100 ohm
     - 0.88, 0.70
   * - 3
     - 4 x 11 um, 4 fingers each
     - 693 fF (ratio 0.875)
     - 2.9 kohm
     - 1.19 pF
     - 220 ohm
     - 1.4, 0.85

The start levels set about 2.5 mA at rest for the wide pairs. The class-C
level of attempts 1 and 2 was chosen at ss_hot, code 15 from kc of 0.70, 0.74
and 0.78, which gave 1% angles of 201, 206 and 210 deg for attempt 1. Attempt
3 was first run with ks 1.25 and kc 0.70. It started too slowly at ss_hot and
collapsed after the hand-over at ss_hot and tt, while it reached 179.8 deg at
ss_cold on 1.32 V, so its levels were raised to those above. The table gives
the runs of the last ``make attempts`` on the landed tree (schematic blocks,
no drawn core).

.. include:: class_c_attempts/5x.rst

.. include:: class_c_attempts/7x.rst

.. include:: class_c_attempts/coupling.rst

2.3 Reading of the attempts
---------------------------

No attempt reaches class C at all five cases within the 1.5 V limits.
Attempts 1 and 2 come closest, at 181 deg at ss_cold on 1.32 V, but there the
differential swing reaches 1.7 V, the drains 1.70 to 1.72 V and the gate-drain
voltage 1.87 to 1.98 V, and at tt the VGD is already 1.58 to 1.66 V. Their
angle at ss_hot, code 15 stays at 201 to 202 deg. Attempt 3 holds every
voltage under 1.4 V, but its angles are 195 to 208 deg, and at ss_hot, code 15
the class-C level does not sustain the oscillation: the envelope falls from
0.67 V at 22 ns to 0.30 V at 40 ns. With VC below threshold the pair's
large-signal transconductance rises with the amplitude, so only triode at the
drain minimum limits the swing, and a narrower pulse comes only with a larger
swing, which the 1.5 V limits do not allow at 1.32 V.

No attempt meets every row, so the pair of section 3.3 is kept and the macro
runs class AB on its fixed dual gate bias. The own row class_c_conduction
stays in the pending list as out of reach, with the kept design's worst
figure and these three records. That figure was 273.9 deg (ss_hot, extracted
core) when the core was drawn, and reads 266.3 deg in the CI run recorded in
the README, after the varactor and bias changes of section 6.

3. Corners, trim and start-up
=============================

The failures below were met while the corners and the mismatch run were
closed. Figures before a fix come from ``signoff sim`` runs of the schematic
at the corner named. Figures after it come from the ``signoff run
signoff/vco.toml`` of the README's section 3, on the extracted core, unless a
run is named.

3.1 Trim with no neutral code
-----------------------------

The 8-tap string paired tap k with tap 7 - k, so VC1 - VC2 was an odd
multiple of 8 mV and a matched pair could not be left untrimmed. The string
now has 9 taps 8 mV apart, with VC1 on taps 0 to 7 and VC2 on taps 8 to 1,
so code 4 gives VC1 = VC2 (vc_offset_code4_mv reads 0 at every corner). At
code 4 the 10 mismatch samples of every corner spread from -0.17% to +0.12%
of imbalance, and one code moves the imbalance by 0.117 (ss_hot) to 0.304
(ff_cold) percentage points, so three codes either way cover at least three
times the worst sample.

3.2 Ripple at the gate resistors' bias end
------------------------------------------

Only about 10 fF held VC1 and VC2 after the EN switches, so the bias ends of
the gate resistors carried 75 mV pp at the tank frequency at ss_hot. A
capacitor to ground there would take its charge from the tap at the enable
edge. A MIM across each switch, from the tap to VC1 (VC2), is charged to the
tap level while EN is low and takes no net charge at the edge. At 4 pF it
left 4.8 mV pp at ss_hot, but the crossing runs showed its cost at the
disable edge (section 5): the pull-down must discharge it, and its charge
comes from the tap. It was cut to 2 pF, for 8.6 mV pp at ss_hot and 9.2 mV pp
at tt (1 pF gave 15.8 mV pp), measured at code 0 on the extracted core by a
scratch copy of the function bench. The tap capacitors grew from 15 to
22.5 pF a side for the wider pair's gate network, which holds the enable
droop at 1.8%. Section 10 replaced the bypass across each switch with a MIM
between VC1 and VC2, and the taps and VVAR now hold 49 pF, so IREF must lead EN
by 2 us.

3.3 Start-up at ss_hot
----------------------

The first cut's t90 of 26.2 ns at ss_hot, code 15 came from the gates'
recovery after enable rather than from the pair's gm at rest. The drains fall
by about 0.5 V at enable, the coupling capacitors carry the step onto the
gates, and the gates recover through 5.8 kohm with a time constant that the
head resistor's gain stretches to about 6 ns. The pair was widened from 4 x 11
to 4 x 14 um a side with the coupling MIM at 320 fF (coupling ratio kept at
0.8), the gate resistors were halved to 3.0 kohm, and the fixed MIM lost the
17 fF a side that the wider fingers add. The effective gm, 2 (1/Rp + 2 C/tau)
from the growth time constant tau of measure.tcl growth, rose from 7.5 to
9.0 mS on the schematic (tau 1.87 to 1.23 ns, Rp 397 ohm from the pair-off AC
peak). On the extracted core, with the 140 ohm head resistor of section 5, it
reads 8.7 mS (tau 1.37 ns at 2.255 GHz) and t90 at ss_hot is 18.8 ns.

3.4 Balance search
------------------

The balance bench now runs code 4, then the code given by the signed
imbalance over the corner's slope, only where it differs, each run 8 ns long
from the harness's kick. Its in-deck window is 12 whole cycles between rising
crossings of the differential voltage. Two faults of the measurement remain
and are within the row's margin. At ff_cold the swing still grows by about 5%
across the window, because the kick is sized for the typical swing, and this
tilts the in-deck imbalance by 0.1 to 0.3 points. At the 3 ps step the
in-deck peak is a sample, about 0.06 points off the post script's refined
peak. Together they sent ff_cold sample 8 to code 3 in a design run, at 0.20%
where code 4 gave about 0.10%. Averaging the 12 cycle peaks made it worse
(0.52%), because of the growth. The worst sample reads 0.155% (ff_cold,
sample 9) against the row's 5%. One halving run (tt, samples 1 and 2, make
halving) moved the figure by 0.003 points.

3.5 Lowest frequency at ff_cold without wire loads
--------------------------------------------------

The wire-load estimates inside the core were dropped before the layout was
drawn, and the wider pair's fixed-MIM trim was made without them. On the
schematic coverage_low then read 2.5034 GHz at ff_cold, over the 2.50 GHz
limit. The extracted core adds about 137 fF a side, and coverage_low reads
2.4531 GHz at ff_cold while coverage_high reads 2.7251 GHz at ss_hot, a
margin of 1.9% and 2.1%, so the fixed MIM was left at 28.2 um.

3.6 Noise estimate over a cycle
-------------------------------

The first estimate took the pair's noise at its resting point, which does not
describe a cycle. The noise bench now takes 16 phases of one steady cycle,
biases a copy of each side's devices at that phase's gate and drain voltages,
reads the drain noise at f0 from .noise, and averages the densities over the
phases. The noise factor is 7.64 and the estimate -118.6 dBc/Hz at tt on the
extracted core. 8 and 32 phases gave the same figure within 0.01 dB on the
schematic. The average carries no weighting by the phase's sensitivity to
noise, so it remains an estimate.

3.7 Conduction angle with a triode dent
---------------------------------------

The conduction measurement first took its cycles from the rising crossings of
the two devices' current difference. With the pair widened, each current
pulse falls to nearly zero in its middle, where the drain sits near 0 V in
deep triode, and one of 24 cycles at tt was counted twice. The Fourier sum
then ran over a wrong period and I1/I0 read 0.35. The cycles now come from
the drains, and a test with a dented pulse holds it.

3.8 Device stress on the extracted core
---------------------------------------

The function bench measured the stress of the pair, the varactors and one
bank switch by probing their nets by schematic name, and these names do not
exist in the extracted core, so the bench failed there. The core bench finds
every MOS device of the core by its nets in whatever netlist is run and holds
each one to its peak drain-source and gate-drain (or gate-source) voltage. The
worst is the LSB switch's gate to its inner plate at 1.438 V (ss_cold at
1.32 V).

4. Drawn core
=============

4.1 Tank capacitance
--------------------

The first extraction put the tank 4.45% lower than the schematic at tt, code 0
(2.8355 against 2.9675 GHz). Runs with one group of extracted capacitors kept
at a time gave the share of each: the tank wiring 2.2%, the 30 bank inner-plate
nodes 1.8% (about 5 fF each, of which 1.1 fF is the MIM bottom plate to
substrate and about 1.8 fF the switch's own strips), and the pair and varactor
gates 0.6%. With no wiring capacitance the extracted devices give 2.9666 GHz,
the schematic's figure. The drawn parts add about 137 fF a side against the
plan's 0.30 pF for all parasitics. Because the bank's off-state capacitance is
so small, the code-0 frequency is the most sensitive to the inner-plate
nodes. The band still spans the rows at every corner (section 3.5), so no
device was resized for it.

4.2 Pair wiring
---------------

Contacts and drain vias cover the middle half of each pair finger, and the
sources stay on Metal1, which cut the drain-to-source coupling at a little
more series resistance. The pair's drain and gate buses are stacked, so their
coupling is not exactly mirrored: outp to gn carries 7.3 fF and outn to gp
4.1 fF. The imbalance this gives, 0.039% at tt, code 0, is small beside the
mismatch spread.

5. Crossings
============

``make crossings`` ran each block's shortest bench (bias, buffer, divider,
function and startup) once at six crossings of the specification's ranges,
and the EN toggle and a code step while oscillating at tt, ss_cold and
ff_cold. The crossings are slow process at 1.32 V and -40 C; fast process at
1.08 V and 125 C; and rppd at one extreme with MIM at the other against each
process (low rppd with high MIM at tt and ff_cold, high rppd with low MIM at
tt and ss_cold). Every figure and row verdict is in the crossings record in
doc/. The figures in the list come from the runs made when the core was
drawn, and those of the last paragraph from the last run, after the changes
of section 6. All are on the extracted core.

The first run found three misses, and all three were mended:

* At fast process, 1.08 V and 125 C the amplitude read 0.793 V against the
  0.8 V of the amplitude row. Fast devices draw the most current through the
  head resistor, which lowers the tap most at the bottom of the supply. The
  head resistor went from 150 to 140 ohm, and the amplitude there reads
  0.844 V. The case is kept as the own row amplitude_fast_hot_low. At ss_hot
  the amplitude rose to 0.917 V, and the worst gate-drain voltage at slow
  process on 1.32 V to 1.438 V (scratch runs of the same benches).
* EN low for 6 ns while oscillating did not stop the oscillator at tt and
  ss_cold: the 1 um pull-down needed tens of ns to discharge the 4 pF switch
  bypass. With a 4 um pull-down the oscillator stopped, but at ss_cold the
  restart took more than 26 ns, because the discharge had drawn the bypass's
  charge from the tap and left it 15% low. With the bypass at 2 pF and the
  4 um pull-down the restart takes 9.3 ns at tt, 14.9 ns at ss_cold and
  6.7 ns at ff_cold. The case is kept as the own row enable_restart at ss_hot
  and ss_cold.
* At slow process, 1.08 V and -40 C with high rppd and low MIM the top of the
  bias string read 0.822 V against the 0.8 V of bias_headroom. It was left
  at first, because the top of the string is the varactor bias and moving it
  moves the tuning curves, and was mended once the model bench could show
  the curves (section 6.2). The last run of the crossings reads 0.789 V
  there.

Every row held at every crossing in the last run. The DIV8 ratio lay within
7.9998 to 8.0001 and the startup time within 13.0 to 16.3 ns, the amplitude
at fast process, 1.08 V and 125 C read 0.873 V, and the restart after the EN
toggle took 9.7 ns at tt, 15.6 ns at ss_cold and 7.0 ns at ff_cold. The code
step from 0 to 15 and back returned to within 0.05% of the code-0 frequency
12 ns after the step at tt and ss_cold, and within 0.11% at ff_cold, where
the varactor gates, biased through 21 kohm, were still settling.

6. Model, band trim and flow
============================

The failures below were met while the Verilog-A model, its fit, band_trim and
its flow were built. Figures come from ``signoff sim`` runs of the named bench
on the macro with the extracted core, one corner at a time, unless a run is
named.

6.1 Varactor range against the code step
----------------------------------------

The first model bench read an overlap of adjacent codes of -6.7 MHz at tt and
-10.0 MHz at ss_hot against the 20 MHz of code_overlap, and the transistors
agreed: code 15 spanned 19 MHz over VTUNE 0.1 to 1.1 V at tt against a code
step of 24 MHz. The varactors' large-signal range was about 39 fF a side,
less than one 44 fF bank unit, where the plan asked for 100 fF or more. The
varactors went from 5.6 to 18 um and their coupling MIMs from 12.7 to 22.7 um,
and the fixed MIMs from 28.2 to 27.5 um to hold the band. The spans are now
63 to 111 MHz at tt and 53 to 92 MHz at ss_hot, and the least overlap reads
32.5 MHz at ss_hot. In the layout the larger coupling MIMs first crossed the
axis and LVS found outp and outn shorted; they now sit outside the bit lines
on the axis, and the core is 97.8 x 237.8 um.

6.2 Top of the bias string at the slow, cold crossing
-----------------------------------------------------

The crossing runs left the IREF node at 0.822 V at slow process, 1.08 V and
-40 C with high rppd and low MIM, against the 0.8 V of bias_headroom. The
370 ohm head resistor above the top tap was removed and the resistor above
the replica went from 1.7 to 1.45 kohm, which lowers VC by 13 mV at tt. The
node now reads 0.789 V at that crossing (crossings configuration, bias
bench). With the lower VC, t90 at ss_hot rose from 19.1 to 20.3 ns, the
amplitude there from 0.916 to 0.926 V, and the worst drain-source voltage at
slow process on 1.32 V from 1.426 to 1.438 V.

6.3 Phase with no DC solution
-----------------------------

The model's integrated phase has no operating point, so ngspice found the
matrix singular, and its fallback left the divider phase at 3 cycles with
DIV8 high at time zero. The model holds both phases at zero while the time
is zero.

6.4 Envelope at zero
--------------------

The envelope law dA/dt = (A/tau)(1 - (A/A_ss)^2) has a root at A = 0, and a
seed term added a false negative root. The envelope is integrated as ln A,
and with EN low it relaxes to the seed along a straight line in ln A.

6.5 Operating point after a transient
-------------------------------------

In one ngspice session an operating point taken after a transient converged
with a drain at 1.58 V and the tap at 0.24 V across the inductor, and the next
drives returned one capacitance for VTUNE 0.6 to 1.1 V. Every drive of the fit
now starts from a reset.

6.6 Harmonic pull
-----------------

Groszkowski's formula gave a pull of 0.96% at tt, code 0, against 0.74% by
harmonic balance, and the ratio moved with the code, so one scale left codes
8 and 15 about 0.15% high. The fit drives the core once more a code with the
third harmonic put back at the drains and finds the balanced third harmonic
by linear extrapolation. Agreement at tt went from 0.156% to 0.046%. The
drive's source resistance went from 5 to 0.2 ohm, because a third harmonic
voltage built up at the drains and the linear capacitance drew about 20% of
the measured third harmonic current.

6.7 Varactor curve against the swing
------------------------------------

Fitted at code 0's amplitude alone (1.24 V), the model read 0.12 to 0.17%
high at the ends of VTUNE for codes 8 and 15, which swing 1.02 V. A second set
of varactor points at the full bank's swing, interpolated in amplitude,
brought them within 0.06%. A quartic through the five points turned back near
1.1 V, so a monotone cubic (Fritsch and Carlson) joins them.

6.8 Settling of the driven core
-------------------------------

In the driven core the capacitance at 0.6 V drifts by about -0.02% of
frequency a nanosecond while the varactor gates settle through their 21 kohm
bias resistors. The drive is read over 3 cycles after 2 ns, which leaves an
offset of about +0.01% against the transistor runs. It is not corrected.

6.9 Co-simulation step
----------------------

d_cosim steps Icarus at every accepted analog point, so a search at a 20 ps
ceiling took about 12 CPU-seconds. The search deck sets the model's bound to
8 points a tank cycle (about 48 ps at 2.6 GHz, 64 points a DIV8 period); the
window counts were the same at 20, 50, 100 and 200 ps. A transient ceiling
tighter than the model's bound tripled the points and took about 20 Newton
iterations a point, so the deck's ceiling stays at 100 ps. Started from the
model's operating point, the phase integrators rang for 58 CPU-seconds, so
the search starts from its initial conditions. With EN low the divider phase
stands still and the trapezoidal steps crawled (302k points for 1 us), and
vntol of 1 mV in the search deck brings it to about 20k points.

6.10 Pick tolerance of the logic bench
--------------------------------------

Each of the two counts compared at the end of a search is known within one
count, so their distances from the target are uncertain by up to two counts
(16 MHz), which the residual budget of the plan assumes. The logic bench
accepts either bracketing code when their distances differ by less than
16 MHz. At tt they differ by 9.9 MHz.

6.11 Planted bank fault
-----------------------

A bank MSB of 4 units written only into the schematic changed nothing that
the macro benches see, because they run the extracted core. The planted
fault changes the layout script's bank rows too and rebuilds the layout. On
a copy of the project at ss_hot the overlap then reads -22.1 MHz.

6.12 Flow
---------

The first reading of the final timing took each path group's name as one
word, and the group of the bounded crossings ("path delay") was dropped
without notice. Names may hold spaces now, and the flow bench fails on a line
that it cannot read. The OpenSTA of this OpenROAD has no corner option for
the worst slack, so the final timing is read with report_checks once for each
of the slow and fast corners.

6.13 Figures without a plotting package
---------------------------------------

Neither Python on the machine has matplotlib, and an SVG rasterised by
ImageMagick lost its lines, colours and rotated text, so the figures are
drawn with KLayout's Qt painter. Under klayout -zz the first text crashed
KLayout in Qt's font database, so the plot script runs under -z with the
offscreen platform.

6.14 Run time
-------------

The model, trim, logic and flow benches add about 20 CPU-minutes to the
whole run, with the model bench rerun at every corner under the planted bank
fault. The coverage and pushing runs were cut from 20 to 12 ns, which moved
their frequencies by at most 0.015% (the records of the last whole run read
again over 5 to 12 ns).

6.15 Notes on standard error
----------------------------

After the bias change the fit at tt failed with no bias line in its AC bench.
ngspice's note on gmin stepping, written to standard error, had landed in the
middle of the echoed line in the shared log. Every command bench now writes
standard error to a file of its own and reads figures from standard output
alone, and both are searched for errors.

6.16 Model transient from its operating point
---------------------------------------------

After the bias change the model bench's short transient of the model ran for
more than 10 minutes at ss_hot and ff_cold, with steps of a few fs (5.5
million points for 12 ns at ss_hot), where tt and ss_cold took seconds. The
model holds its phases at zero in the operating point and integrates them from
the first time point, and under the trapezoidal rule that switch rings. The
transient now starts from its initial conditions, as the search deck does
(section 6.9), and takes 4013 points at ss_hot. The model's frequency output
and the transient's whole cycles agree there to 1 kHz.

7. Drawn leaves
===============

The bias block, the LO buffer and both TSPC stages were drawn in Magic, each
by its own script in layout/, and every row of the macro now runs on their
extracted netlists with the core's. Figures before a fix come from
``signoff sim`` runs with the block extracted at the corner named, and those
after it from the run named in the README.

7.1 Mirrored buses of the core
------------------------------

With gp's bus below gn's along the whole pair row, gn carried 23.3 fF of
wiring against gp's 19.7 fF (18%), because only gn ran beside the outp bus.
The gate and tank buses now change height at the axis, gp and outp low on the
left and high on the right and gn and outn the mirror, and the pair's order is
ABBA BAAB, so each half of the row is the mirror of the other with p and n
exchanged. One gate bus and one tank bus cross on Metal3 between the middle
instances' strips, the others on Metal5 with via arrays, which keeps both
clear of the VTUNE line on Metal4 along the axis. The tank nodes then still
differed by 1.9%, mostly through the VVAR line, which ran beside the bank's
plates on one side only; a mirror of it now hangs from the VVAR stub on the
other side. The extracted core reads 0.9% on the gates and 1.3% on the tank
nodes.

7.2 Buffer in one subcircuit
----------------------------

The buffer's three subcircuits (core, feedback, buffer) became one, because
a drawn cell's flat netlist has no halves to instantiate. The buffer bench
now copies vco_buffer out of the simulated netlist, finds the one rppd on
the gate net and opens the loop at its other end. A strict search for a
resistor between mid and gate would have refused the planted fault's netlist,
so signoff would have read the row as not measured rather than missed.

7.3 Buffer output at 3.5 GHz, ss_cold
-------------------------------------

With the divider behind its isolation inverter, the drawn first cut of the
buffer drove LOP only from 0.05 to 0.78 V at 3.5 GHz, ss_cold, with a 40%
duty, and the inverter's output never went low. On the schematic the output
reached 0.89 V of 1.08 V. The second inverter could not drive the 30 fF pin
load, 10 fF of wire, 14 fF for the planned quadrature clock input and the
inverter, and enlarging it loaded mid, whose 80 um line to the far end of
the straight feedback resistor already carried 9.4 fF. The resistor is now
two 40 um segments side by side, joined at their far ends, so both ends lie
at the first inverter (mid 4.5 fF), and mid drives a small inverter and a
large one (4.5/2.8 um, then 12/8.4 um). LOP swings rail to rail with a 50%
duty at ss_cold on the extracted buffer, the loop's margin rose to 70 to
76 deg, and two buffers draw about 1.0 mW at tt, over the plan's 0.8 mW. The
output is now held high, not low, while EN is low. The planted fault moves
with it to the second inverter's output, where the loop still latches.

Smaller failures of the first cut: the 0.5 um hold pMOS's source strip failed
the Metal2 minimum area, and Metal2 on every source strip beside a drain
raised the supply current by 13%, so sources stay on Metal1. Contacts over
the middle half of the first inverter's fingers cut its gate-to-mid coupling,
which the inverter's gain multiplies at the tank, from 0.63 to 0.43 fF.

7.4 Bias block
--------------

Magic places an rppd cell by its poly box, so every resistor of the first
cut landed 0.2 um left and 0.18 um low of where the script meant, which
opened the foot net at xrl's top contact. The selector's output bar missed
the nMOS's outer strip, so LVS counted 66 nMOS against 38, and the well-tap
Metal1 of the selector wells stopped 0.4 um short of its rail. 0.48 um via
pads on 0.3 um bars left 60 Metal2 notches. All were mended in the script.
The string's dummy segments have both ends and the body on VSS, which LVS
drops, so the schematic holds no instance for them.

Magic extracts every gate finger as a device of its own, so the first drawn
block held 324 transistors against the schematic's 73, and every macro run
simulated them: the function bench at tt took 53 s against 30 s with the
bias on its schematic. The selectors, EN switches and replica are static,
and their speed does not depend on the finger count, so each is now drawn
as one finger of its full width (10 um for each selector device, 20 um for
the EN switch pMOS), and the extracted block holds 73 devices. One 4 um
replica finger needs 14 mV less gate voltage at 50 uA than two fingers of
2 um, which lowered every tap by that much and slowed the start-up at ss_hot
from 20.7 to 23.7 ns. The lift resistor xrl went from 5.35 to 6.4 um
(1.73 kohm), which holds VC at 0.659 V at tt as before.

The bias bench's gate settling, from the enable edge until the far end of
the gate network stays within 2% of its final level, reads 7.5 to 12 ns at
the four corners, on the schematic and the drawn block alike (5% apart),
against the plan's 2 ns for R_gate x C_gate alone. The figure holds the tap's
droop and its recovery through the string, not only the gate network's time
constant. It is no row, and the start-up and restart rows it feeds are met.

7.5 TSPC stages
---------------

The first drawn cut of the TSPC stages, with a wiring channel between the
device rows, put 5.6, 4.5 and 2.7 fF on q, y and x, with 1.5 fF from q to
clk, against gate loads of a few fF. The first stage then divided by 3 at
3.5 GHz at ss_hot and ss_cold, and the macro's function bench failed there
at 2.75 GHz. The stages were redrawn as compact cells, pMOS under VDD over
nMOS over VSS, with one gate line for each net a pMOS and an nMOS share, the
series pairs on shared diffusion with no contact, and contacts on dynamic
nodes over the half of each strip next to the channel. The wiring is now
1.2 to 2.1 fF on each dynamic node and 0.3 fF from q to clk. Shared
diffusion needs one width for each series pair, so xp1a went to 3.0 um and
xn2a and xn2b to 1.2 um. With the buffer of section 7.3 the drawn chain
divides up to 3.8 GHz at ss_cold, 8% above the row's 3.5 GHz, and 3.9 GHz
divides irregularly.

sg13g2_inv_2 is too weak as the isolation inverter and inv_8 is no faster
than inv_4, so the macro uses inv_4. The kit's buffer cells never switched,
because their small first stage trips above LOP's swing.

7.6 Noise bench operating point
-------------------------------

The noise bench's last operating point, the tank alone with EN low, started
from the harness's guess for EN high, and Newton drove the head and feedback
resistors past 1e10 V (the rppd model's vmax warning) before gmin stepping
found the point. Guesses for the tap, the drains and the buffer inputs, now
in the harness for every macro bench, keep every operating point of the
bench free of the warning. They also spare each macro run's first operating
point a round of gmin stepping, about 8 s of a 34 s function run at tt.

7.7 Stale model cards
---------------------

The logic bench reads the model cards committed in model/corners, while the
model and trim benches fit fresh ones. After the core's buses were mirrored
and the buffer merged, the committed tt card gave 3.0 MHz more than the fresh
fit at code 0. The trim bench now sweeps the committed card at its corner and
prints its largest difference from its own fit at codes 0, 8 and 15, held by
the own row model_cards at 1 MHz, and ``make trim`` refreshed the cards.

7.8 Restart with no noise
-------------------------

The enable toggle bench held no noise source, and the restart after EN had
been low for 6 ns grew from whatever the simulator left in the tank. With the
mirrored core the tank rang down to exactly nothing at ss_cold, the restart
began 10 ns after the edge, and the record ended before the envelope settled
within 2%, so the row read no figure. The varactor bias, pushed up by 0.1 V
through the coupling MIMs while the tap sat at VDD, was still recovering in
that window. The bench now injects the tank's seeded thermal noise, as the
startup bench does. After the bias redraw of section 7.4 the amplitude still
fell by 4% between 32 and 40 ns at ss_cold, as the varactor bias recovered,
so the record was lengthened from 40 to 50 ns. The restart takes 17.4 ns at
ss_cold and 16.3 ns at ss_hot, and 36 ns after the edge the amplitude is
still 4% above its level before the toggle at ss_cold.

7.9 Crossings on the drawn leaves
---------------------------------

``make crossings`` ran again with every leaf drawn. Each block's shortest
bench (bias, buffer, divider, function and startup) held every row at the six
crossings: the DIV8 ratio lay within 7.9993 to 8.0003 and the 3.5 GHz
divider ratio within 7.9999 to 8.0000, start-up took 13.1 to 16.9 ns, the
buffer's loop margin read 71.7 to 77.0 deg, and the top of the bias string
read 0.789 V at its worst (slow process, 1.08 V, -40 C, high rppd with low
MIM). The amplitude at fast process, 1.08 V and 125 C read 0.871 V. The
first run of the mode changes found the enable toggle at ss_cold without a
figure, mended as section 7.8 describes; the second run restarted in 7.1 to
17.4 ns at tt, ss_cold and ff_cold, and the code step held.

7.10 Bench lengths and the sparse solver
----------------------------------------

The first whole CI run with every leaf drawn took 14.2 min and 82 CPU-min.
The function bench now ends after two DIV8 periods from 3 ns (12.5 ns in
place of 15 ns), and the start-up record ends at 38 ns in place of 45 ns,
with the gate's final level taken from 31 ns. At ss_hot the amplitude then
reads 0.934 V against 0.926 V at 45 ns, because the varactor bias is still
settling slowly, which leaves the row's margin as it was. The balance window
holds 8 whole cycles in place of 12 (6.3 ns runs in place of 8 ns); the
worst of its 40 samples stays below 0.2% against the 5% limit in the CI run
recorded in the README. KLU was tried in
place of ngspice's sparse solver: it ran the balance bench in four fifths of
the time with the same figures, but it found the AC fit's matrix singular at
the buffer's footer node at ff_cold, so the sparse solver stays.

8. Assembled macro
==================

The macro is assembled by layout/vco_macro.tcl from the leaves' GDS files,
with its own head resistor, MIMs, rings, pins and pads, and it is extracted
whole in every row of the macro. The failures met on the way are below.

8.1 Wire estimates as ideal elements
------------------------------------

LVS of the assembled macro refused its schematic while it held the wire-load
estimates (cparasitic), which no layout can hold. They were taken out of
ip/vco_macro.sp and ip/vco_div8.sp. The macro's rows run the macro extracted
whole, top-level wiring included, and the model's fit fixture, which runs
the extracted leaves, takes the macro's top-level wiring as typed-in values:
each net's capacitance in the macro extracted whole less that of its leaves
(7.2 fF on each tank node, 4.2 and 4.3 fF on LOP and LON, 1.8 fF from each
isolation inverter to its stage, 2.6 fF on DIV8).

8.2 LO lines beside the buffer outputs
--------------------------------------

The first assembly ran LOP and LON up at 29 um from the axis, 1.6 um inside
the buffers' output lines at 30.63 um, so the lines reached the inverters and
the pins but not the buffers, and LVS found both outputs open. They now run
on the buffers' output lines.

8.3 N-well gaps in the divider row
----------------------------------

The isolation inverter and the TSPC stages were first placed 0.6 um apart,
which left their N-wells closer than the 0.62 um of NW.b. The row now keeps
1.0 um between cells.

8.4 Probes of a macro extracted whole
-------------------------------------

A macro extracted whole holds no subcircuit instances, and its netlist names
an inner net by its schematic path joined with underscores (xbufp_gate). For a
plain deck signoff maps the harness's probes itself, but the command benches
write their own decks from the harness, where the nodeset on xdut.xbufp.gate
stopped ngspice. benches/harness.tcl now maps such a path to the flattened
name where the macro has no such instance, and tools/symmetry.tcl reads a
missing instance the same way. The core bench finds the core's devices by
their nets (every net either the core's port net, one named after xcore, or
an unnamed one), which gives the same 97 devices as the extracted core alone.

8.5 Operating point of the mismatch samples
-------------------------------------------

On the macro extracted whole, the operating point of one balance sample at tt
failed gmin and source stepping and hung in the transient operating point,
and with 10 nS from every node to ground in place of 1 nS one sample at
ss_hot failed the same way. The buffers' open-loop inverters sit near their
trip points there, so LOP and LON settle anywhere between the rails (0.35 V
and 1.02 V in one sample). A gmin of 100 pS with the 10 nS shunt converges on
all 40 samples. With 100 nS the sample converged too, but the function
bench's amplitude at tt rose by 5%, so that shunt was not kept; 10 nS moved
the tank by 0.7 MHz and the gmin by nothing measurable.

8.6 Divider stress
------------------

With every MOS device of the assembled macro held to the stress limit, in
place of the core's alone, the core bench at tt read 1.457 V at 1.2 V and
1.582 V at 1.32 V, between the second and third nodes of the first TSPC
stage (st2 and y), whose dynamic nodes are pushed past the rails by the
clock. The stress rows cover the core, so this is no row of the
specification, and it stands in signoff/pending as an open finding of the
divider until the stage is redrawn.

9. Quadrature stage
===================

ip/vco_quad.sp divides LOP and LON by 2 in two static latches. The master's
transmission gates open while LOP is high and the slave's while LON is high,
and each latch drives a pair of inverters held by a minimum keeper. Every
output is buffered, so the sg13g2_inv_2 loads stay off the loop, and a header
and clamps park the outputs low with ENQ low. The loop's n side is released
after its p side, so the stage starts from one state; with all four nodes
released together it stayed at the symmetric point and never divided. The
stage is not drawn yet and runs from its schematic behind the drawn buffers
(benches quad and quad_fast), where a sine through 300 ohm stands in for the
tank.

9.1 Division at 3.5 GHz
-----------------------

The budget asks for a 3.5 GHz input to divide at ss_cold. Each latch must then
settle within half an LO period (143 ps) on edges that the buffers give in
about 100 ps at 1.08 V and -40 C. The table below gives the ratio of LO to I
frequency at ss_cold and 3.5 GHz in the quad_fast bench, and the nominal
phase at tt and 2.59 GHz, for each attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ratio at 3.5 GHz, ss_cold
     - Phase at 2.59 GHz, tt
   * - clocked inverters (4.5/1.8 um) with a keeper
     - 5.00
     - 90.04 deg
   * - transmission gates (2/3 um) and inverters, buffered outputs
     - 3.14
     - 90.09 deg
   * - the same with the gates at 4/6 um and the inverters at 3/1.5 um
     - 3.36
     - 90.04 deg
   * - the same with a two-inverter buffer on each clock
     - 6.00
     - 90.09 deg

With ideal clocks of 25 ps edges the transmission-gate stage divides 3.5 GHz
at ss_cold, so the buffers' edges set the limit: wider gates load LOP and LON
and slow their edges as much as they speed the latch, and buffered clocks
add their own delay in the loop. The row quad_toggle stays unmet in the
pending list with these records. A ratioed latch (nMOS write into
cross-coupled inverters) was tried on ideal clocks first and gave a 37% duty
at tt, so it went no further.

9.2 Phase over mismatch
-----------------------

The nominal phase of Q against I reads 90.09 to 90.16 deg at the four
corners, and the duty of every output 49.8 to 50.3%. Over 10 mismatch samples
a corner, with the drawn buffers' mismatch included, the phase spreads from
87.63 to 92.98 deg, and 6 of 40 samples fall outside 88 to 92 deg (the CI run
recorded in the README, with the stage enabled by EN and ENQ together). Doubling
every width of the stage would cut its own spread by about 1.4, but that
stage stopped dividing at ss_cold and 2.59 GHz, because its clock load slowed
LOP and LON. The row quad_phase stays open in the pending list.

9.3 Current with ENQ low
------------------------

The first bench averaged the stage's supply current over two LO periods after
start, which read up to 2.2 uA and changed sign between samples, because the
LO had not settled and the clock's displacement currents did not cancel. The
off current is now the operating point's, with ENQ low, 0.15 to 0.17 uA,
and the stage's power is averaged over six whole LO periods.

9.4 Mode changes
----------------

``make crossings`` runs the quad bench at the six crossings and two mode
changes of the stage. With ENQ low for 1 ns while the LO runs, the stage is in
quadrature again 3 ns after ENQ rises (90.00 deg at tt). The first run with EN
low and ENQ high found the disabled buffers holding LOP and LON both high, so
the nMOS gates of both latches were open and the loop ran as a ring at its
own rate, drawing 0.30 mW at tt with its outputs swinging 1.23 V. The stage
now takes EN too, and a NAND of EN and ENQ drives its header and clamps, so
with EN low it draws 0.2 uW and its outputs stay parked, whatever ENQ. The
nominal figures at 2.59 GHz did not move (90.09 deg, 0.240 mW at tt).

The last ``make crossings`` ran on the macro extracted whole, with the quad
bench added at each crossing. Every row held at the six crossings but
quad_phase over its mismatch samples, which read 87.65 to 92.94 deg at slow
process, -40 C, high rppd and low MIM (3 of 10 outside). The stage's nominal
phase lay within 90.08 to 90.13 deg, its duty within 49.65 to 50.40% and its
power at most 0.30 mW. The crossings record holds every figure.

10. Restart after an EN toggle
==============================

The own row enable_restart ran code 0 at VTUNE 1.1 V, the fastest start,
with one toggle 8 ns after a kicked start from the EN-high operating point.
At code 15 and VTUNE 0.1 V, where the first start is slowest, the restart
after EN low for 6 ns missed the 30 ns of the start-up row. The bench was
changed first: it now runs code 15 at VTUNE 0.1 V in two records, EN falling
after settled oscillation from the EN-high operating point, and EN falling
60 ns after a first enable from the EN-low operating point, each timed from
the second rising edge to 90% of the amplitude held before EN fell
(``measure.tcl startup -held``). On the macro extracted whole, with the
settled toggle at 40 ns, it read 33.0 ns at ss_hot and 27.6 ns at ss_cold
after settled oscillation, and 42.1 ns and 32.9 ns after the first enable.

Cause: each EN fall let the pull-downs discharge the 2 pF bypass MIMs across
the switches, and their charge came from the 22.5 pF VC taps. A scratch run
of the schematic at ss_hot with the taps saved showed them 7.7% lower when
EN rose again 6 ns later than before EN fell, recovering through the string
over hundreds of ns. The first enable had already left them 3.8% low 60 ns
on. In a scratch run of the extracted netlist without the bypass, VVAR fell
by 56 mV after the first enable, as the drains fall and the varactor
coupling MIMs pull the varactor bias down, and the current that restores it
is taken from the top of the string; this adds to the droop of an early
toggle.

Fix: any capacitance on VC1 or VC2 against a fixed node takes its charge
from the taps once per EN cycle. The bypass is now a MIM from VC1 to VC2
(two 0.5 pF MIMs in antiparallel, 1 pF across). The gate resistors' ripple
on VC1 and VC2 is in antiphase, so its middle is a virtual ground, and VC1
and VC2 rise and fall together at each EN edge and differ only by the trim
step, so it takes no charge from the taps. Scratch runs of the enable toggle
deck on edited extracted netlists at ss_hot compared three cuts: no bypass
restarted in 20.0 ns but left 87 mV pp of ripple on VC1 with a 2 mV DC drop
across the switch; no bypass with a 60 um switch pMOS left 98 mV pp, because
at ss_hot the 10 um nMOS carries the switch (0.5 kohm with the 20 um pMOS,
2.2 kohm for a 60 um pMOS alone); the MIM between VC1 and VC2 left 8.1 mV pp
(8.3 mV pp with the old bypass) and restarted in 20.1 ns and 24.9 ns at
ss_hot.

After the redraw, with the settled toggle at 20 ns (``signoff sim`` of the
enable toggle bench on the macro extracted whole) the restart reads 19.7 ns
at ss_hot and 14.8 ns at ss_cold after settled oscillation, and 24.8 ns and
19.6 ns after the first enable. The first start at ss_hot in the same run
reads 20.1 ns, where the bypass across the switch had given 22.2 ns. Scratch
runs of the same deck with other EN sequences at ss_hot read 19.9 ns after
EN low for 100 ns from settled oscillation, 23.3 ns after EN low for 20 ns
60 ns after a first enable, and 24.1 ns for a second toggle 50 ns after the
first restart with EN low for 150 ns. The row holds ss_hot and ss_cold. The
last ``make crossings``, after the redraw, ran the bench at tt, ss_cold and
ff_cold: 11.4, 14.8 and 8.1 ns after settled oscillation and 13.3, 19.6 and
9.6 ns after the first enable, and every row held at the six crossings but
quad_phase over its mismatch samples, as in section 9.4; the first start at
fast process, 1.08 V and 125 C read 17.1 ns and its amplitude 0.874 V.
