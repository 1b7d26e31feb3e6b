vco_quad testbench at 2.59 GHz
* ------------------------------------------------------------------------------
* quad.sp   quadrature stage behind the LO buffers at 2.59 GHz
* ------------------------------------------------------------------------------

.param f_lo=2.59e9 en_time=1.2n

ven    en     0  {vdd}
venq   enq    0  pwl(0 0 {en_time} 0 {en_time + 50p} {vdd})

.tran 3p 7.2n 0 3p

.include quad_body.sp

.end
