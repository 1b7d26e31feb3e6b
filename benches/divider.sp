* divider.sp   vco_div8 clocked by vco_buffer from a tank drain

.include ../ip/vco_buffer.sp
.include ../ip/tspc_div2.sp
.include ../ip/vco_div8.sp

.param vcm = {vdd - 0.3}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vbuf   vbuf   0  {vdd}
vdiv   vdiv   0  {vdd}

* The chains start disabled, with every clock low, because with the clock at
* mid-rail each TSPC stage is a three-inverter ring and the operating point
* fails to converge at ss_cold.
ven    enable 0  pwl(0 0 0.5n 0 0.6n {vdd})
ren    enable en 1k

* ------------------------------------------------------------------------------
* Three chains: 3.5 GHz, 2.3 GHz, and 2.59 GHz on their own supplies
* ------------------------------------------------------------------------------

vtf    tf     0  sin({vcm} 0.6 3.5e9)
rtf    tf     inf   300
xbf    inf    clkf  en  vdd  0  vco_buffer
xlf1   clkf   0  cparasitic  c=30f
xlf2   clkf   0  cparasitic  c=10f
xdf    clkf   divf  vdd  0  vco_div8
xif    outf   divf  vdd  0  sg13g2_inv_1
xwf    divf   0  cparasitic  c=5f

vts    ts     0  sin({vcm} 0.6 2.3e9)
rts    ts     ins   300
xbs    ins    clks  en  vdd  0  vco_buffer
xls1   clks   0  cparasitic  c=30f
xls2   clks   0  cparasitic  c=10f
xds    clks   divs  vdd  0  vco_div8
xis    outs   divs  vdd  0  sg13g2_inv_1
xws    divs   0  cparasitic  c=5f

vtn    tn     0  sin({vcm} 0.6 2.59e9)
rtn    tn     inn   300
xbn    inn    clkn  en  vbuf  0  vco_buffer
xln1   clkn   0  cparasitic  c=30f
xln2   clkn   0  cparasitic  c=10f
xdn    clkn   divn  vdiv  0  vco_div8
xin    outn   divn  vdd   0  sg13g2_inv_1
xwn    divn   0  cparasitic  c=5f

.control
set num_threads=1
save v(vdd) v(clkf) v(divf) v(clks) v(divs) v(divn) i(vbuf) i(vdiv)
tran 3p 27n

let vmid   = v(vdd)[0] / 2
let tstart = 8n
let valid  = 1

* ------------------------------------------------------------------------------
* Division ratio, 30 clock periods against 4 DIV8 periods
* ------------------------------------------------------------------------------

foreach chain f s
  let tc1 = -1
  let tc2 = -1
  let td1 = -1
  let td2 = -1
  meas tran tc1 when v(clk$chain)=$&vmid rise=1 td=$&tstart > /dev/null
  meas tran tc2 when v(clk$chain)=$&vmid rise=31 td=$&tstart > /dev/null
  meas tran td1 when v(div$chain)=$&vmid rise=1 td=$&tstart > /dev/null
  meas tran td2 when v(div$chain)=$&vmid rise=5 td=$&tstart > /dev/null
  if tc1 > 0 and tc2 > tc1 and td1 > 0 and td2 > td1
    let ratio_$chain = (30 / (tc2 - tc1)) / (4 / (td2 - td1))
  else
    let valid = 0
  end
end
if valid
  let div_ratio_fast = ratio_f
  let div_ratio_slow = ratio_s
  echo "div_ratio_fast = $&div_ratio_fast"
  echo "div_ratio_slow = $&div_ratio_slow"
else
  echo "error: DIV8 or clock edges missing"
end

* ------------------------------------------------------------------------------
* Supply currents at 2.59 GHz, over 4 whole DIV8 periods
* ------------------------------------------------------------------------------

let tn1 = -1
let tn2 = -1
meas tran tn1 when v(divn)=$&vmid rise=1 td=$&tstart > /dev/null
meas tran tn2 when v(divn)=$&vmid rise=5 td=$&tstart > /dev/null
if tn1 > 0 and tn2 > tn1
  meas tran ibuf avg i(vbuf) from=$&tn1 to=$&tn2 > /dev/null
  meas tran idiv avg i(vdiv) from=$&tn1 to=$&tn2 > /dev/null
  let div_ma    = -idiv * 1e3
  let buffer_ma = -ibuf * 1e3
  echo "div_ma = $&div_ma"
  echo "buffer_ma = $&buffer_ma"
else
  echo "error: DIV8 edges missing at 2.59 GHz"
end
.endc

.end
