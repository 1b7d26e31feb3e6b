attempt 7x: 7x pair, less fixed MIM
* ------------------------------------------------------------------------------
* attempt_7x.sp   class-C attempt, 7x pair, less fixed MIM
* ------------------------------------------------------------------------------

.param ks=0.88 kc=0.70

.subckt attempt_pair outp outn vc1 vc2 vss
xm1a  outp  gp  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28  ; about 2.5 mA at rest at ks, seven times the first cut's width
xm1b  outp  gp  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xm1c  outp  gp  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xm1d  outp  gp  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xm2a  outn  gn  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xm2b  outn  gn  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xm2c  outn  gn  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xm2d  outn  gn  vss  vss  sg13_lv_nmos  w=77u l=0.13u ng=28
xcc1  gp  outn  cap_cmim  w=28u l=28u
xcc2  gn  outp  cap_cmim  w=28u l=28u
xrg1  vc1  gp  vss  rppd  w=0.5u l=2.4u b=0      ; 1.3 kohm
xrg2  vc2  gn  vss  rppd  w=0.5u l=2.4u b=0
.ends attempt_pair

.subckt attempt_core outp outn vc1 vc2 vvar vtune b0 b1 b2 b3 vss
xpair  outp  outn  vc1  vc2  vss                 attempt_pair
xvar   outp  outn  vtune  vvar  vss              vco_varactor
xbank  outp  outn  b0  b1  b2  b3  vvar  vss     vco_capbank
xcfp   outp  vss  cap_cmim  w=22.3u l=22.3u          ; 0.75 pF, 465 fF under the first cut for the wider pair
xcfn   outn  vss  cap_cmim  w=22.3u l=22.3u
.ends attempt_core

.subckt attempt_head vdd tap vss
xrhd   vdd  tap  vss  rppd  w=10u l=3.85u b=0    ; 100 ohm
.ends attempt_head

.include attempt_body.sp
