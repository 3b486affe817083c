* cgff_core: common-gate feedforward input core
.subckt cgff_core in out g1 vy vbn vbp vg2 xr vdd vss

* input device, 0.80 mA at tt
* gm/ID 9.7 at L 0.13, 22.8 uA/um (nmos_l0.13_vsb0.25 tt27 table), fT 26 GHz
xm1 out g1 in vss sg13_lv_nmos w=35.2u l=0.13u ng=16

* pass device, 0.90 mA
* gm/ID 8.0 at L 0.13, 37.7 uA/um (nmos_l0.13_vsb0.25 tt27 table), fT 36 GHz
xm2 x vg2 in vss sg13_lv_nmos w=24u l=0.13u ng=12

* supply of M2, 16 units of the vbp line
* gm/ID 7 at L 0.13, 22 uA/um (pmos_l0.13_vsb0 tt27 table)
xmp2 x vbp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* booster, 0.90 mA at tt, 1.5 um fingers so that the quarter replica and the xr copy share the unit
* gm/ID 6.2 at L 0.13, 75 uA/um (nmos_l0.13_vsb0 tt27 table), fT 50 GHz
xm3 vy x vss vss sg13_lv_nmos w=12u l=0.13u ng=8

* current source, 48 units of the vbn line in 4 um fingers, 1.41 mA at tt
* The 240 uA standing sink adds to I1, so M4 stays a few units short of the I1 budget,
* which keeps vo high enough for the pa_stage1 tail at ss, 85 C.
* gm/ID 13 at L 0.26, 7.3 uA/um, so that its Vdsat fits under in = 0.23 V at ss, 85 C
xm4 in vbn vss vss sg13_lv_nmos w=192u l=0.26u ng=48

* R1, 300 ohm from four 1200 ohm segments, a 0.24 V drop at tt
xr1a vdd out vss rppd w=2u l=9.6u b=0
xr1b vdd out vss rppd w=2u l=9.6u b=0
xr1c vdd out vss rppd w=2u l=9.6u b=0
xr1d vdd out vss rppd w=2u l=9.6u b=0

* R2, 1.35 kohm to the decoupled copy of x, so it carries little DC
xr2 x xr vss rppd w=1u l=4.98u b=0

* R3, 283 ohm from four 1132 ohm segments
xr3a vdd vy vss rppd w=2u l=8.48u b=0
xr3b vdd vy vss rppd w=2u l=8.48u b=0
xr3c vdd vy vss rppd w=2u l=8.48u b=0
xr3d vdd vy vss rppd w=2u l=8.48u b=0

* local decoupling
* The signal current of R2 returns through xr, so this cap places the low-frequency
* step of the loop gain below 10 MHz. It is two halves, because one MIM may not exceed
* 5625 um2.
xcd_xra xr vss cap_cmim w=80u l=40u
xcd_xrb xr vss cap_cmim w=80u l=40u
xcd_vg2 vg2 vss cap_cmim w=25u l=25u
xcd_vbn vbn vss cap_cmim w=25u l=25u
xcd_vbp vbp vdd cap_cmim w=25u l=25u

.ends cgff_core
