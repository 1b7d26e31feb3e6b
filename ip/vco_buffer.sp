* ------------------------------------------------------------------------------
* vco_buffer.sp   AC-coupled self-biased LO buffer with enable
* ------------------------------------------------------------------------------
* The feedback resistor is kept out of the core so that a testbench can open
* the self-bias loop at the first inverter's output around the same core.

.subckt vco_buffer_core in gate mid out en vdd vss

* input coupling, about 2.5 x the gate capacitance
xcc    in    gate  cap_cmim      w=5u l=5u                       ; 37 fF

* first inverter, biased at its own trip point
xp1    mid   gate  vdd   vdd  sg13_lv_pmos  w=5u l=0.13u ng=2     ; input load within 15 fF
xn1    mid   gate  foot  vss  sg13_lv_nmos  w=3.5u l=0.13u ng=2
xnen   foot  en    vss   vss  sg13_lv_nmos  w=10u l=0.13u ng=4    ; 3 x xn1, little loss of pull-down

* disabled state, first stage output high and LO output low
xpoff  mid   en    vdd   vdd  sg13_lv_pmos  w=0.5u l=0.13u

* second inverter, 40 fF and the divider clock
xp2    out   mid   vdd   vdd  sg13_lv_pmos  w=9u l=0.13u ng=3     ; 1.7 x xn1, rail-to-rail at 3.5 GHz, ss_hot
xn2    out   mid   vss   vss  sg13_lv_nmos  w=6u l=0.13u ng=2

* wiring estimate, removed once drawn
xwg    gate  vss   cparasitic  c=2f
xwm    mid   vss   cparasitic  c=2f

.ends vco_buffer_core

.subckt vco_buffer_feedback mid gate vss

* DC only, with the gate capacitance it sets the self-bias loop's dominant pole
xrf    mid   gate  vss   rppd  w=0.5u l=150u b=0                  ; 78 kohm

.ends vco_buffer_feedback

.subckt vco_buffer in out en vdd vss

xcore      in   gate  mid   out  en  vdd  vss  vco_buffer_core
xfeedback  mid  gate  vss   vco_buffer_feedback

.ends vco_buffer
