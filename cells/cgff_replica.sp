* cgff_replica: quarter-scale copy of cgff_core that sets the reference level
.subckt cgff_replica ref g1 vy vbn vbp vg2 xr vbs vdd vss

* quarter core, same units as cgff_core
* M1 has 4 fingers, a little under a quarter of the core's 18, because 5 took 2 deg from the
* replica's booster margin at ff, 0 C.
xm1 out g1 in vss sg13_lv_nmos w=8.8u l=0.13u ng=4
xm2 x vg2 in vss sg13_lv_nmos w=6u l=0.13u ng=3
xmp2 x vbp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xm3 vy x vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xm4 in vbn vss vss sg13_lv_nmos w=56u l=0.26u ng=14

* one segment each of R1 and R3, four of R2 in series
xr1 vdd out vss rppd w=2u l=8.16u b=0
xr3 vdd vy vss rppd w=2u l=8.48u b=0
xr2a x x1 vss rppd w=1u l=4.0u b=0
xr2b x1 x2 vss rppd w=1u l=4.0u b=0
xr2c x2 x3 vss rppd w=1u l=4.0u b=0
xr2d x3 xr vss rppd w=1u l=4.0u b=0

* dummy input, about 20 fF, a sixteenth of the 320 fF photodiode and pad
* The replica carries only DC, and its booster margin at ff, 0 C, 1.32 V falls as its input
* capacitance grows: 54.7 deg with this one and 52.4 deg with 40 fF, on the schematic.
* The standing sink below adds a quarter of the DC-loop sink drain.
xcdum in vss cap_cmim w=3.5u l=3.5u

* standing sink, 5 of the 20 sink units at vbs (60 uA against 240 uA)
xms in vbs vss vss sg13_lv_nmos w=10u l=0.26u ng=5

* a quarter of the pa_stage1 input on the core output, so both loops see the same output pole
xcout out vss cap_cmim w=2.1u l=2.1u

* output low-pass, 8 kohm and 3.9 pF (5.1 MHz)
* The capacitor returns to strk, which follows vdd through about the R and C of the core's
* output node, so a supply ripple reaches ref much as it reaches vo. Returned to vdd it left
* 3.5 V/V of supply gain at the lane output near 4 GHz, and to ground about 4 V/V at 14 MHz.
xrf out ref vss rppd w=1u l=30.87u b=0
xcf ref strk cap_cmim w=51u l=51u
xrtrk vdd strk vss rppd w=8u l=9.6u b=0
xctrk strk vss cap_cmim w=8.5u l=8.5u

* local decoupling, a quarter of the core's
xcd_xr xr vss cap_cmim w=40u l=40u
xcd_vg2 vg2 vss cap_cmim w=12.5u l=12.5u
xcd_vbn vbn vss cap_cmim w=12.5u l=12.5u
xcd_vbp vbp vdd cap_cmim w=12.5u l=12.5u

* wire loads
xcw_in in vss cparasitic c=3f
xcw_out out vss cparasitic c=1.5f
xcw_x x vss cparasitic c=1f
xcw_x1 x1 vss cparasitic c=0.5f
xcw_x2 x2 vss cparasitic c=0.5f
xcw_x3 x3 vss cparasitic c=0.5f
xcw_g1 g1 vss cparasitic c=1f
xcw_vy vy vss cparasitic c=1f
xcw_ref ref vss cparasitic c=5f
xcw_vg2 vg2 vss cparasitic c=3f
xcw_xr xr vss cparasitic c=3f
xcw_vbn vbn vss cparasitic c=3f
xcw_vbp vbp vss cparasitic c=3f
xcw_vbs vbs vss cparasitic c=3f
xcw_vdd vdd vss cparasitic c=5f

.ends cgff_replica
