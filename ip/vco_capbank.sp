* ------------------------------------------------------------------------------
* vco_capbank.sp   4-bit binary switched MIM bank
* ------------------------------------------------------------------------------
* Bit k is 2^k repeated unit cells. In a unit, two MIMs face the tank and an
* nMOS switch joins their inner plates. The inner plates are biased through
* rppd from a per-bit level that is 0 V when the bit is on (switch fully on)
* and VVAR when it is off. VVAR, not VDD, keeps the off-state junctions
* reverse-biased while the peak VGD and VDS of the switch stay below 1.5 V at
* the fast corner's swing, and keeps the supply out of the bank's capacitance.

.subckt vco_capunit outp outn b bx vss

* unit capacitors, 52 fF per side when on (the LSB)
xcup  outp  ip  cap_cmim  w=5.9u l=5.9u
xcun  outn  in  cap_cmim  w=5.9u l=5.9u

* differential switch, Ron x Cu keeps the bank Q at 40 or more
xsw   ip  b  in  vss  sg13_lv_nmos  w=6u l=0.13u ng=3

* inner plate bias, DC only
xrbp  ip  bx  vss  rppd  w=0.5u l=40u b=0                 ; 21 kohm
xrbn  in  bx  vss  rppd  w=0.5u l=40u b=0

.ends vco_capunit

.subckt vco_capbank outp outn b0 b1 b2 b3 vvar vss

* off-state bias levels, inverters on the VVAR rail
xbp0  bx0  b0  vvar  vvar  sg13_lv_pmos  w=0.5u l=0.13u
xbn0  bx0  b0  vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
xbp1  bx1  b1  vvar  vvar  sg13_lv_pmos  w=0.5u l=0.13u
xbn1  bx1  b1  vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
xbp2  bx2  b2  vvar  vvar  sg13_lv_pmos  w=0.5u l=0.13u
xbn2  bx2  b2  vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
xbp3  bx3  b3  vvar  vvar  sg13_lv_pmos  w=0.5u l=0.13u
xbn3  bx3  b3  vss   vss   sg13_lv_nmos  w=0.5u l=0.13u

* bit 0, 1 unit
xu0   outp  outn  b0  bx0  vss  vco_capunit

* bit 1, 2 units
xu1a  outp  outn  b1  bx1  vss  vco_capunit
xu1b  outp  outn  b1  bx1  vss  vco_capunit

* bit 2, 4 units
xu2a  outp  outn  b2  bx2  vss  vco_capunit
xu2b  outp  outn  b2  bx2  vss  vco_capunit
xu2c  outp  outn  b2  bx2  vss  vco_capunit
xu2d  outp  outn  b2  bx2  vss  vco_capunit

* bit 3, 8 units
xu3a  outp  outn  b3  bx3  vss  vco_capunit
xu3b  outp  outn  b3  bx3  vss  vco_capunit
xu3c  outp  outn  b3  bx3  vss  vco_capunit
xu3d  outp  outn  b3  bx3  vss  vco_capunit
xu3e  outp  outn  b3  bx3  vss  vco_capunit
xu3f  outp  outn  b3  bx3  vss  vco_capunit
xu3g  outp  outn  b3  bx3  vss  vco_capunit
xu3h  outp  outn  b3  bx3  vss  vco_capunit

.ends vco_capbank
