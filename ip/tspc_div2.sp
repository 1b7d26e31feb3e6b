* ------------------------------------------------------------------------------
* tspc_div2.sp   true single-phase clock divide-by-2
* ------------------------------------------------------------------------------
* The dynamic output node q is fed back as data and is buffered by a static
* inverter, because the next stage's clock load on q made it lose charge at
* the slow corner.

.subckt tspc_div2 clk out vdd vss

* input stage, transparent while clk is low
xp1a  st1   q     vdd   vdd  sg13_lv_pmos  w=1.5u l=0.13u
xp1b  x     clk   st1   vdd  sg13_lv_pmos  w=1.5u l=0.13u
xn1   x     q     vss   vss  sg13_lv_nmos  w=0.5u l=0.13u

* precharged stage, evaluates while clk is high
xp2   y     clk   vdd   vdd  sg13_lv_pmos  w=1u l=0.13u
xn2a  y     x     st2   vss  sg13_lv_nmos  w=1.5u l=0.13u
xn2b  st2   clk   vss   vss  sg13_lv_nmos  w=1.5u l=0.13u

* output stage
xp3   q     y     vdd   vdd  sg13_lv_pmos  w=1.5u l=0.13u
xn3a  q     clk   st3   vss  sg13_lv_nmos  w=1u l=0.13u
xn3b  st3   y     vss   vss  sg13_lv_nmos  w=1u l=0.13u

* output buffer
xpo   out   q     vdd   vdd  sg13_lv_pmos  w=2u l=0.13u
xno   out   q     vss   vss  sg13_lv_nmos  w=1u l=0.13u

.ends tspc_div2
