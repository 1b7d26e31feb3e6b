vco_quad testbench at 3.5 GHz
* ------------------------------------------------------------------------------
* quad_fast.sp   quadrature stage behind the LO buffers at 3.5 GHz
* ------------------------------------------------------------------------------

.param f_lo=3.5e9

* The record runs longer, so that a stage that divides wrongly still shows
* three whole periods of I.
.tran 3p 10n 0 3p

.include quad_body.sp

.end
