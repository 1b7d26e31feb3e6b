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

inoise outp outn trrandom(2 10p 0 1.3u 0)

* The pair's gates are probed by their names in the core's extracted
* netlist, which every configuration simulates.
.save v(outp) v(outn) v(xdut.xcore.xpair_gp)

.tran 3p 38n 0 3p

.control
set num_threads=1
run
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat outp outn

* ------------------------------------------------------------------------------
* Gate settling
* ------------------------------------------------------------------------------
* The M1 gate carries the tank swing, so its level is its mean over each whole
* cycle of the differential voltage. The final level is the mean over 12
* whole cycles from 31 ns. The settling time runs from the enable edge
* (en_time) to the end of the last cycle whose mean lies outside 2% of it.

let t_enable = 2n
let vdiff = v(outp) - v(outn)
let gate = v(xdut.xcore.xpair_gp)

let t_first = -1
let t_last = -1
meas tran t_first when vdiff=0 rise=1 td=31n > /dev/null
meas tran t_last when vdiff=0 rise=13 td=31n > /dev/null
if t_first <= 0 or t_last <= t_first
  echo "error: no whole cycles at the end of the record"
else
  meas tran gate_final avg gate from=$&t_first to=$&t_last > /dev/null
  let t_settle = t_enable
  let t_start = -1
  meas tran t_start when vdiff=0 rise=1 td=$&t_enable > /dev/null
  let cycle = 1
  let t_stop = t_start
  while t_stop > 0 and t_stop < t_first
    let cycle = cycle + 1
    let t_stop = -1
    meas tran t_stop when vdiff=0 rise=$&cycle td=$&t_enable > /dev/null
    if t_stop > t_start
      meas tran gate_mean avg gate from=$&t_start to=$&t_stop > /dev/null
      if abs(gate_mean - gate_final) > 0.02*gate_final
        let t_settle = t_stop
      end
      let t_start = t_stop
    else
      let t_stop = -1
    end
  end
  if t_start < t_first
    echo "error: the cycles after enable do not reach the end of the record"
  else
    let gate_settle_ns = (t_settle - t_enable)*1e9
    echo "gate_settle_ns = $&gate_settle_ns"
    echo "gate_final_v = $&gate_final"
  end
end
.endc

.end
