* ------------------------------------------------------------------------------
* vco_pair.sp   tailless cross-coupled nMOS pair with split gate bias
* ------------------------------------------------------------------------------
* Each gate is AC-coupled to the opposite drain and biased from its own VC
* level through an rppd resistor, which forms the low-pass filter with the
* gate capacitance. Fingers are separate instances so that each one draws its
* own mismatch.

.subckt vco_pair outp outn vc1 vc2 vss

* M1 (drain outp, gate from outn), 4 x 14 um
xm1a  outp  gp  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4   ; 8.7 mS effective gm at ss_hot, code 15, extracted (8.3 needed)
xm1b  outp  gp  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4
xm1c  outp  gp  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4
xm1d  outp  gp  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4

* M2 (drain outn, gate from outp), mirror of M1
xm2a  outn  gn  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4
xm2b  outn  gn  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4
xm2c  outn  gn  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4
xm2d  outn  gn  vss  vss  sg13_lv_nmos  w=14u l=0.13u ng=4

* gate coupling, 4 x Cgs for a coupling ratio of 0.8
xcc1  gp  outn  cap_cmim  w=14.6u l=14.6u                 ; 320 fF
xcc2  gn  outp  cap_cmim  w=14.6u l=14.6u

* gate bias, R x (Ccc + Cgs) about 1.2 ns
* The drains fall by about 0.5 V when the pair turns on, and the coupling
* capacitors carry most of that step onto the gates. The gates then recover
* through these resistors, slowed by the head resistor's common-mode gain, so
* their value sets how soon the pair reaches its full gm after enable.
xrg1  vc1  gp  vss  rppd  w=0.5u l=5.5u b=0               ; 3.0 kohm
xrg2  vc2  gn  vss  rppd  w=0.5u l=5.5u b=0

.ends vco_pair
