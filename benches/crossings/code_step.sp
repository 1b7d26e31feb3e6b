vco_macro code step bench
* ------------------------------------------------------------------------------
* code_step.sp   band code 0 to 15 and back while oscillating
* ------------------------------------------------------------------------------
* Second drivers of 10 ohm override the harness's 1 kohm code drivers, so
* every bit rises at 10 ns and falls again at 20 ns, as the trim search
* steps the bank.

.param code=0 vtune_v=0.6 trim=4 vsup_v={vdd} en_idle=1 en_time=1n kick_a=15m

.include ../harness.sp

vstep  b_step  0  pwl(0 0 10n 0 10.1n {vsup_v} 20n {vsup_v} 20.1n 0)
rs0    b_step  b0  10
rs1    b_step  b1  10
rs2    b_step  b2  10
rs3    b_step  b3  10

.save v(outp) v(outn)

.tran 3p 40n 0 3p

.control
set num_threads=1
run
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata step.dat outp outn
.endc

.end
