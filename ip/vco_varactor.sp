* ------------------------------------------------------------------------------
* vco_varactor.sp   AC-coupled inversion-mode nMOS varactors
* ------------------------------------------------------------------------------
* The gate faces the tank through a MIM and sits at VVAR, so the drain supply
* does not move its bias. Source and drain take VTUNE: a higher VTUNE empties
* the channel, lowers the capacitance and raises the frequency.

.subckt vco_varactor outp outn vtune vvar vss

* varactors, gate on the tank side
* Sized for a fine range per code of the code step plus the 20 MHz overlap
* with margin. At 5.6 um the large-signal range was 39 fF a side, less than
* one 44 fF bank unit, and adjacent codes did not overlap.
xmv1  vtune  gvp  vtune  vss  sg13_lv_nmos  w=18u l=1u ng=5  ; Cox about 145 fF
xmv2  vtune  gvn  vtune  vss  sg13_lv_nmos  w=18u l=1u ng=5

* coupling, about 5 x the varactor's largest capacitance
xcv1  outp  gvp  cap_cmim  w=22.7u l=22.7u                    ; 775 fF
xcv2  outn  gvn  cap_cmim  w=22.7u l=22.7u

* gate bias from VVAR, DC only
* At about 0.85 of the drain swing on the gate, 21 kohm loads the tank by
* about 2% of its loss at Rp 500 ohm. With the coupling MIM it settles in
* about 19 ns, which sets how long the frequency takes to settle after a
* code step (crossings record, ff_cold).
xrv1  vvar  gvp  vss  rppd  w=0.5u l=40u b=0                  ; 21 kohm
xrv2  vvar  gvn  vss  rppd  w=0.5u l=40u b=0

.ends vco_varactor
