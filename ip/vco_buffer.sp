* ------------------------------------------------------------------------------
* vco_buffer.sp   AC-coupled self-biased LO buffer with enable
* ------------------------------------------------------------------------------
* With EN low the footer opens and mid is pulled high. The gate follows mid
* through the feedback resistor, no branch conducts, and the output is held
* high.

.subckt vco_buffer in out en vdd vss

* input coupling
xcc    in    gate  cap_cmim  w=5.5u l=5.5u                        ; 45 fF, passes 0.7 of the drain swing

* first inverter, biased at its own trip point
xp1    mid   gate  vdd   vdd  sg13_lv_pmos  w=5u   l=0.13u ng=2    ; input load under 15 fF with xcc
xn1    mid   gate  foot  vss  sg13_lv_nmos  w=3.5u l=0.13u ng=2
xnen   foot  en    vss   vss  sg13_lv_nmos  w=10u  l=0.13u ng=4    ; 3 x xn1, little loss of pull-down

* self-bias feedback
* The resistor is kept short, because its own capacitance loads both gate and
* mid and slows the buffer at ss_hot.
xrf    mid   gate  vss   rppd  w=0.5u l=80u b=0                    ; 42 kohm

* disabled state
xpoff  mid   en    vdd   vdd  sg13_lv_pmos  w=0.5u l=0.13u         ; only holds mid, no speed needed

* output taper
* One inverter of the first cut driving the LO net from mid reached only
* 0.89 V of 1.08 V at 3.5 GHz, ss_cold, with the pin, wire, quadrature and
* divider loads, and the isolation inverter behind it gave a 64% duty. A small
* inverter on mid and a large one on the LO net give the full swing at 52%.
xp2    drv   mid   vdd   vdd  sg13_lv_pmos  w=4.5u l=0.13u ng=2    ; light load on mid
xn2    drv   mid   vss   vss  sg13_lv_nmos  w=2.8u l=0.13u
xp3    out   drv   vdd   vdd  sg13_lv_pmos  w=12u  l=0.13u ng=4    ; 30 + 10 + 14 fF and an sg13g2_inv_4 at 3.5 GHz, ss_cold
xn3    out   drv   vss   vss  sg13_lv_nmos  w=8.4u l=0.13u ng=3

.ends vco_buffer
