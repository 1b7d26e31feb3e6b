* ------------------------------------------------------------------------------
* vco_varactor.sp   AC-coupled inversion-mode nMOS varactors
* ------------------------------------------------------------------------------
* The gate faces the tank through a MIM and sits at VVAR, so the drain supply
* does not move its bias. Source and drain take VTUNE: a higher VTUNE empties
* the channel, lowers the capacitance and raises the frequency.

.subckt vco_varactor outp outn vtune vvar vss

* varactors, gate on the tank side
xmv1  vtune  gvp  vtune  vss  sg13_lv_nmos  w=5.6u l=1u ng=5  ; Cox about 45 fF
xmv2  vtune  gvn  vtune  vss  sg13_lv_nmos  w=5.6u l=1u ng=5

* coupling, about 4 x the varactor's largest capacitance
xcv1  outp  gvp  cap_cmim  w=12.7u l=12.7u                    ; 242 fF
xcv2  outn  gvn  cap_cmim  w=12.7u l=12.7u

* gate bias from VVAR, DC only
xrv1  vvar  gvp  vss  rppd  w=0.5u l=40u b=0                  ; 21 kohm
xrv2  vvar  gvn  vss  rppd  w=0.5u l=40u b=0

.ends vco_varactor
