vco_macro phase noise estimate
* ------------------------------------------------------------------------------
* noise.sp   Leeson estimate of phase noise at 1 MHz, code 8
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. A transient
* gives the carrier, its swing and the pair's terminal voltages over one
* steady cycle. Copies of the pair devices are biased at each of nphase
* points of that cycle, and their drain noise at f0 is averaged over the
* points, which is the time average of the cyclostationary noise (no weighting
* by the impulse sensitivity). With EN low only the tank's losses remain, and
* .noise across the drains gives Rp = 4kT / i^2. Then F = 1 + i_pair^2 / i^2
* and L = 10 log(2FkT/Ps (f0 / (2 Q df))^2), with Ps = A^2 / (2 Rp) and
* Q = Rp / (2 pi f0 L) with L = 4 nH.

.param code=8 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include harness.sp

* test current across the drains, open in the transient
itest  outp outn dc 0 ac 1

* ------------------------------------------------------------------------------
* Pair device copies
* ------------------------------------------------------------------------------
* Each side copies the instances of vco_pair (ip/vco_pair.sp): four
* sg13_lv_nmos of w=14u l=0.13u ng=4, which must follow that file. Ideal
* sources hold gate and drain at one point of the cycle, and the drain
* current is read through a 1 ohm transresistance, so the .noise output in
* V/sqrt(Hz) is the drain noise current in A/sqrt(Hz).

* M1 side
vgate1  g1     0      dc 0.6 ac 1
vdrain1 d1src  0      dc 0.6
vsense1 d1src  d1     dc 0
hsense1 n1     0      vsense1 1
xc1a    d1     g1     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4
xc1b    d1     g1     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4
xc1c    d1     g1     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4
xc1d    d1     g1     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4

* M2 side
vgate2  g2     0      dc 0.6
vdrain2 d2src  0      dc 0.6
vsense2 d2src  d2     dc 0
hsense2 n2     0      vsense2 1
xc2a    d2     g2     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4
xc2b    d2     g2     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4
xc2c    d2     g2     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4
xc2d    d2     g2     0  0  sg13_lv_nmos  w=14u l=0.13u ng=4

* The pair's gates are probed by their names in the core's extracted
* netlist, which every configuration simulates.
.save v(outp) v(outn) v(xdut.xcore.xpair_gp) v(xdut.xcore.xpair_gn) v(temp_node)

.tran 3p 20n 0 3p

.control
set num_threads=1
let nphase = 16

* ------------------------------------------------------------------------------
* Carrier, swing and one steady cycle
* ------------------------------------------------------------------------------

run
set tran_plot = $curplot
let vdiff = v(outp) - v(outn)
let cross_a = -1
let cross_b = -1
let cycle_end = -1
meas tran cross_a when vdiff=0 rise=20 > /dev/null
meas tran cross_b when vdiff=0 rise=40 > /dev/null
meas tran cycle_end when vdiff=0 rise=41 > /dev/null
meas tran swing pp vdiff from=8n > /dev/null
meas tran seen_temp_c avg v(temp_node) > /dev/null
if cross_a < 0 or cross_b <= cross_a or cycle_end <= cross_b
  echo "error: carrier crossings missing, no estimate"
  quit 1
end
let f0 = 20/(cross_b - cross_a)
let amp = swing/2
set f0_hz = $&f0
set amp_v = $&amp
set temp_c = $&seen_temp_c

* terminal voltages at the middle of each of nphase equal slices of the cycle
let period = cycle_end - cross_b
let vg1 = vector(nphase)
let vd1 = vector(nphase)
let vg2 = vector(nphase)
let vd2 = vector(nphase)
let k = 0
while k < nphase
  let tk = cross_b + (k + 0.5) * period / nphase
  meas tran value find v(xdut.xcore.xpair_gp) at=$&tk > /dev/null
  let vg1[k] = value
  meas tran value find v(outp) at=$&tk > /dev/null
  let vd1[k] = value
  meas tran value find v(xdut.xcore.xpair_gn) at=$&tk > /dev/null
  let vg2[k] = value
  meas tran value find v(outn) at=$&tk > /dev/null
  let vd2[k] = value
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Pair drain noise over the cycle
* ------------------------------------------------------------------------------

* The sides are uncorrelated, so v(n1, n2) carries the sum of their powers.
* Half of each side's current flows in the across-drain mode, which puts a
* quarter of that sum across the tank.
delete all
let power_sum = 0
let k = 0
while k < nphase
  let value = vg1[k]
  alter @vgate1[dc] = $&value
  let value = vd1[k]
  alter @vdrain1[dc] = $&value
  let value = vg2[k]
  alter @vgate2[dc] = $&value
  let value = vd2[k]
  alter @vdrain2[dc] = $&value
  noise v(n1, n2) vgate1 lin 1 $f0_hz $f0_hz 1
  set density = $&onoise_spectrum
  destroy $curplot
  setplot $tran_plot
  let side1 = vg1[k]
  let side2 = vd1[k]
  let density_pa = 1e12*$density
  echo "note: phase $&k of $&nphase, M1 gate $&side1 V, M1 drain $&side2 V, both sides $&density_pa pA/sqrt(Hz)"
  let power_sum = power_sum + $density^2
  let k = k + 1
end
let pair_power = power_sum / nphase / 4
set pair_power = $&pair_power

* ------------------------------------------------------------------------------
* Tank alone, pair gates pulled to VSS
* ------------------------------------------------------------------------------

* densities are per root hertz
alterparam en_idle=0
reset
delete all
noise v(outp, outn) itest lin 1 $f0_hz $f0_hz 1
set i_tank = $&inoise_spectrum

* ------------------------------------------------------------------------------
* Leeson estimate
* ------------------------------------------------------------------------------

setplot const
let f0 = $f0_hz
let kt = boltz*($temp_c + 273.15)
let rp = 4*kt/$i_tank^2
let factor = 1 + $pair_power/$i_tank^2
let q_tank = rp/(2*pi*f0*4e-9)
let p_signal = $amp_v^2/(2*rp)
let pn = 10*log10(2*factor*kt/p_signal*(f0/(2*q_tank*1e6))^2)
let f0_ghz = f0*1e-9
let amp_diff_v = $amp_v
let tank_pa = 1e12*$i_tank
let pair_pa = 1e12*sqrt($pair_power)
let phases = $&nphase
let seen_temp_c = $temp_c
echo "note: Leeson estimate from .noise, pair noise averaged over one cycle"
echo "pn_1mhz_dbc = $&pn"
echo "f0_ghz = $&f0_ghz"
echo "amp_diff_v = $&amp_diff_v"
echo "noise_factor = $&factor"
echo "noise_phases = $&phases"
echo "rp_ohm = $&rp"
echo "q_tank = $&q_tank"
echo "tank_noise_pa = $&tank_pa"
echo "pair_noise_pa = $&pair_pa"
echo "seen_temp_c = $&seen_temp_c"
.endc

.end
