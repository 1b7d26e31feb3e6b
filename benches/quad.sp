vco_quad testbench at 2.59 GHz
* ------------------------------------------------------------------------------
* quad.sp   quadrature stage behind the LO buffers at 2.59 GHz
* ------------------------------------------------------------------------------

.param f_lo=2.59e9

.tran 3p 7.2n 0 3p

.include quad_body.sp

.end
