vco_macro startup bench
* ------------------------------------------------------------------------------
* startup.sp   enable to 90% amplitude from tank noise, code 15
* ------------------------------------------------------------------------------
* IREF runs from the start, so the string and its taps are settled when EN
* rises at 2 ns. The only kick is the tank's own thermal noise, a seeded
* gaussian current across the drains. The noise bench gives the tank's
* differential noise current at resonance, about 5.8 pA/rtHz at 2.3 GHz
* (4kT/Rp with Rp near 500 ohm). Held for 10 ps, a sample of sigma 1.3 uA
* gives the same one-sided density, 2 sigma^2 x 10 ps.

.param code=15 vtune_v=0.1 trim=4 vsup_v={vdd} en_idle=0 en_time=2n kick_a=0

.include harness.sp

inoise xdut.outp xdut.outn trrandom(2 10p 0 1.3u 0)

.save v(xdut.outp) v(xdut.outn)

.tran 3p 45n 0 3p

.control
set num_threads=1
run
let outp = v(xdut.outp)
let outn = v(xdut.outn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat outp outn
.endc

.end
