* ------------------------------------------------------------------------------
* vco_bias.sp   rppd bias string with trimmed and gated VC taps
* ------------------------------------------------------------------------------
* Every level comes from IREF through one rppd string standing on a replica
* diode. IREF must lead EN by 2 us so that the 49 pF of decoupling is charged.

.subckt vco_bias iref en t0 t1 t2 vc1 vc2 vvar vdd vss

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------

* trim taps, 8 mV apart at 50 uA, the top one (VVAR) at 0.69 V, 0.79 V at
* ss_cold with high rppd
* The string has no head resistor above the top tap, because the IREF node must
* stay at or below 0.8 V at the slow, cold crossing of the supply range.
* The step covers about three times the largest imbalance of the mismatch
* run at the neutral code, at every corner, within three codes either way.
* The drawn row carries one more segment at each end as a dummy, with both
* ends on VSS, so LVS drops it and it has no instance here.
xrt8   iref    tap7    vss  rppd  w=4u l=2.2u  b=0     ; 160 ohm, wide for step matching
xrt7   tap7    tap6    vss  rppd  w=4u l=2.2u  b=0
xrt6   tap6    tap5    vss  rppd  w=4u l=2.2u  b=0
xrt5   tap5    tap4    vss  rppd  w=4u l=2.2u  b=0
xrt4   tap4    tap3    vss  rppd  w=4u l=2.2u  b=0
xrt3   tap3    tap2    vss  rppd  w=4u l=2.2u  b=0
xrt2   tap2    tap1    vss  rppd  w=4u l=2.2u  b=0
xrt1   tap1    tap0    vss  rppd  w=4u l=2.2u  b=0

* VC level, centre tap 4 at 0.659 V
* The string ends in a diode-connected replica of a pair finger, so that VC
* follows the pair's threshold over process and temperature. A plain rppd
* string moves VC against the threshold (low at ss, high at ff), which stops
* the start-up at ss_cold and collapses the tap at ff_cold.
* One 4 um replica finger needs 14 mV less than two 2 um fingers at 50 uA, so
* xrl is 1.05 um longer than with the split replica, which holds VC at 0.659 V.
xrl    tap0    foot    vss  rppd  w=1u l=6.4u b=0      ; 1.73 kohm, VC above the replica
xmd    foot    foot    vss  vss   sg13_lv_nmos  w=4u l=0.13u        ; 0.54 V at 50 uA, tt, one finger as it carries DC only

* ------------------------------------------------------------------------------
* VVAR
* ------------------------------------------------------------------------------

* The series resistor keeps bank switching kicks on VVAR out of the VC taps.
xrvar  iref    vvar    vss  rppd  w=1u l=3.6u  b=0     ; 1 kohm, no DC current
xcv0   vvar    vss     cap_cmim  w=35u l=35u           ; 1.8 pF each
xcv1   vvar    vss     cap_cmim  w=35u l=35u

* ------------------------------------------------------------------------------
* Complements
* ------------------------------------------------------------------------------

* trim bits
xi0n   t0b    t0     vss  vss  sg13_lv_nmos  w=1u l=0.13u    ; static, small
xi0p   t0b    t0     vdd  vdd  sg13_lv_pmos  w=2u l=0.13u
xi1n   t1b    t1     vss  vss  sg13_lv_nmos  w=1u l=0.13u
xi1p   t1b    t1     vdd  vdd  sg13_lv_pmos  w=2u l=0.13u
xi2n   t2b    t2     vss  vss  sg13_lv_nmos  w=1u l=0.13u
xi2p   t2b    t2     vdd  vdd  sg13_lv_pmos  w=2u l=0.13u

* enable, two phases
* The switch nMOS takes the late phase, so the pull-down is off before the
* switch conducts and the edge draws no crowbar charge from the tap.
xi3n   enb    en     vss  vss  sg13_lv_nmos  w=2u l=0.13u    ; about 0.1 pF of switch gate
xi3p   enb    en     vdd  vdd  sg13_lv_pmos  w=4u l=0.13u
xi4n   enbuf  enb    vss  vss  sg13_lv_nmos  w=2u l=0.13u
xi4p   enbuf  enb    vdd  vdd  sg13_lv_pmos  w=4u l=0.13u

* ------------------------------------------------------------------------------
* Tap selectors
* ------------------------------------------------------------------------------
* VC1 takes tap k and VC2 takes tap 8-k for code k, so the two meet at the
* centre tap at code 4 and a matched pair needs no trim. The pMOS wells sit on
* VVAR rather than VDD, which lowers their threshold at the mid-rail taps and
* still keeps every junction reversed. The 1.5 kohm per stage stays small beside
* the 1.7 kohm and replica under the taps, which set the recovery after enable.
* Every selector and EN switch is drawn as one finger of its full width, so
* that the extracted block holds one device for each instance here. They are
* static, and only their total width (on-resistance) and capacitance count.

* VC1, bit 0
xa00n  tap0      t0b   vc1_pair0 vss   sg13_lv_nmos  w=10u l=0.5u         ; 0.5 um has the lower Vth here
xa00p  tap0      t0    vc1_pair0 vvar  sg13_lv_pmos  w=10u l=0.13u        ; with the nMOS, 1.5 kohm at ss_cold
xa01n  tap1      t0    vc1_pair0 vss   sg13_lv_nmos  w=10u l=0.5u
xa01p  tap1      t0b   vc1_pair0 vvar  sg13_lv_pmos  w=10u l=0.13u
xa02n  tap2      t0b   vc1_pair1 vss   sg13_lv_nmos  w=10u l=0.5u
xa02p  tap2      t0    vc1_pair1 vvar  sg13_lv_pmos  w=10u l=0.13u
xa03n  tap3      t0    vc1_pair1 vss   sg13_lv_nmos  w=10u l=0.5u
xa03p  tap3      t0b   vc1_pair1 vvar  sg13_lv_pmos  w=10u l=0.13u
xa04n  tap4      t0b   vc1_pair2 vss   sg13_lv_nmos  w=10u l=0.5u
xa04p  tap4      t0    vc1_pair2 vvar  sg13_lv_pmos  w=10u l=0.13u
xa05n  tap5      t0    vc1_pair2 vss   sg13_lv_nmos  w=10u l=0.5u
xa05p  tap5      t0b   vc1_pair2 vvar  sg13_lv_pmos  w=10u l=0.13u
xa06n  tap6      t0b   vc1_pair3 vss   sg13_lv_nmos  w=10u l=0.5u
xa06p  tap6      t0    vc1_pair3 vvar  sg13_lv_pmos  w=10u l=0.13u
xa07n  tap7      t0    vc1_pair3 vss   sg13_lv_nmos  w=10u l=0.5u
xa07p  tap7      t0b   vc1_pair3 vvar  sg13_lv_pmos  w=10u l=0.13u

* VC1, bit 1
xa10n  vc1_pair0 t1b   vc1_quad0 vss   sg13_lv_nmos  w=10u l=0.5u
xa10p  vc1_pair0 t1    vc1_quad0 vvar  sg13_lv_pmos  w=10u l=0.13u
xa11n  vc1_pair1 t1    vc1_quad0 vss   sg13_lv_nmos  w=10u l=0.5u
xa11p  vc1_pair1 t1b   vc1_quad0 vvar  sg13_lv_pmos  w=10u l=0.13u
xa12n  vc1_pair2 t1b   vc1_quad1 vss   sg13_lv_nmos  w=10u l=0.5u
xa12p  vc1_pair2 t1    vc1_quad1 vvar  sg13_lv_pmos  w=10u l=0.13u
xa13n  vc1_pair3 t1    vc1_quad1 vss   sg13_lv_nmos  w=10u l=0.5u
xa13p  vc1_pair3 t1b   vc1_quad1 vvar  sg13_lv_pmos  w=10u l=0.13u

* VC1, bit 2
xa20n  vc1_quad0 t2b   vc1_tap   vss   sg13_lv_nmos  w=10u l=0.5u
xa20p  vc1_quad0 t2    vc1_tap   vvar  sg13_lv_pmos  w=10u l=0.13u
xa21n  vc1_quad1 t2    vc1_tap   vss   sg13_lv_nmos  w=10u l=0.5u
xa21p  vc1_quad1 t2b   vc1_tap   vvar  sg13_lv_pmos  w=10u l=0.13u

* VC2, bit 0
xb00n  iref      t0b   vc2_pair0 vss   sg13_lv_nmos  w=10u l=0.5u
xb00p  iref      t0    vc2_pair0 vvar  sg13_lv_pmos  w=10u l=0.13u
xb01n  tap7      t0    vc2_pair0 vss   sg13_lv_nmos  w=10u l=0.5u
xb01p  tap7      t0b   vc2_pair0 vvar  sg13_lv_pmos  w=10u l=0.13u
xb02n  tap6      t0b   vc2_pair1 vss   sg13_lv_nmos  w=10u l=0.5u
xb02p  tap6      t0    vc2_pair1 vvar  sg13_lv_pmos  w=10u l=0.13u
xb03n  tap5      t0    vc2_pair1 vss   sg13_lv_nmos  w=10u l=0.5u
xb03p  tap5      t0b   vc2_pair1 vvar  sg13_lv_pmos  w=10u l=0.13u
xb04n  tap4      t0b   vc2_pair2 vss   sg13_lv_nmos  w=10u l=0.5u
xb04p  tap4      t0    vc2_pair2 vvar  sg13_lv_pmos  w=10u l=0.13u
xb05n  tap3      t0    vc2_pair2 vss   sg13_lv_nmos  w=10u l=0.5u
xb05p  tap3      t0b   vc2_pair2 vvar  sg13_lv_pmos  w=10u l=0.13u
xb06n  tap2      t0b   vc2_pair3 vss   sg13_lv_nmos  w=10u l=0.5u
xb06p  tap2      t0    vc2_pair3 vvar  sg13_lv_pmos  w=10u l=0.13u
xb07n  tap1      t0    vc2_pair3 vss   sg13_lv_nmos  w=10u l=0.5u
xb07p  tap1      t0b   vc2_pair3 vvar  sg13_lv_pmos  w=10u l=0.13u

* VC2, bit 1
xb10n  vc2_pair0 t1b   vc2_quad0 vss   sg13_lv_nmos  w=10u l=0.5u
xb10p  vc2_pair0 t1    vc2_quad0 vvar  sg13_lv_pmos  w=10u l=0.13u
xb11n  vc2_pair1 t1    vc2_quad0 vss   sg13_lv_nmos  w=10u l=0.5u
xb11p  vc2_pair1 t1b   vc2_quad0 vvar  sg13_lv_pmos  w=10u l=0.13u
xb12n  vc2_pair2 t1b   vc2_quad1 vss   sg13_lv_nmos  w=10u l=0.5u
xb12p  vc2_pair2 t1    vc2_quad1 vvar  sg13_lv_pmos  w=10u l=0.13u
xb13n  vc2_pair3 t1    vc2_quad1 vss   sg13_lv_nmos  w=10u l=0.5u
xb13p  vc2_pair3 t1b   vc2_quad1 vvar  sg13_lv_pmos  w=10u l=0.13u

* VC2, bit 2
xb20n  vc2_quad0 t2b   vc2_tap   vss   sg13_lv_nmos  w=10u l=0.5u
xb20p  vc2_quad0 t2    vc2_tap   vvar  sg13_lv_pmos  w=10u l=0.13u
xb21n  vc2_quad1 t2    vc2_tap   vss   sg13_lv_nmos  w=10u l=0.5u
xb21p  vc2_quad1 t2b   vc2_tap   vvar  sg13_lv_pmos  w=10u l=0.13u

* ------------------------------------------------------------------------------
* Decoupling and enable switches
* ------------------------------------------------------------------------------

* VC1 tap
xca0   vc1_tap  vss  cap_cmim  w=50u l=50u      ; 3.75 pF each, so the gate network's charge at enable takes about 2% of the 22.5 pF
xca1   vc1_tap  vss  cap_cmim  w=50u l=50u
xca2   vc1_tap  vss  cap_cmim  w=50u l=50u
xca3   vc1_tap  vss  cap_cmim  w=50u l=50u
xca4   vc1_tap  vss  cap_cmim  w=50u l=50u
xca5   vc1_tap  vss  cap_cmim  w=50u l=50u

* VC2 tap
xcb0   vc2_tap  vss  cap_cmim  w=50u l=50u
xcb1   vc2_tap  vss  cap_cmim  w=50u l=50u
xcb2   vc2_tap  vss  cap_cmim  w=50u l=50u
xcb3   vc2_tap  vss  cap_cmim  w=50u l=50u
xcb4   vc2_tap  vss  cap_cmim  w=50u l=50u
xcb5   vc2_tap  vss  cap_cmim  w=50u l=50u

* VC1 switch and pull-down
xsan   vc1_tap  enbuf  vc1  vss   sg13_lv_nmos  w=10u l=0.5u         ; as a selector stage
xsap   vc1_tap  enb    vc1  vvar  sg13_lv_pmos  w=20u l=0.13u        ; with the nMOS 0.5 kohm at ss_hot, small beside the 3 kohm gate resistor
xpa    vc1      enb    vss  vss   sg13_lv_nmos  w=4u  l=0.13u        ; empties VC and the gates in about 2 ns, so EN low stops the pair

* VC2 switch and pull-down
xsbn   vc2_tap  enbuf  vc2  vss   sg13_lv_nmos  w=10u l=0.5u
xsbp   vc2_tap  enb    vc2  vvar  sg13_lv_pmos  w=20u l=0.13u
xpb    vc2      enb    vss  vss   sg13_lv_nmos  w=4u  l=0.13u

* ripple bypass between VC1 and VC2
* The gate resistors feed tank-frequency current into vc1 and vc2 in
* antiphase, which left about 85 mV pp there at ss_hot with the switches
* alone. A MIM from vc1 to vc2 returns it, its middle a virtual ground. VC1
* and VC2 rise and fall together at each EN edge and differ only by the trim
* step, so the MIM takes no charge from the taps at either edge. Two MIMs lie
* in antiparallel, so that each net has one top plate and one bottom plate.
xcda   vc1  vc2  cap_cmim  w=18.3u l=18.3u   ; 0.5 pF each way, 1 pF across, 8 mV pp of ripple at ss_hot
xcdb   vc2  vc1  cap_cmim  w=18.3u l=18.3u

.ends vco_bias
