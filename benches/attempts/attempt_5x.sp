attempt 5x: 5x pair, head resistor re-sized
* ------------------------------------------------------------------------------
* attempt_5x.sp   class-C attempt, 5x pair, head resistor re-sized
* ------------------------------------------------------------------------------

.param ks=0.93 kc=0.70

.subckt attempt_pair outp outn vc1 vc2 vss
xm1a  outp  gp  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20  ; about 2.5 mA at rest at ks, five times the first cut's width
xm1b  outp  gp  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xm1c  outp  gp  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xm1d  outp  gp  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xm2a  outn  gn  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xm2b  outn  gn  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xm2c  outn  gn  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xm2d  outn  gn  vss  vss  sg13_lv_nmos  w=55u l=0.13u ng=20
xcc1  gp  outn  cap_cmim  w=24u l=24u
xcc2  gn  outp  cap_cmim  w=24u l=24u
xrg1  vc1  gp  vss  rppd  w=0.5u l=3.2u b=0      ; 1.7 kohm
xrg2  vc2  gn  vss  rppd  w=0.5u l=3.2u b=0
.ends attempt_pair

.subckt attempt_core outp outn vc1 vc2 vvar vtune b0 b1 b2 b3 vss
xpair  outp  outn  vc1  vc2  vss                 attempt_pair
xvar   outp  outn  vtune  vvar  vss              vco_varactor
xbank  outp  outn  b0  b1  b2  b3  vvar  vss     vco_capbank
xcfp   outp  vss  cap_cmim  w=24.5u l=24.5u          ; 0.90 pF, 310 fF under the first cut for the wider pair
xcfn   outn  vss  cap_cmim  w=24.5u l=24.5u
.ends attempt_core

.subckt attempt_head vdd tap vss
xrhd   vdd  tap  vss  rppd  w=10u l=3.85u b=0    ; 100 ohm, keeps the tap near 0.7 V at the larger current
.ends attempt_head

.include attempt_body.sp
