* ------------------------------------------------------------------------------
* vco_core.sp   pair, varactors, bank and fixed tank capacitance
* ------------------------------------------------------------------------------
* This is the drawn block. The inductor and the head resistor sit outside it.

.subckt vco_core outp outn vc1 vc2 vvar vtune b0 b1 b2 b3 vss

xpair  outp  outn  vc1  vc2  vss                      vco_pair
xvar   outp  outn  vtune  vvar  vss                   vco_varactor
xbank  outp  outn  b0  b1  b2  b3  vvar  vss          vco_capbank

* fixed tank capacitance, the rest of 1.87 pF per side at 2.59 GHz
* Lowered for the wider pair fingers and again for the larger varactors,
* which keeps the centre of the band.
xcfp   outp  vss  cap_cmim  w=27.5u l=27.5u           ; 1.14 pF
xcfn   outn  vss  cap_cmim  w=27.5u l=27.5u

.ends vco_core
