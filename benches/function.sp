vco_macro function bench
* ------------------------------------------------------------------------------
* function.sp   tank over DIV8 frequency and device stress, code 0
* ------------------------------------------------------------------------------

.param code=0 vtune_v=1.1 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(xdut.outp) v(xdut.outn) v(div8) v(vdd) v(vtune) v(b3) v(temp_node)
.save v(xdut.xcore.xpair.gp) v(xdut.xcore.xpair.gn)
.save v(xdut.xcore.xvar.gvp) v(xdut.xcore.xvar.gvn)
.save v(xdut.xcore.xbank.xu3a.ip) v(xdut.xcore.xbank.xu3a.in)

.tran 3p 20n 0 3p

.control
set num_threads=1
run

let outp = v(xdut.outp)
let outn = v(xdut.outn)
let div8 = v(div8)
set wr_singlescale
set wr_vecnames
wrdata function.dat outp outn div8

* peak VDS and VGD of the pair, varactors and bank MSB switches
let vgd_m1 = v(xdut.outp) - v(xdut.xcore.xpair.gp)
let vgd_m2 = v(xdut.outn) - v(xdut.xcore.xpair.gn)
let vgc_v1 = abs(v(xdut.xcore.xvar.gvp) - v(vtune))
let vgc_v2 = abs(v(xdut.xcore.xvar.gvn) - v(vtune))
let vds_sw = abs(v(xdut.xcore.xbank.xu3a.ip) - v(xdut.xcore.xbank.xu3a.in))
let vgd_sw = max(v(xdut.xcore.xbank.xu3a.ip), v(xdut.xcore.xbank.xu3a.in)) - v(b3)
meas tran vds_p  max outp from=5n
meas tran vds_n  max outn from=5n
meas tran vgd_1  max vgd_m1 from=5n
meas tran vgd_2  max vgd_m2 from=5n
meas tran vgc_1  max vgc_v1 from=5n
meas tran vgc_2  max vgc_v2 from=5n
meas tran vds_s  max vds_sw from=5n
meas tran vgd_s  max vgd_sw from=5n
let stress_vds_v = max(max(vds_p, vds_n), vds_s)
let stress_vgd_v = max(max(max(vgd_1, vgd_2), max(vgc_1, vgc_2)), vgd_s)
echo "stress_vds_v = $&stress_vds_v"
echo "stress_vgd_v = $&stress_vgd_v"

* corner seen by the run
meas tran seen_temp_c avg v(temp_node)
meas tran seen_vdd_v  avg v(vdd) from=5n
echo "seen_temp_c = $&seen_temp_c"
echo "seen_vdd_v = $&seen_vdd_v"
.endc

.end
