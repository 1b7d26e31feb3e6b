vco_quad testbench at 3.5 GHz
* ------------------------------------------------------------------------------
* quad_fast.sp   quadrature stage behind the LO buffers at 3.5 GHz
* ------------------------------------------------------------------------------

.param f_lo=3.5e9 en_time=1.2n

ven    en     0  {vdd}
venq   enq    0  pwl(0 0 {en_time} 0 {en_time + 50p} {vdd})

* The record runs longer, so that a stage that divides wrongly still shows
* three whole periods of I.
.tran 3p 10n 0 3p

.include quad_body.sp

.end
