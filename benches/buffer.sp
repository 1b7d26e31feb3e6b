vco_buffer testbench
* ------------------------------------------------------------------------------
* buffer.sp   self-bias settling, loop margin and input load
* ------------------------------------------------------------------------------

.include ../ip/vco_buffer.sp

.param vcm = {vdd - 0.3}

* ------------------------------------------------------------------------------
* Supplies and tank common level
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vrun   vrun   0  {vdd}
ven    en     0  {vdd}
vcm    cm     0  {vcm}

* ------------------------------------------------------------------------------
* Settling from 0 V and from VDD, no tank signal
* ------------------------------------------------------------------------------

rzero  cm     inzero  300
xzero  inzero  outzero  en  vdd  0  vco_buffer
xlz1   outzero  0  cparasitic  c=30f
xlz2   outzero  0  cparasitic  c=10f

rfull  cm     infull  300
xfull  infull  outfull  en  vdd  0  vco_buffer
xlf1   outfull  0  cparasitic  c=30f
xlf2   outfull  0  cparasitic  c=10f

.ic v(xzero.gate)=0 v(xfull.gate)={vdd}

* trip point reference, first inverter with input tied to output
rtrip  cm     intrip  300
xtrip  intrip  trip  trip  outtrip  en  vdd  0  vco_buffer_core

* ------------------------------------------------------------------------------
* Running from one tank drain, 0.6 V peak at 2.59 GHz
* ------------------------------------------------------------------------------

vtank  tank   0  sin({vcm} 0.6 2.59e9)
rrun   tank   inrun  300
xrun   inrun  outrun  en  vrun  0  vco_buffer
xlr1   outrun  0  cparasitic  c=30f
xlr2   outrun  0  cparasitic  c=10f

* ------------------------------------------------------------------------------
* Self-bias loop opened at the first inverter's output
* ------------------------------------------------------------------------------

rloop  cm     inloop  300
xloop  inloop  gloop  mloop  outloop  en  vdd  0  vco_buffer_core
vinj   floop  mloop  dc 0 ac 0
iinj   0      mloop  dc 0 ac 0
xfbl   floop  gloop  0  vco_buffer_feedback
xll1   outloop  0  cparasitic  c=30f
xll2   outloop  0  cparasitic  c=10f

* ------------------------------------------------------------------------------
* Input admittance
* ------------------------------------------------------------------------------

vin    inac   0  dc {vcm} ac 1
xac    inac   outac  en  vdd  0  vco_buffer
xla1   outac  0  cparasitic  c=30f
xla2   outac  0  cparasitic  c=10f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Settling and supply current
* ------------------------------------------------------------------------------

save v(xzero.gate) v(xfull.gate) v(trip) v(vdd) i(vrun)
tran 3p 40n

let last      = length(time) - 1
let vtrip     = v(trip)[last]
let tolerance = 0.02 * v(vdd)[0]
let errzero   = abs(v(xzero.gate) - vtrip)
let errfull   = abs(v(xfull.gate) - vtrip)

* An input still outside the band at the end has not settled, and the record
* length stands as its time. Otherwise the last entry into the band is taken.
let settle = -1
if errzero[last] > tolerance or errfull[last] > tolerance
  let settle = time[last]
else
  let tzero = -1
  let tfull = -1
  meas tran tzero when errzero=tolerance cross=last > /dev/null
  meas tran tfull when errfull=tolerance cross=last > /dev/null
  if tzero > 0 and tfull > 0
    let settle = max(tzero, tfull)
  end
end
if settle > 0
  let settle_ns = settle * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "error: no settling time measured"
end

* 50 whole periods after 10 ns
let tstart = 10n
let tstop  = tstart + 50 / 2.59e9
let iavg   = 0
meas tran iavg avg i(vrun) from=$&tstart to=$&tstop > /dev/null
if iavg < 0
  let idd_ma = -iavg * 1e3
  echo "idd_ma = $&idd_ma"
else
  echo "error: no supply current measured"
end

* ------------------------------------------------------------------------------
* Loop gain, Middlebrook double injection
* ------------------------------------------------------------------------------

* A plain voltage injection would lose the resistor's load on the inverter
* output, so a voltage run and a current run are combined.
delete all
save v(mloop) v(floop) i(vinj) i(vin)
alter @vinj[acmag]=1
ac dec 40 100k 100g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100k 100g

let tvoltage = -ac1.v(mloop) / ac1.v(floop)
let tcurrent = (1 + ac2.i(vinj)) / (-ac2.i(vinj))
let loop     = (tvoltage * tcurrent - 1) / (tvoltage + tcurrent + 2)
let mag      = abs(loop)
let phase    = cph(loop) * 180 / pi

let margin = -1000
if mag[0] > 1
  let funity = -1
  meas ac funity when mag=1 fall=1 > /dev/null
  if funity > 0
    meas ac margin find phase at=$&funity > /dev/null
    let margin = margin + 180
  end
else
  let peak  = 0
  let index = 0
  while index < length(mag)
    if mag[index] > mag[peak]
      let peak = index
    end
    let index = index + 1
  end
  let margin = phase[peak] + 180
  echo "note: loop gain stays below one, margin taken at its peak"
end
if margin > -1000
  let phase_margin_deg = margin
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "error: no unity-gain crossing measured"
end

* ------------------------------------------------------------------------------
* Input capacitance and parallel resistance at 2.59 GHz
* ------------------------------------------------------------------------------

let yin  = -ac1.i(vin)
let gin  = real(yin)
let bin  = imag(yin)
let gfix = -1
let bfix = -1
meas ac gfix find gin at=2.59e9 > /dev/null
meas ac bfix find bin at=2.59e9 > /dev/null
if gfix > 0 and bfix > 0
  let in_cap_ff   = bfix / (2 * pi * 2.59e9) * 1e15
  let in_res_kohm = 1e-3 / gfix
  echo "in_cap_ff = $&in_cap_ff"
  echo "in_res_kohm = $&in_res_kohm"
else
  echo "error: no input admittance measured"
end
.endc

.end
