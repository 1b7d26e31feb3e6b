vco_macro phase noise estimate
* ------------------------------------------------------------------------------
* noise.sp   Leeson estimate of phase noise at 1 MHz, code 8
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. A transient
* gives the carrier and its swing. Two .noise runs then refer all noise to a
* test current across the drains: with EN low only the tank's losses remain,
* which gives Rp = 4kT / i^2, and with EN high the pair at its resting point
* adds its own. Their ratio stands in for the noise factor F in Leeson's
* formula, L = 10 log(2FkT/Ps (f0 / (2 Q df))^2), with Ps = A^2 / (2 Rp) and
* Q = Rp / (2 pi f0 L) with L = 4 nH.

.param code=8 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

* test current across the drains, open in the transient
itest  xdut.outp xdut.outn dc 0 ac 1

.save v(xdut.outp) v(xdut.outn) v(temp_node)

.tran 3p 20n 0 3p

.control
set num_threads=1

* carrier and swing
run
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran cross_a when vdiff=0 rise=20
meas tran cross_b when vdiff=0 rise=40
meas tran swing pp vdiff from=8n
let f0 = 20/(cross_b - cross_a)
let amp = swing/2
set f0_hz = $&f0
set amp_v = $&amp
meas tran temp_c avg v(temp_node)
set temp_c = $&temp_c

* all noise on, pair at rest
delete all
noise v(xdut.outp, xdut.outn) itest lin 1 $f0_hz $f0_hz 1
set i_total = $&inoise_spectrum

* tank alone, pair gates pulled to VSS (densities are per root hertz)
alterparam en_idle=0
reset
delete all
noise v(xdut.outp, xdut.outn) itest lin 1 $f0_hz $f0_hz 1
set i_tank = $&inoise_spectrum

* Leeson
setplot const
let f0 = $f0_hz
let kt = boltz*($temp_c + 273.15)
let rp = 4*kt/$i_tank^2
let factor = ($i_total/$i_tank)^2
let q_tank = rp/(2*pi*f0*4e-9)
let p_signal = $amp_v^2/(2*rp)
let pn = 10*log10(2*factor*kt/p_signal*(f0/(2*q_tank*1e6))^2)
let tank_pa = 1e12*$i_tank
echo "pn_1mhz_dbc = $&pn"
echo "rp_ohm = $&rp"
echo "noise_factor = $&factor"
echo "q_tank = $&q_tank"
echo "tank_noise_pa = $&tank_pa"
.endc

.end
