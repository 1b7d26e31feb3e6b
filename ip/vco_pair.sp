* ------------------------------------------------------------------------------
* vco_pair.sp   tailless cross-coupled nMOS pair with split gate bias
* ------------------------------------------------------------------------------
* Each gate is AC-coupled to the opposite drain and biased from its own VC
* level through an rppd resistor, which forms the low-pass filter with the
* gate capacitance. Fingers are separate instances so that each one draws its
* own mismatch.

.subckt vco_pair outp outn vc1 vc2 vss

* M1 (drain outp, gate from outn), 4 x 11 um
xm1a  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4   ; t90 under 30 ns at ss_hot, no collapse at ff_cold
xm1b  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm1c  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm1d  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4

* M2 (drain outn, gate from outp), mirror of M1
xm2a  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2b  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2c  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2d  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4

* gate coupling, 4 x Cgs for a coupling ratio of 0.8
xcc1  gp  outn  cap_cmim  w=13u l=13u                     ; 254 fF
xcc2  gn  outp  cap_cmim  w=13u l=13u

* gate bias, R x (Ccc + Cgs) about 1.8 ns
xrg1  vc1  gp  vss  rppd  w=0.5u l=11u b=0                ; 5.8 kohm
xrg2  vc2  gn  vss  rppd  w=0.5u l=11u b=0

.ends vco_pair
