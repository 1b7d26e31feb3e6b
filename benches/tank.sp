vco_inductor tank bench
* ------------------------------------------------------------------------------
* tank.sp   differential inductance and resonance at 1.87 pF a side
* ------------------------------------------------------------------------------

xind   outp outn tap   vco_inductor
vtap   tap  0    0

* 1 A differential test current
iin    outn outp dc 0 ac 1

* tank capacitance of the frequency plan, per side to ground
ctp    outp 0    1.87p
ctn    outn 0    1.87p

.control
set num_threads=1

* inductance well below resonance, without the capacitors
alter ctp 1e-18
alter ctn 1e-18
ac lin 1 100meg 100meg
let z = v(outp) - v(outn)
let l_diff = imag(z)/(2*pi*100e6)
let l_nh = 1e9*l_diff
echo "l_diff_nh = $&l_nh"

* resonance and its peak impedance with the plan's capacitance
alter ctp 1.87p
alter ctn 1.87p
ac lin 4001 2.0g 3.2g
let zmag = mag(v(outp) - v(outn))
meas ac f_res max_at zmag
meas ac rp_ohm max zmag
let f_ghz = f_res/1e9
echo "f_res_ghz = $&f_ghz"
.endc

.end
