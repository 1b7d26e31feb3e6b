vco_macro enable toggle bench
* ------------------------------------------------------------------------------
* enable_toggle.sp   EN low and high again while oscillating, code 0
* ------------------------------------------------------------------------------
* A second driver of 10 ohm overrides the harness's 1 kohm EN driver, so EN
* falls at 8 ns and rises again at 14 ns. The restart is timed from the
* second edge.

.param code=0 vtune_v=1.1 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

vtoggle en_toggle 0  pwl(0 {vsup_v} 8n {vsup_v} 8.1n 0 14n 0 14.1n {vsup_v})
rtoggle en_toggle en 10

* The tank rings down to nothing while EN is low, so the restart grows from
* the tank's own thermal noise, seeded and sized as in the startup bench.
* Without it the restart grew from the simulator's rounding residue.
inoise outp outn trrandom(2 10p 0 1.3u 0)

.save v(outp) v(outn) v(div8)

.tran 3p 50n 0 3p

.control
set num_threads=1
run
let outp = v(outp)
let outn = v(outn)
let div8 = v(div8)
set wr_singlescale
set wr_vecnames
wrdata toggle.dat outp outn div8
.endc

.end
