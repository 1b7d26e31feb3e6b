vco_macro pushing bench
* ------------------------------------------------------------------------------
* pushing.sp   frequency against supply, code 8, VTUNE 0.6 V
* ------------------------------------------------------------------------------
* The deck steps its own supply, so the corner's vdd is not used here. All
* three runs take the same fixed step, which keeps the step error out of the
* slope.

.param code=8 vtune_v=0.6 trim=4 vsup_v=1.08 en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(outp) v(outn)

.tran 3p 12n 0 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

run
let outp = v(outp)
let outn = v(outn)
wrdata pushing_108.dat outp outn

alterparam vsup_v=1.2
reset
run
let outp = v(outp)
let outn = v(outn)
wrdata pushing_120.dat outp outn

alterparam vsup_v=1.32
reset
run
let outp = v(outp)
let outn = v(outn)
wrdata pushing_132.dat outp outn
.endc

.end
