vco_div8 testbench
* ------------------------------------------------------------------------------
* divider.sp   vco_div8 behind its isolation inverter on vco_buffer
* ------------------------------------------------------------------------------

.include ../ip/vco_buffer.sp
.include ../ip/tspc_div2.sp
.include ../ip/tspc_div2_fast.sp
.include ../ip/vco_div8.sp

.param vcm = {vdd - 0.3}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vbuf   vbuf   0  {vdd}
vdiv   vdiv   0  {vdd}
viso   viso   0  {vdd}
ven    en     0  {vdd}

* ------------------------------------------------------------------------------
* Chains at 3.5 GHz, 2.3 GHz, and 2.59 GHz
* ------------------------------------------------------------------------------
* Each chain has the two LO outputs of the macro, driven in antiphase. Every LO
* net carries the next stage's pin load, its top-level wire and the quadrature
* stage's clock input with its wire. DIV8 hangs behind an sg13g2_inv_4 on the
* p side and an equal inverter drives the dummy first stage on the n side,
* each 3 fF of wire from its stage. The wires are the estimates made before
* the macro was drawn, which exceed the extracted ones (LO line 4.3 fF,
* inverter to stage 1.8 fF, DIV8 2.6 fF), and are kept as margin.

vtfast    tfast    0  sin({vcm} 0.6 3.5e9)
vtfastn   tfastn   0  sin({vcm} -0.6 3.5e9)
rfast     tfast    infast   300
rfastn    tfastn   infastn  300
xbfast    infast   clkfast  en  vdd  0  vco_buffer
xbfastn   infastn  lonfast  en  vdd  0  vco_buffer
xlfast1   clkfast  0  cparasitic  c=30f
xlfast2   clkfast  0  cparasitic  c=10f
xlfast3   clkfast  0  cparasitic  c=14f
xlfastn1  lonfast  0  cparasitic  c=30f
xlfastn2  lonfast  0  cparasitic  c=10f
xlfastn3  lonfast  0  cparasitic  c=14f
xsfast    dclkfast  clkfast  vdd  0  sg13g2_inv_4
xdfast    dclkfast  divfast  vdd  0  vco_div8
xufast    mclkfast  lonfast  vdd  0  sg13g2_inv_4
xmfast    mclkfast  mfast    vdd  0  tspc_div2_fast
xwdfast   dclkfast  0  cparasitic  c=3f
xwmfast   mclkfast  0  cparasitic  c=3f
xifast    outfast   divfast  vdd  0  sg13g2_inv_1
xwfast    divfast   0  cparasitic  c=5f

vtslow    tslow    0  sin({vcm} 0.6 2.3e9)
vtslown   tslown   0  sin({vcm} -0.6 2.3e9)
rslow     tslow    inslow   300
rslown    tslown   inslown  300
xbslow    inslow   clkslow  en  vdd  0  vco_buffer
xbslown   inslown  lonslow  en  vdd  0  vco_buffer
xlslow1   clkslow  0  cparasitic  c=30f
xlslow2   clkslow  0  cparasitic  c=10f
xlslow3   clkslow  0  cparasitic  c=14f
xlslown1  lonslow  0  cparasitic  c=30f
xlslown2  lonslow  0  cparasitic  c=10f
xlslown3  lonslow  0  cparasitic  c=14f
xsslow    dclkslow  clkslow  vdd  0  sg13g2_inv_4
xdslow    dclkslow  divslow  vdd  0  vco_div8
xuslow    mclkslow  lonslow  vdd  0  sg13g2_inv_4
xmslow    mclkslow  mslow    vdd  0  tspc_div2_fast
xwdslow   dclkslow  0  cparasitic  c=3f
xwmslow   mclkslow  0  cparasitic  c=3f
xislow    outslow   divslow  vdd  0  sg13g2_inv_1
xwslow    divslow   0  cparasitic  c=5f

* The 2.59 GHz chain has the p-side buffer, the divider, and the two
* inverters with the dummy on supplies of their own.
vttyp     ttyp     0  sin({vcm} 0.6 2.59e9)
vttypn    ttypn    0  sin({vcm} -0.6 2.59e9)
rtyp      ttyp     intyp    300
rtypn     ttypn    intypn   300
xbtyp     intyp    clktyp   en  vbuf  0  vco_buffer
xbtypn    intypn   lontyp   en  vdd   0  vco_buffer
xltyp1    clktyp   0  cparasitic  c=30f
xltyp2    clktyp   0  cparasitic  c=10f
xltyp3    clktyp   0  cparasitic  c=14f
xltypn1   lontyp   0  cparasitic  c=30f
xltypn2   lontyp   0  cparasitic  c=10f
xltypn3   lontyp   0  cparasitic  c=14f
xstyp     dclktyp  clktyp   viso  0  sg13g2_inv_4
xdtyp     dclktyp  divtyp   vdiv  0  vco_div8
xutyp     mclktyp  lontyp   viso  0  sg13g2_inv_4
xmtyp     mclktyp  mtyp     viso  0  tspc_div2_fast
xwdtyp    dclktyp   0  cparasitic  c=3f
xwmtyp    mclktyp   0  cparasitic  c=3f
xityp     outtyp   divtyp   vdd   0  sg13g2_inv_1
xwtyp     divtyp   0  cparasitic  c=5f

* Each stage's dynamic node starts low, so every run starts from one state.
.ic v(xdfast.xdiv1.q)=0 v(xdfast.xdiv2.q)=0 v(xdfast.xdiv3.q)=0 v(xmfast.q)=0
.ic v(xdslow.xdiv1.q)=0 v(xdslow.xdiv2.q)=0 v(xdslow.xdiv3.q)=0 v(xmslow.q)=0
.ic v(xdtyp.xdiv1.q)=0  v(xdtyp.xdiv2.q)=0  v(xdtyp.xdiv3.q)=0  v(xmtyp.q)=0

.control
set num_threads=1
save v(vdd) v(clkfast) v(divfast) v(clkslow) v(divslow) v(divtyp) i(vbuf) i(vdiv) i(viso)
tran 3p 24n

let vmid   = v(vdd)[0] / 2
let tstart = 5n

* ------------------------------------------------------------------------------
* Division ratio, 30 clock periods against 4 DIV8 periods
* ------------------------------------------------------------------------------

foreach chain fast slow
  let tclock1 = -1
  let tclock2 = -1
  let tdiv1   = -1
  let tdiv2   = -1
  meas tran tclock1 when v(clk$chain)=$&vmid rise=1 td=$&tstart > /dev/null
  meas tran tclock2 when v(clk$chain)=$&vmid rise=31 td=$&tstart > /dev/null
  meas tran tdiv1 when v(div$chain)=$&vmid rise=1 td=$&tstart > /dev/null
  meas tran tdiv2 when v(div$chain)=$&vmid rise=5 td=$&tstart > /dev/null
  if tclock1 > 0 and tclock2 > tclock1 and tdiv1 > 0 and tdiv2 > tdiv1
    let ratio = (30 / (tclock2 - tclock1)) / (4 / (tdiv2 - tdiv1))
    echo "div_ratio_$chain = $&ratio"
  else
    echo "error: clock or DIV8 edges missing in the $chain chain"
  end
end

* ------------------------------------------------------------------------------
* Supply currents at 2.59 GHz, over 4 whole DIV8 periods
* ------------------------------------------------------------------------------

let tdiv1 = -1
let tdiv2 = -1
meas tran tdiv1 when v(divtyp)=$&vmid rise=1 td=$&tstart > /dev/null
meas tran tdiv2 when v(divtyp)=$&vmid rise=5 td=$&tstart > /dev/null
if tdiv1 > 0 and tdiv2 > tdiv1
  meas tran ibuf avg i(vbuf) from=$&tdiv1 to=$&tdiv2 > /dev/null
  meas tran idiv avg i(vdiv) from=$&tdiv1 to=$&tdiv2 > /dev/null
  meas tran iiso avg i(viso) from=$&tdiv1 to=$&tdiv2 > /dev/null
  let div_ma       = -idiv * 1e3
  let buffer_ma    = -ibuf * 1e3
  let isolation_ma = -iiso * 1e3
  echo "div_ma = $&div_ma"
  echo "buffer_ma = $&buffer_ma"
  echo "isolation_ma = $&isolation_ma"
else
  echo "error: DIV8 edges missing at 2.59 GHz"
end
.endc

.end
