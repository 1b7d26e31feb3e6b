* ------------------------------------------------------------------------------
* harness.sp   supply, bias current, pins and loads of the macro
* ------------------------------------------------------------------------------
* A deck sets code, vtune_v, trim, vsup_v, en_idle, en_time and kick_a before
* it includes this file.

.include ../ip/vco_core.sp
.include ../ip/vco_bias.sp
.include ../ip/vco_inductor.sp
.include ../ip/vco_buffer.sp
.include ../ip/tspc_div2.sp
.include ../ip/tspc_div2_fast.sp
.include ../ip/vco_div8.sp
.include ../ip/vco_macro.sp

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param trim0 = {trim - 2*floor(trim/2)}
.param trim1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim2 = {floor(trim/4) - 2*floor(trim/8)}

* ------------------------------------------------------------------------------
* Supply and bias current
* ------------------------------------------------------------------------------

vsup   vsup_src  0        {vsup_v}
rsup   vsup_src  vdd      0.5

* bench current, 100 Mohm output resistance
iiref  0         iref     {iref}
riref  iref      0        100meg

* Newton starts the current-fed string from 0 V, where its replica diode is off
* and IREF is driven far above the supply. The guess starts the bias nodes near
* their level at every corner, and the tank and the self-biased buffer inputs
* near theirs, which spares the operating point a round of gmin stepping.
.nodeset v(iref)=0.8 v(xdut.vc1)=0.75 v(xdut.vc2)=0.75 v(xdut.vvar)=0.72
+ v(tap)={vsup_v - 0.35} v(outp)={vsup_v - 0.35} v(outn)={vsup_v - 0.35}
+ v(xdut.xbufp.gate)={0.5*vsup_v} v(xdut.xbufp.mid)={0.5*vsup_v}
+ v(xdut.xbufn.gate)={0.5*vsup_v} v(xdut.xbufn.mid)={0.5*vsup_v}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

ven    en_src    0        pwl(0 {en_idle*vsup_v} {en_time} {en_idle*vsup_v} {en_time+100p} {vsup_v})
ren    en_src    en       1k

vb0    b0_src    0        {bit0*vsup_v}
vb1    b1_src    0        {bit1*vsup_v}
vb2    b2_src    0        {bit2*vsup_v}
vb3    b3_src    0        {bit3*vsup_v}
rb0    b0_src    b0       1k
rb1    b1_src    b1       1k
rb2    b2_src    b2       1k
rb3    b3_src    b3       1k

vt0    t0_src    0        {trim0*vsup_v}
vt1    t1_src    0        {trim1*vsup_v}
vt2    t2_src    0        {trim2*vsup_v}
rt0    t0_src    t0       1k
rt1    t1_src    t1       1k
rt2    t2_src    t2       1k

* tuning voltage through a loop-filter-like source
vtn    vtune_src 0        {vtune_v}
rtn    vtune_src vtune    1k
ctn    vtune     0        10p

* ------------------------------------------------------------------------------
* Macro and its loads
* ------------------------------------------------------------------------------

* A 0.9 pC kick of kick_a across the drains at t = 0 puts the tank near its
* steady swing of about 1 V differential. The startup bench sets it to 0.
ikick  outn outp pulse(0 {kick_a} 0 20p 20p 40p 1)

xdut   vdd 0 iref en vtune b0 b1 b2 b3 t0 t1 t2 lop lon div8 outp outn tap   vco_macro

* tank inductor on the macro's pads
xind   outp      outn     tap      vco_inductor

* next LO stage on each output
xllp   lop       0        cparasitic  c=30f
xlln   lon       0        cparasitic  c=30f

* DIV8 into a standard cell input
xldv   div8_load div8     vdd      0  sg13g2_inv_1

* temperature seen by the run
btemp  temp_node 0        v=temper
rtemp  temp_node 0        1meg
