vco_bias testbench
* ------------------------------------------------------------------------------
* bias.sp   vco_bias levels, trim step and enable transient
* ------------------------------------------------------------------------------

.include ../ip/vco_bias.sp

.param code0=0 code1=0 code2=1
.param en_idle=0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

vsup   vdd     0  {vdd}

* bench current, 100 Mohm output resistance
iin    0       iref  {iref}
rin    iref    0     100meg

* trim pins, static
vt0    t0_src  0  {code0*vdd}
vt1    t1_src  0  {code1*vdd}
vt2    t2_src  0  {code2*vdd}
rt0    t0_src  t0  1k
rt1    t1_src  t1  1k
rt2    t2_src  t2  1k

* enable, rises at 10 ns
ven    en_src  0  pulse({en_idle*vdd} {vdd} 10n 1n 1n 1 2)
ren    en_src  en  1k

* ------------------------------------------------------------------------------
* Block and gate loads
* ------------------------------------------------------------------------------

xdut   iref en t0 t1 t2 vc1 vc2 vvar vdd 0  vco_bias

* pair gate resistor into its gate network, Ccc + Cgs about 400 fF
xrl1   vc1  g1  0  rppd  w=0.5u l=5.5u b=0
xcl1   g1   0      cap_cmim  w=16.3u l=16.3u
xrl2   vc2  g2  0  rppd  w=0.5u l=5.5u b=0
xcl2   g2   0      cap_cmim  w=16.3u l=16.3u

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(iref) v(vvar) v(vc1) v(vc2) v(en) v(g1) v(xdut.vc1_tap) v(xdut.vc2_tap)

* static levels, enable held high
alterparam en_idle = 1
reset
op
let vtap_max_v = v(iref)
let vvar_v     = v(vvar)
let vc_nom_v   = (v(vc1) + v(vc2))/2
let vc_offset_code4_mv = (v(vc1) - v(vc2))*1000
echo "vtap_max_v = $&vtap_max_v"
echo "vvar_v = $&vvar_v"
echo "vc_nom_v = $&vc_nom_v"
echo "vc_offset_code4_mv = $&vc_offset_code4_mv"

* trim span, codes 0 and 7, as the step of VC1 and of VC2 per code
alterparam code2 = 0
reset
op
let vc1_low = v(vc1)
let vc2_high = v(vc2)
set vc1_low = "$&vc1_low"
set vc2_high = "$&vc2_high"
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 1
reset
op
let trim_step_mv = (v(vc1) - $vc1_low)/7*1000
let trim_step_vc2_mv = ($vc2_high - v(vc2))/7*1000
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_vc2_mv = $&trim_step_vc2_mv"

* enable edge at code 4, from the operating point with enable low
alterparam code0 = 0
alterparam code1 = 0
alterparam en_idle = 0
reset
tran 50p 300n 0 100p

* output with enable low
let off_v = v(vc1)[0]
echo "off_v = $&off_v"

* gate settling at the far end of the load
* No DC current reaches the load, so its final level is the tap before the edge.
let last    = length(time) - 1
let final   = v(xdut.vc1_tap)[0]
let t_edge  = vecmin(time + (v(en) lt vecmax(v(en))/2))
let outside = abs(v(g1) - final) gt 0.02*final
if outside[last] = 0
  let gate_settle_ns = (vecmax(time*outside) - t_edge)*1e9
  echo "gate_settle_ns = $&gate_settle_ns"
end

* droop of either selected tap
let droop1 = 1 - vecmin(v(xdut.vc1_tap))/v(xdut.vc1_tap)[0]
let droop2 = 1 - vecmin(v(xdut.vc2_tap))/v(xdut.vc2_tap)[0]
let droop_pct = 100*droop1
if droop2 > droop1
  let droop_pct = 100*droop2
end
echo "droop_pct = $&droop_pct"
.endc

.end
