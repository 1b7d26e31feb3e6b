vco_macro balance bench
* ------------------------------------------------------------------------------
* balance.sp   VC trim and drain imbalance, code 8, VTUNE 0.6 V
* ------------------------------------------------------------------------------
* The trim is set as a tester would set it, in two runs at most. The first runs
* at the neutral code 4. Its signed imbalance over the corner's slope gives the
* code, which runs second only where it differs from 4. A higher trim code
* raises VC1 and lowers VC2, which strengthens M1 and shrinks the swing on its
* drain (outp), so the code rises when outp swings more. balance.dat always
* holds the run of the picked code.

.param code=8 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(outp) v(outn) v(temp_node) v(vsup_src)

.tran 3p 6.3n 0 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Imbalance slope of each corner
* ------------------------------------------------------------------------------
* Fall of the signed imbalance per trim code, in percentage points, from
* codes 0 and 7 at each corner (8 mV step). The corner is told from the
* temperature and supply of the run.

let slope_tt      = 0.221
let slope_ss_hot  = 0.117
let slope_ss_cold = 0.201
let slope_ff_cold = 0.304

* ------------------------------------------------------------------------------
* Neutral code
* ------------------------------------------------------------------------------

let trim_code = 4
run

let temp_c = v(temp_node)[0]
let supply = v(vsup_src)[0]
let slope = slope_tt
if temp_c > 75
  let slope = slope_ss_hot
end
if temp_c < -15
  if supply < 1.2
    let slope = slope_ss_cold
  else
    let slope = slope_ff_cold
  end
end

* The window is bounded by rising crossings of the differential voltage, so it
* holds exactly 8 whole cycles (about 2.2 ns to 5.8 ns at the slowest corner).
let vdiff = v(outp) - v(outn)
let t_start = -1
let t_stop = -1
meas tran t_start when vdiff=0 rise=7 > /dev/null
meas tran t_stop when vdiff=0 rise=15 > /dev/null
if t_start > 0 and t_stop > t_start
  meas tran peak_p max v(outp) from=$&t_start to=$&t_stop > /dev/null
  meas tran mean_p avg v(outp) from=$&t_start to=$&t_stop > /dev/null
  meas tran peak_n max v(outn) from=$&t_start to=$&t_stop > /dev/null
  meas tran mean_n avg v(outn) from=$&t_start to=$&t_stop > /dev/null
  let swing_p = peak_p - mean_p
  let swing_n = peak_n - mean_n
  let imbalance_code4_pct = 200*(swing_p - swing_n)/(swing_p + swing_n)
  echo "imbalance_code4_pct = $&imbalance_code4_pct"

  * computed code, rounded and clamped to the trim range
  let trim_code = 4 + floor(imbalance_code4_pct/slope + 0.5)
  if trim_code < 0
    let trim_code = 0
  end
  if trim_code > 7
    let trim_code = 7
  end

  * The record of the picked code is the one written, so the post script
  * measures the code that the deck reports.
  if trim_code = 4
    let outp = v(outp)
    let outn = v(outn)
    wrdata balance.dat outp outn
  else
    alterparam trim = $&trim_code
    reset
    run
    let outp = v(outp)
    let outn = v(outn)
    wrdata balance.dat outp outn
  end
  echo "trim_code = $&trim_code"
else
  echo "error: no 8 whole cycles at trim code 4, no record written"
end
.endc

.end
