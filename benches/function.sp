vco_macro function bench
* ------------------------------------------------------------------------------
* function.sp   tank over DIV8 frequency, code 0
* ------------------------------------------------------------------------------

.param code=0 vtune_v=1.1 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(outp) v(outn) v(div8) v(vdd) v(temp_node)

.tran 3p 12.5n 0 3p

.control
set num_threads=1
run

let outp = v(outp)
let outn = v(outn)
let div8 = v(div8)
set wr_singlescale
set wr_vecnames
wrdata function.dat outp outn div8

* corner seen by the run
meas tran seen_temp_c avg v(temp_node)
meas tran seen_vdd_v  avg v(vdd) from=3n
echo "seen_temp_c = $&seen_temp_c"
echo "seen_vdd_v = $&seen_vdd_v"
.endc

.end
