* cgff_core: common-gate feedforward input core
.subckt cgff_core in out g1 vy vbn vbp vg2 xr vdd vss

* input device, 0.80 mA at tt
* gm/ID 9.7 at L 0.13, 22.8 uA/um (nmos_l0.13_vsb0.25 tt27 table), fT 26 GHz
xm1 out g1 in vss sg13_lv_nmos w=35.2u l=0.13u ng=16

* pass device, 0.90 mA
* gm/ID 8.0 at L 0.13, 37.7 uA/um (nmos_l0.13_vsb0.25 tt27 table), fT 36 GHz
xm2 x vg2 in vss sg13_lv_nmos w=24u l=0.13u ng=12

* supply of M2, 16 units of the vbp line
* gm/ID 6.4 at L 0.13, 28 uA/um (pmos_l0.13_vsb0 tt27 table)
xmp2 x vbp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16

* booster, 0.76 mA, 1.5 um fingers so that the quarter replica and the xr copy share the unit
* gm/ID 6.7 at L 0.13, 64 uA/um (nmos_l0.13_vsb0 tt27 table), fT 46 GHz
xm3 vy x vss vss sg13_lv_nmos w=12u l=0.13u ng=8

* current source, 52 units of the vbn line, 1.54 mA
* The 160 uA standing sink adds to I1, so M4 stays a few units short of the I1 budget,
* which keeps vo high enough for the pa_stage1 tail at tt.
* gm/ID 10 at L 0.26, 14.6 uA/um (nmos_l0.26_vsb0 tt27 table), for its low Vdsat at ss_hot
xm4 in vbn vss vss sg13_lv_nmos w=104u l=0.26u ng=52

* R1, 346 ohm from four 1385 ohm segments
xr1a vdd out vss rppd w=2u l=10.45u b=0
xr1b vdd out vss rppd w=2u l=10.45u b=0
xr1c vdd out vss rppd w=2u l=10.45u b=0
xr1d vdd out vss rppd w=2u l=10.45u b=0

* R2, 1.35 kohm to the decoupled copy of x, so it carries no DC
xr2 x xr vss rppd w=1u l=4.98u b=0

* R3, 283 ohm from four 1132 ohm segments
xr3a vdd vy vss rppd w=2u l=8.48u b=0
xr3b vdd vy vss rppd w=2u l=8.48u b=0
xr3c vdd vy vss rppd w=2u l=8.48u b=0
xr3d vdd vy vss rppd w=2u l=8.48u b=0

* local decoupling
* The signal current of R2 returns through xr, so this cap places the low-frequency
* step of the loop gain below 10 MHz.
xcd_xr xr vss cap_cmim w=80u l=80u
xcd_vg2 vg2 vss cap_cmim w=25u l=25u
xcd_vbn vbn vss cap_cmim w=25u l=25u
xcd_vbp vbp vdd cap_cmim w=25u l=25u

* wire loads
* in: short wide net to the pad
xcw_in in vss cparasitic c=8f
* out: run to pa_stage1
xcw_out out vss cparasitic c=5f
xcw_x x vss cparasitic c=3f
* g1 and vy sit side by side
xcw_g1 g1 vss cparasitic c=3f
xcw_vy vy vss cparasitic c=4f
* bias lines and supply cross the block
xcw_vg2 vg2 vss cparasitic c=5f
xcw_xr xr vss cparasitic c=5f
xcw_vbn vbn vss cparasitic c=5f
xcw_vbp vbp vss cparasitic c=5f
xcw_vdd vdd vss cparasitic c=10f

.ends cgff_core
