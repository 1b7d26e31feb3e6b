vco_macro power bench
* ------------------------------------------------------------------------------
* power.sp   whole macro with IREF, code 8, VTUNE 0.6 V
* ------------------------------------------------------------------------------

.param code=8 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n

.include ../ip/vco_core.sp
.include ../ip/vco_div8.sp
.include ../ip/vco_macro.sp
.include harness.sp

* A 0.9 pC kick across the tank at t = 0 starts it near its steady swing of
* about 1 V differential. Drains forced by .ic made the operating point fail on
* some mismatch samples, so the run starts from the plain operating point.
ikick  xdut.outn xdut.outp pulse(0 15m 0 20p 20p 40p 1)

.save v(xdut.outp) v(xdut.outn) v(vdd) v(iref) i(vsup) v(temp_node)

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
