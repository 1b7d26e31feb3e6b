* ------------------------------------------------------------------------------
* attempt_body.sp   macro around an attempt core, VC hand-over
* ------------------------------------------------------------------------------
* A deck includes one attempt core file, which defines attempt_core and
* attempt_head and sets ks and kc, then this file. VC starts at ks times the
* replica diode's voltage and is handed over to kc times it between 16 and
* 22 ns, as a divider across the replica switched in by a start-up timer
* would do. The band code follows the case's supply: code 15 at 1.08 V,
* code 8 at 1.2 V and code 0 at 1.32 V.

.include ../../ip/vco_bias.sp
.include ../../ip/vco_varactor.sp
.include ../../ip/vco_capbank.sp
.include ../../ip/vco_inductor.sp
.include ../../ip/vco_buffer.sp
.include ../../ip/tspc_div2.sp
.include ../../ip/tspc_div2_fast.sp
.include ../../ip/vco_div8.sp

.param code    = {vdd < 1.1 ? 15 : (vdd < 1.25 ? 8 : 0)}
.param vtune_v = {code > 12 ? 0.1 : (code > 4 ? 0.6 : 1.1)}
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param handover_start = 16n
.param handover_end   = 22n

* ------------------------------------------------------------------------------
* Supply, bias current and pins
* ------------------------------------------------------------------------------

vsup   vsup_src  0        {vdd}
rsup   vsup_src  vdd      0.5

iiref  0         iref     {iref}
riref  iref      0        100meg
.nodeset v(iref)=0.8 v(xbias.vc1)=0.75 v(xbias.vc2)=0.75 v(vvar)=0.72

ven    en_src    0        pwl(0 0 2n 0 2.1n {vdd})
ren    en_src    en       1k

vb0    b0_src    0        {bit0*vdd}
vb1    b1_src    0        {bit1*vdd}
vb2    b2_src    0        {bit2*vdd}
vb3    b3_src    0        {bit3*vdd}
rb0    b0_src    b0       1k
rb1    b1_src    b1       1k
rb2    b2_src    b2       1k
rb3    b3_src    b3       1k

* trim at code 4, VVAR and the replica from the real string
vt2    t2_src    0        {vdd}
rt2    t2_src    t2       1k
xbias  iref en 0 0 t2 vc1_string vc2_string vvar vdd 0   vco_bias

vtn    vtune_src 0        {vtune_v}
rtn    vtune_src vtune    1k
ctn    vtune     0        10p

* ------------------------------------------------------------------------------
* VC hand-over
* ------------------------------------------------------------------------------

* The ramp stands in for the divider tap's switch, through the switch's
* resistance into the decoupled bias end of each gate resistor. It follows
* EN so the gates rest at 0 V before enable, as the macro's pull-downs hold
* them.
bvc    vc_src    0        v = v(en) / {vdd} * v(xbias.foot) * ({ks} + ({kc} - {ks}) * min(max((time - {handover_start}) / ({handover_end} - {handover_start}), 0), 1))
rvc1   vc_src    vc1      1.5k
rvc2   vc_src    vc2      1.5k
xcv1   vc1       0        cap_cmim  w=18u l=18u
xcv2   vc2       0        cap_cmim  w=18u l=18u

* ------------------------------------------------------------------------------
* Core, inductor, head resistor, buffers and divider
* ------------------------------------------------------------------------------

xcore  outp outn vc1 vc2 vvar vtune b0 b1 b2 b3 0   attempt_core
xind   outp outn tap                                vco_inductor
xhead  vdd  tap  0                                  attempt_head
xcta   tap  0    cap_cmim  w=40u l=40u
xctb   tap  0    cap_cmim  w=40u l=40u
xbufp  outp lop  en vdd 0                           vco_buffer
xbufn  outn lon  en vdd 0                           vco_buffer
xdiv   lop  div8 vdd 0                              vco_div8
xcda   vdd  0    cap_cmim  w=60u l=60u
xcdb   vdd  0    cap_cmim  w=60u l=60u
xllp   lop  0    cparasitic  c=30f
xlln   lon  0    cparasitic  c=30f
xldv   div8_load div8 vdd 0  sg13g2_inv_1

* case seen by the run
vcode  code_node 0        {code}
rcode  code_node 0        1meg
btemp  temp_node 0        v=temper
rtemp  temp_node 0        1meg

* tank noise, as in the startup bench
inoise outp outn trrandom(2 10p 0 1.3u 0)

.save v(outp) v(outn) v(xcore.xpair.gp) v(xcore.xpair.gn) v(code_node) v(temp_node)
.save @n.xcore.xpair.xm1a.nsg13_lv_nmos[ids] @n.xcore.xpair.xm1b.nsg13_lv_nmos[ids]
.save @n.xcore.xpair.xm1c.nsg13_lv_nmos[ids] @n.xcore.xpair.xm1d.nsg13_lv_nmos[ids]
.save @n.xcore.xpair.xm2a.nsg13_lv_nmos[ids] @n.xcore.xpair.xm2b.nsg13_lv_nmos[ids]
.save @n.xcore.xpair.xm2c.nsg13_lv_nmos[ids] @n.xcore.xpair.xm2d.nsg13_lv_nmos[ids]

.tran 3p 40n 0 3p

.control
set num_threads=1
run

let outp = v(outp)
let outn = v(outn)
let i1 = @n.xcore.xpair.xm1a.nsg13_lv_nmos[ids] + @n.xcore.xpair.xm1b.nsg13_lv_nmos[ids] + @n.xcore.xpair.xm1c.nsg13_lv_nmos[ids] + @n.xcore.xpair.xm1d.nsg13_lv_nmos[ids]
let i2 = @n.xcore.xpair.xm2a.nsg13_lv_nmos[ids] + @n.xcore.xpair.xm2b.nsg13_lv_nmos[ids] + @n.xcore.xpair.xm2c.nsg13_lv_nmos[ids] + @n.xcore.xpair.xm2d.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata attempt.dat outp outn i1 i2

* peak VDS and VGD of the pair after the hand-over
let vgd1 = v(outp) - v(xcore.xpair.gp)
let vgd2 = v(outn) - v(xcore.xpair.gn)
meas tran vds_p max outp from=24n
meas tran vds_n max outn from=24n
meas tran vgd_1 max vgd1 from=24n
meas tran vgd_2 max vgd2 from=24n
let peak_vds_v = max(vds_p, vds_n)
let peak_vgd_v = max(vgd_1, vgd_2)
echo "peak_vds_v = $&peak_vds_v"
echo "peak_vgd_v = $&peak_vgd_v"
meas tran band_code avg v(code_node)
meas tran seen_temp_c avg v(temp_node)
.endc

.end
