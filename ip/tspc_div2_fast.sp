* ------------------------------------------------------------------------------
* tspc_div2_fast.sp   first TSPC divide-by-2 stage, sized for 3.5 GHz
* ------------------------------------------------------------------------------
* The topology is that of tspc_div2. The clock comes from the isolation
* inverter on LOP. Each series pair shares its middle diffusion without a
* contact, so both devices of a pair have one width.

.subckt tspc_div2_fast clk out vdd vss

* input stage, transparent while clk is low
xp1a  st1   q     vdd   vdd  sg13_lv_pmos  w=3u    l=0.13u    ; series pair charges x within the low half
xp1b  x     clk   st1   vdd  sg13_lv_pmos  w=3u    l=0.13u
xn1   x     q     vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u    ; light load on q; x has the whole high half to fall

* precharged stage, evaluates while clk is high
xp2   y     clk   vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u    ; precharges y in the low half, small for the clock load
xn2a  y     x     st2   vss  sg13_lv_nmos  w=1.2u  l=0.13u    ; series pair discharges y early in the high half
xn2b  st2   clk   vss   vss  sg13_lv_nmos  w=1.2u  l=0.13u

* output stage
xp3   q     y     vdd   vdd  sg13_lv_pmos  w=1.2u  l=0.13u    ; raises q before y is precharged again
xn3a  q     clk   st3   vss  sg13_lv_nmos  w=1u    l=0.13u    ; series pair takes q to ground within the high half
xn3b  st3   y     vss   vss  sg13_lv_nmos  w=1u    l=0.13u

* output buffer
xpo   out   q     vdd   vdd  sg13_lv_pmos  w=1.5u  l=0.13u    ; second stage's clock, 5 um of gate at 1.75 GHz
xno   out   q     vss   vss  sg13_lv_nmos  w=0.75u l=0.13u

.ends tspc_div2_fast
