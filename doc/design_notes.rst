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

The plan holds the divider's toggle rate at 3.5 GHz at ss_hot, taken as its
slowest corner. The divider bench run at ss_cold divides the 3.5 GHz input by
12.1, while it divides by 8 at 3.2 GHz there and at 3.5 GHz at ss_hot. Cold,
slow devices at 1.08 V are the slower case for the TSPC stages. The own row
divider_toggle now holds ss_cold as well and is unmet there. The macro still
divides correctly at ss_cold, where the tank reaches at most 2.79 GHz
(function row). The first stage is not resized yet.
