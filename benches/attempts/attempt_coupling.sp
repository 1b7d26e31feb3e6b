attempt coupling: coupling ratio 0.875, lower tap
* ------------------------------------------------------------------------------
* attempt_coupling.sp   class-C attempt, coupling ratio 0.875, lower tap
* ------------------------------------------------------------------------------

.param ks=1.4 kc=0.85

.subckt attempt_pair outp outn vc1 vc2 vss
xm1a  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4  ; first cut's pair, coupling cap about seven times the gate capacitance
xm1b  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm1c  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm1d  outp  gp  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2a  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2b  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2c  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xm2d  outn  gn  vss  vss  sg13_lv_nmos  w=11u l=0.13u ng=4
xcc1  gp  outn  cap_cmim  w=21.5u l=21.5u
xcc2  gn  outp  cap_cmim  w=21.5u l=21.5u
xrg1  vc1  gp  vss  rppd  w=0.5u l=5.5u b=0      ; 2.9 kohm, holds R x C of the larger gate node near 2.3 ns
xrg2  vc2  gn  vss  rppd  w=0.5u l=5.5u b=0
.ends attempt_pair

.subckt attempt_core outp outn vc1 vc2 vvar vtune b0 b1 b2 b3 vss
xpair  outp  outn  vc1  vc2  vss                 attempt_pair
xvar   outp  outn  vtune  vvar  vss              vco_varactor
xbank  outp  outn  b0  b1  b2  b3  vvar  vss     vco_capbank
xcfp   outp  vss  cap_cmim  w=28.2u l=28.2u          ; 1.19 pF, 16 fF under the first cut for the larger couplers
xcfn   outn  vss  cap_cmim  w=28.2u l=28.2u
.ends attempt_core

.subckt attempt_head vdd tap vss
xrhd   vdd  tap  vss  rppd  w=10u l=8.46u b=0    ; 220 ohm, lowers the tap so VGD = VDS + c A - VC stays under 1.5 V
.ends attempt_head

.include attempt_body.sp
