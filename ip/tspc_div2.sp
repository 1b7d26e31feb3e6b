* ------------------------------------------------------------------------------
* tspc_div2.sp   true single-phase clock divide-by-2
* ------------------------------------------------------------------------------

.subckt tspc_div2 clk out vdd vss

* input stage, transparent while clk is low
xp1a  st1   out   vdd   vdd  sg13_lv_pmos  w=2u l=0.13u
xp1b  x     clk   st1   vdd  sg13_lv_pmos  w=2u l=0.13u
xn1   x     out   vss   vss  sg13_lv_nmos  w=0.5u l=0.13u

* precharged stage
xp2   y     clk   vdd   vdd  sg13_lv_pmos  w=1u l=0.13u
xn2a  y     x     st2   vss  sg13_lv_nmos  w=1u l=0.13u
xn2b  st2   clk   vss   vss  sg13_lv_nmos  w=1u l=0.13u

* output stage
xp3   out   y     vdd   vdd  sg13_lv_pmos  w=2u l=0.13u
xn3a  out   clk   st3   vss  sg13_lv_nmos  w=1u l=0.13u
xn3b  st3   y     vss   vss  sg13_lv_nmos  w=1u l=0.13u

.ends tspc_div2
