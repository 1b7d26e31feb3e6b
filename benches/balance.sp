vco_macro balance bench
* ------------------------------------------------------------------------------
* balance.sp   VC trim search and drain imbalance, code 8, VTUNE 0.6 V
* ------------------------------------------------------------------------------
* Three runs of a binary search on the trim pins, as a tester would trim the
* part. A higher trim code raises VC1 and lowers VC2, which strengthens M1 and
* shrinks the swing on its drain (outp). The last run's record is the figure.

.param code=8 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

.save v(xdut.outp) v(xdut.outn)

.tran 3p 16n 0 3p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = 2
let trim_code = 4

* search, three runs
let run_count = 0
while run_count < 3
  run
  meas tran peak_p max v(xdut.outp) from=6n
  meas tran mean_p avg v(xdut.outp) from=6n
  meas tran peak_n max v(xdut.outn) from=6n
  meas tran mean_n avg v(xdut.outn) from=6n
  let swing_p = peak_p - mean_p
  let swing_n = peak_n - mean_n
  echo "trim code $&trim_code: swing p $&swing_p n $&swing_n"
  let run_count = run_count + 1
  if run_count < 3
    if swing_p > swing_n
      let trim_code = trim_code + step
    else
      let trim_code = trim_code - step
    end
    let step = 1
    alterparam trim = $&trim_code
    reset
  end
end

let outp = v(xdut.outp)
let outn = v(xdut.outn)
wrdata balance.dat outp outn
echo "trim_code = $&trim_code"
.endc

.end
