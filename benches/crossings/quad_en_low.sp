vco_quad testbench, EN low with ENQ high
* ------------------------------------------------------------------------------
* quad_en_low.sp   buffers disabled, so LOP and LON both sit high
* ------------------------------------------------------------------------------

.param f_lo=2.59e9 en_time=1.2n

ven    en     0  0
venq   enq    0  pwl(0 0 {en_time} 0 {en_time + 50p} {vdd})

.tran 3p 7.2n 0 3p

.include ../quad_body.sp

.end
