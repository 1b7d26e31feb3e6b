* ------------------------------------------------------------------------------
* vco_buffer.sp   self-biased AC-coupled LO buffer with enable
* ------------------------------------------------------------------------------
* The feedback resistor sits at the top level, apart from the core, so that a
* testbench can open the self-bias loop at the first inverter's output while
* using the same core.

.subckt vco_buffer_core in gate mid out en vdd vss

* input coupling
xcc    in    gate  cap_cmim      w=5u l=5u                  ; 37 fF

* first inverter, biased at its trip point
xp1    mid   gate  vdd   vdd  sg13_lv_pmos  w=4u l=0.13u
xn1    mid   gate  foot  vss  sg13_lv_nmos  w=2u l=0.13u
xnen   foot  en    vss   vss  sg13_lv_nmos  w=6u l=0.13u

* hold when disabled
xpoff  mid   en    vdd   vdd  sg13_lv_pmos  w=0.5u l=0.13u

* second inverter
xp2    out   mid   vdd   vdd  sg13_lv_pmos  w=8u l=0.13u
xn2    out   mid   vss   vss  sg13_lv_nmos  w=4u l=0.13u

* wiring estimate, removed once drawn
xwg    gate  vss   cparasitic  c=2f
xwm    mid   vss   cparasitic  c=2f

.ends vco_buffer_core

.subckt vco_buffer_feedback mid gate vss
xrf    mid   gate  vss   rppd  w=0.5u l=100u b=0
.ends vco_buffer_feedback

.subckt vco_buffer in out en vdd vss
xcore      in   gate  mid   out  en  vdd  vss  vco_buffer_core
xfeedback  mid  gate  vss   vco_buffer_feedback
.ends vco_buffer
