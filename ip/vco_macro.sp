* ------------------------------------------------------------------------------
* vco_macro.sp   trimmed 2.59 GHz LC VCO hard macro
* ------------------------------------------------------------------------------

.subckt vco_macro vdd vss iref en vtune b0 b1 b2 b3 t0 t1 t2 lop lon div8 outp outn tap

* bias string
xbias  iref  en  t0  t1  t2  vc1  vc2  vvar  vdd  vss            vco_bias

* drawn core; the inductor lies outside, on the pads outp, outn and tap
xcore  outp  outn  vc1  vc2  vvar  vtune  b0  b1  b2  b3  vss       vco_core

* head resistor, sets the tap so the drain peak stays under 1.5 V
* 150 ohm left 0.79 V of amplitude at fast process on 1.08 V and 125 C.
xrhd   vdd   tap   vss  rppd  w=10u l=5.37u b=0                  ; 140 ohm

* tap decoupling, R_head x C below 1 ns
xcta   tap   vss   cap_cmim  w=40u l=40u                          ; 2.4 pF
xctb   tap   vss   cap_cmim  w=40u l=40u

* LO buffers, one on each drain to keep the tank load symmetric
xbufp  outp  lop   en  vdd  vss                                  vco_buffer
xbufn  outn  lon   en  vdd  vss                                  vco_buffer

* divide-by-8 behind an isolation inverter on LOP
* The TSPC's clock load changes from cycle to cycle with its state. Behind an
* inverter it stays off LOP, and an equal inverter and dummy stage on LON keep
* the two LO nets loaded alike.
xisop  divclk  lop  vdd  vss                                     sg13g2_inv_4
xdiv   divclk  div8  vdd  vss                                    vco_div8
xison  dumclk  lon  vdd  vss                                     sg13g2_inv_4
xdum   dumclk  dumout  vdd  vss                                  tspc_div2_fast

* supply decoupling
xcda   vdd   vss   cap_cmim  w=60u l=60u                          ; 5.4 pF
xcdb   vdd   vss   cap_cmim  w=60u l=60u

.ends vco_macro
