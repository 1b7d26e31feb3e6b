* ------------------------------------------------------------------------------
* quad_body.sp   quadrature stage behind the two LO buffers, ENQ rising
* ------------------------------------------------------------------------------
* A differential sine at f_lo through 300 ohm stands in for the tank on the
* two buffers, which carry every load that they carry in the macro: the 30 fF
* pins, the extracted top-level wires (4.2 and 4.3 fF), DIV8 behind its
* isolation inverter on LOP, the dummy stage behind an equal inverter on LON,
* and the quadrature stage's clock inputs with 5 fF of wire each, estimated
* until the stage is placed. Each output drives an sg13g2_inv_2. The stage has
* a supply of its own, so its current is read alone: with ENQ low at the
* operating point, and at speed from en_time + 3 ns. The post script measures
* from there too, so the outputs are in quadrature within 3 ns of ENQ rising.
* A deck sets f_lo and en_time, drives EN and ENQ, and gives its .tran before
* it includes this file.

.include ../ip/vco_buffer.sp
.include ../ip/tspc_div2.sp
.include ../ip/tspc_div2_fast.sp
.include ../ip/vco_div8.sp
.include ../ip/vco_quad.sp

.param vcm={vdd - 0.3}
.csparam f_lo={f_lo}
.csparam en_time={en_time}

* ------------------------------------------------------------------------------
* Supplies and drive
* ------------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vquad  vquad  0  {vdd}

vtp    tp     0  sin({vcm} 0.6 {f_lo})
vtn    tn     0  sin({vcm} -0.6 {f_lo})
rtp    tp     inp   300
rtn    tn     inn   300

* ------------------------------------------------------------------------------
* Buffers and their loads
* ------------------------------------------------------------------------------

xbp    inp    lop   en  vdd  0  vco_buffer
xbn    inn    lon   en  vdd  0  vco_buffer
xlp1   lop    0     cparasitic  c=30f
xlp2   lop    0     cparasitic  c=4.2f
xlp3   lop    0     cparasitic  c=5f
xln1   lon    0     cparasitic  c=30f
xln2   lon    0     cparasitic  c=4.3f
xln3   lon    0     cparasitic  c=5f

xisop  divclk lop   vdd  0  sg13g2_inv_4
xwdc   divclk 0     cparasitic  c=1.8f
xdiv   divclk div8  vdd  0  vco_div8
xwdv   div8   0     cparasitic  c=2.6f
xldv   div8_load div8 vdd 0 sg13g2_inv_1
xison  dumclk lon   vdd  0  sg13g2_inv_4
xwdm   dumclk 0     cparasitic  c=1.8f
xdum   dumclk dumout vdd 0  tspc_div2_fast

* ------------------------------------------------------------------------------
* Quadrature stage and its loads
* ------------------------------------------------------------------------------

xquad  lop lon en enq ip in qp qn vquad 0  vco_quad
xlip   yip    ip    vdd  0  sg13g2_inv_2
xlin   yin    in    vdd  0  sg13g2_inv_2
xlqp   yqp    qp    vdd  0  sg13g2_inv_2
xlqn   yqn    qn    vdd  0  sg13g2_inv_2

.save v(tp) v(tn) v(ip) v(in) v(qp) v(qn) v(vdd) v(vquad) i(vquad)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let outp = v(tp)
let outn = v(tn)
let vdd = v(vdd)
wrdata quad.dat outp outn ip in qp qn vdd

* stage current
* The off current is the operating point's, with ENQ low and the LO at rest.
* The power is averaged over whole LO periods, so the clock's displacement
* currents cancel.
let period = 1/f_lo
let off_stop = en_time - 0.1n
let on_start = en_time + 3n
let on_stop = on_start + 6*period
meas tran i_on avg i(vquad) from=$&on_start to=$&on_stop
let off_current_ua = 1e6 * abs(i(vquad)[0])
let power_mw = -1e3 * i_on * v(vquad)[0]
echo "off_current_ua = $&off_current_ua"
echo "power_mw = $&power_mw"

* outputs parked low with ENQ low
let parked = abs(v(ip)) + abs(v(in)) + abs(v(qp)) + abs(v(qn))
meas tran parked_v max parked from=0.2n to=$&off_stop
echo "parked_v = $&parked_v"

* swing of one output at speed, for the mode changes
meas tran ip_swing_v pp v(ip) from=$&on_start to=$&on_stop
.endc
