* buffer.sp   self-bias settling, loop margin and input load of vco_buffer

.include ../ip/vco_buffer.sp

.param vcm  = {vdd - 0.3}
.param fin  = 2.59e9
.param tend = 40n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vddr  vddr  0  {vdd}
ven   en    0  {vdd}
vcm   cm    0  {vcm}

* ------------------------------------------------------------------------------
* Settling from 0 V and from VDD, no tank signal
* ------------------------------------------------------------------------------

rlow   cm    inlow   300
xlow   inlow   outlow   en  vdd  0  vco_buffer
xll1   outlow  0  cparasitic  c=30f
xll2   outlow  0  cparasitic  c=10f

rhigh  cm    inhigh  300
xhigh  inhigh  outhigh  en  vdd  0  vco_buffer
xlh1   outhigh 0  cparasitic  c=30f
xlh2   outhigh 0  cparasitic  c=10f

.ic v(xlow.gate)=0 v(xhigh.gate)={vdd}

* trip point of the first inverter, input tied to output
rtrip  cm    intrip  300
xtrip  intrip  trip  trip  outtrip  en  vdd  0  vco_buffer_core

* ------------------------------------------------------------------------------
* Running at 2.59 GHz, 0.6 V peak from one tank drain
* ------------------------------------------------------------------------------

vtank  tank  0    sin({vcm} 0.6 {fin})
rrun   tank  inrun  300
xrun   inrun  outrun  en  vddr  0  vco_buffer
xlr1   outrun  0  cparasitic  c=30f
xlr2   outrun  0  cparasitic  c=10f

* ------------------------------------------------------------------------------
* Loop gain, Middlebrook double injection at the first inverter's output
* ------------------------------------------------------------------------------

rloop  cm    inloop  300
xloop  inloop  gloop  mloop  outloop  en  vdd  0  vco_buffer_core
vinj   floop  mloop  dc 0 ac 0
iinj   0      mloop  dc 0 ac 0
xfbl   floop  gloop  0  vco_buffer_feedback
xll3   outloop 0  cparasitic  c=30f
xll4   outloop 0  cparasitic  c=10f

* ------------------------------------------------------------------------------
* Input admittance
* ------------------------------------------------------------------------------

vin    inac  0  dc {vcm} ac 1
xac    inac   outac  en  vdd  0  vco_buffer
xla1   outac  0  cparasitic  c=30f
xla2   outac  0  cparasitic  c=10f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Settling and supply current
* ------------------------------------------------------------------------------

save v(xlow.gate) v(xhigh.gate) v(trip) v(vdd) i(vddr)
tran 3p 40n

let last    = length(time) - 1
let vtrip   = v(trip)[last]
let tol     = 0.02 * v(vdd)[0]
let errlow  = abs(v(xlow.gate) - vtrip)
let errhigh = abs(v(xhigh.gate) - vtrip)

* An input still outside the band at the end has not settled, and the record
* length stands as its time. Otherwise the last entry into the band is taken.
let settle = -1
if errlow[last] > tol or errhigh[last] > tol
  let settle = time[last]
else
  let tlow  = -1
  let thigh = -1
  meas tran tlow when errlow=tol cross=last > /dev/null
  meas tran thigh when errhigh=tol cross=last > /dev/null
  if tlow > 0 and thigh > 0
    let settle = max(tlow, thigh)
  end
end
if settle > 0
  let settle_ns = settle * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "error: no settling time measured"
end

* 50 whole periods after the start-up transient
let tstart = 10n
let tstop  = tstart + 50 / 2.59e9
let iavg   = 0
meas tran iavg avg i(vddr) from=$&tstart to=$&tstop > /dev/null
if iavg < 0
  let idd_ma = -iavg * 1e3
  echo "idd_ma = $&idd_ma"
else
  echo "error: no supply current measured"
end

* ------------------------------------------------------------------------------
* Loop gain and input admittance
* ------------------------------------------------------------------------------

delete all
save v(mloop) v(floop) i(vinj) i(vin)
alter @vinj[acmag]=1
ac dec 40 100k 100g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100k 100g

* voltage and current ratios, combined after Middlebrook
let tv    = -ac1.v(mloop) / ac1.v(floop)
let ti    = (1 + ac2.i(vinj)) / (-ac2.i(vinj))
let loop  = (tv * ti - 1) / (tv + ti + 2)
let mag   = abs(loop)
let phase = cph(loop) * 180 / pi

let margin = -1000
if mag[0] > 1
  let funity = -1
  meas ac funity when mag=1 fall=1 > /dev/null
  if funity > 0
    meas ac margin find phase at=$&funity > /dev/null
    let margin = margin + 180
  end
else
  * The loop gain stays below one, so the margin is read at its peak.
  let peak = 0
  let index = 0
  while index < length(mag)
    if mag[index] > mag[peak]
      let peak = index
    end
    let index = index + 1
  end
  let margin = phase[peak] + 180
  echo "note: loop gain below one, phase margin taken at its peak"
end
if margin > -1000
  let phase_margin_deg = margin
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "error: no unity-gain crossing measured"
end

* admittance into the input at the tank frequency
let yin  = -ac1.i(vin)
let cin  = imag(yin) / (2 * pi * frequency)
let rin  = 1 / real(yin)
let in_cap_ff   = -1
let in_res_kohm = -1
meas ac in_cap_ff find cin at=2.59e9 > /dev/null
meas ac in_res_kohm find rin at=2.59e9 > /dev/null
if in_cap_ff > 0 and in_res_kohm > 0
  let in_cap_ff   = in_cap_ff * 1e15
  let in_res_kohm = in_res_kohm * 1e-3
  echo "in_cap_ff = $&in_cap_ff"
  echo "in_res_kohm = $&in_res_kohm"
else
  echo "error: no input admittance measured"
end
.endc

.end
