vco_macro power bench
* ------------------------------------------------------------------------------
* power.sp   whole macro with IREF, code 8, VTUNE 0.6 V
* ------------------------------------------------------------------------------

.param code=8 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(vdd) v(iref) i(vsup) v(temp_node)

.tran 3p 20n 0 3p

.control
set num_threads=1
run

* supply power at the pin and the bias current at its pin voltage
let p_supply = -v(vdd)*i(vsup)
meas tran p_vdd   avg p_supply from=5n to=20n
meas tran v_iref  avg v(iref)  from=5n to=20n
let total_mw = 1e3*(p_vdd + @iiref[dc]*v_iref)
echo "total_mw = $&total_mw"
meas tran seen_temp_c avg v(temp_node)
.endc

.end
