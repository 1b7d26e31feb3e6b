vco_macro coverage bench
* ------------------------------------------------------------------------------
* coverage.sp   band edges, code 15 at 0.1 V and code 0 at 1.1 V
* ------------------------------------------------------------------------------

.param code=15 vtune_v=0.1 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(outp) v(outn)

.tran 3p 12n 0 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* low edge
run
let outp = v(outp)
let outn = v(outn)
wrdata coverage_low.dat outp outn

* high edge
alterparam code=0
alterparam vtune_v=1.1
reset
run
let outp = v(outp)
let outn = v(outn)
wrdata coverage_high.dat outp outn
.endc

.end
