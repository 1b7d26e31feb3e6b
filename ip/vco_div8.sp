* ------------------------------------------------------------------------------
* vco_div8.sp   divide-by-8 from three TSPC stages
* ------------------------------------------------------------------------------

.subckt vco_div8 clk out vdd vss

* Only the first stage sees the full clock rate, so only it is sized up.
xdiv1  clk   div2  vdd  vss  tspc_div2_fast
xdiv2  div2  div4  vdd  vss  tspc_div2
xdiv3  div4  out   vdd  vss  tspc_div2

.ends vco_div8
