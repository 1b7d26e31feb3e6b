* ------------------------------------------------------------------------------
* tspc_div2.sp   true single-phase clock divide-by-2
* ------------------------------------------------------------------------------
* The dynamic node q is fed back as data and reaches the output through a
* static inverter. Loaded directly with the next stage's clock input, q did not
* swing rail to rail at 3.5 GHz at ss_hot.

.subckt tspc_div2 clk out vdd vss

* input stage, transparent while clk is low
xp1a  st1   q     vdd   vdd  sg13_lv_pmos  w=1.5u l=0.13u    ; series pair charges x in half a period
xp1b  x     clk   st1   vdd  sg13_lv_pmos  w=1.5u l=0.13u
xn1   x     q     vss   vss  sg13_lv_nmos  w=0.5u l=0.13u    ; light load on q

* precharged stage, evaluates while clk is high
xp2   y     clk   vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u    ; small, adds to the clock load
xn2a  y     x     st2   vss  sg13_lv_nmos  w=1.5u l=0.13u    ; series pair discharges y in half a period
xn2b  st2   clk   vss   vss  sg13_lv_nmos  w=1.5u l=0.13u

* output stage
xp3   q     y     vdd   vdd  sg13_lv_pmos  w=1.5u l=0.13u    ; drives only xp1a, xn1 and the buffer
xn3a  q     clk   st3   vss  sg13_lv_nmos  w=1u   l=0.13u
xn3b  st3   y     vss   vss  sg13_lv_nmos  w=1u   l=0.13u

* output buffer
xpo   out   q     vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u    ; next stage's clock, 5 um of gate
xno   out   q     vss   vss  sg13_lv_nmos  w=1u   l=0.13u

.ends tspc_div2
