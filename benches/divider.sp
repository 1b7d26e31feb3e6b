* divider.sp   vco_div8 driven by vco_buffer

.include ../ip/vco_buffer.sp
.include ../ip/tspc_div2.sp
.include ../ip/vco_div8.sp

.param vcm = {vdd - 0.3}

vdd   vdd   0  {vdd}
ven   en    0  {vdd}

vtf   tf    0  sin({vcm} 0.6 3.5e9)
rtf   tf    inf  300
xbf   inf   clkf  en  vdd  0  vco_buffer
xlf1  clkf  0  cparasitic  c=30f
xlf2  clkf  0  cparasitic  c=10f
xdf   clkf  divf  vdd  0  vco_div8
xif   outf  divf  vdd  0  sg13g2_inv_1
xwf   divf  0  cparasitic  c=5f

.control
set num_threads=1
save v(clkf) v(divf) v(xdf.div2) v(xdf.div4) v(xbf.mid) v(xbf.gate)
tran 3p 20n
wrdata /tmp/div.txt v(clkf) v(divf) v(xdf.div2) v(xdf.div4) v(xbf.mid) v(xbf.gate)
.endc
.end
