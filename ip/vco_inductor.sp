* ------------------------------------------------------------------------------
* vco_inductor.sp   lumped differential tank inductor, 4.0 nH
* ------------------------------------------------------------------------------
* The inductor is drawn outside the core and has no extracted view, so this
* lumped model is the only ideal element of the macro. Q is 10 at 2.59 GHz and
* comes from series resistance alone, so the parallel loss scales with f^2.

.subckt vco_inductor outp outn tap

* halves, 2 x 1.333 nH x (1 + 0.5) = 4.0 nH differential
l1    outp    mid_p   1.3333n
l2    mid_n   outn    1.3333n
kpair l1 l2   0.5

* series loss, 2 x 3.25 ohm = 6.5 ohm, Q = 2 pi 2.59G 4n / 6.5 = 10
r1    mid_p   tap     3.25
r2    tap     mid_n   3.25

.ends vco_inductor
