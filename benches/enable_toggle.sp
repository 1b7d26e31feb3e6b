vco_macro enable toggle bench
* ------------------------------------------------------------------------------
* enable_toggle.sp   EN low for 6 ns while oscillating, code 15, VTUNE 0.1 V
* ------------------------------------------------------------------------------
* Code 15 at VTUNE 0.1 V has the lowest tank resistance and the slowest start.
* Two runs, each timed from its last rising edge of EN:
*   settled  EN high from the operating point with a kick, so the bias taps
*            start settled; EN falls at 20 ns, when the amplitude has been
*            within 0.2% of its level for 6 ns, and rises at 26 ns.
*   early    EN rises at 2 ns from the EN-low operating point, falls 60 ns
*            later and rises at 68 ns, so the toggle follows the taps' own
*            recovery from the first enable.
* A second driver of 10 ohm overrides the harness's 1 kohm EN driver.

.param code=15 vtune_v=0.1 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m
.param t_fall=20n t_rise=26n

.include harness.sp

vtoggle en_toggle 0  pwl(0 {en_idle*vsup_v} {en_time} {en_idle*vsup_v} {en_time+100p} {vsup_v}
+                        {t_fall} {vsup_v} {t_fall+100p} 0 {t_rise} 0 {t_rise+100p} {vsup_v})
rtoggle en_toggle en 10

* The tank rings down to nothing while EN is low, so the restart grows from
* the tank's own thermal noise, seeded and sized as in the startup bench.
* Without it the restart grew from the simulator's rounding residue.
inoise outp outn trrandom(2 10p 0 1.3u 0)

.save v(outp) v(outn)

* Each record runs 36 ns past the second rising edge, so that a restart
* slower than the 30 ns of the start-up row is still timed up to about 35 ns.
.tran 3p 62n 0 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let outp = v(outp)
let outn = v(outn)
wrdata toggle_settled.dat outp outn

alterparam en_idle=0
alterparam en_time=2n
alterparam kick_a=0
alterparam t_fall=62n
alterparam t_rise=68n
reset
tran 3p 104n 0 3p
let outp = v(outp)
let outn = v(outn)
wrdata toggle_early.dat outp outn
.endc

.end
