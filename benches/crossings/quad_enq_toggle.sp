vco_quad testbench, ENQ toggled while the LO runs
* ------------------------------------------------------------------------------
* quad_enq_toggle.sp   ENQ high, low for 1 ns, high again at en_time
* ------------------------------------------------------------------------------

.param f_lo=2.59e9 en_time=6n

ven    en     0  {vdd}
venq   enq    0  pwl(0 0 1.2n 0 1.25n {vdd} 5n {vdd} 5.05n 0 {en_time} 0 {en_time + 50p} {vdd})

.tran 3p 13n 0 3p

.include ../quad_body.sp

.end
