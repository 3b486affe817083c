* cgff_core: common-gate feedforward input core
.subckt cgff_core in out g1 vy vbn vbp vg2 xr vdd vss

* input device, 0.98 mA at tt
* gm/ID 9.4 at L 0.13, 24.7 uA/um (op at tt, 27 C). It carries a fifth more than R1's old
* 0.8 mA, so the input keeps its impedance while R1 gives up gain to the post-amplifier.
xm1 out g1 in vss sg13_lv_nmos w=39.6u l=0.13u ng=18

* pass device, 0.87 mA at tt
* gm/ID 8.2 at L 0.13, 36 uA/um (op at tt, 27 C)
xm2 x vg2 in vss sg13_lv_nmos w=24u l=0.13u ng=12

* supply of M2, 16 units of the vbp line
* gm/ID 7 at L 0.13, 22 uA/um (pmos_l0.13_vsb0 tt27 table)
xmp2 x vbp vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16

* booster, 0.87 mA at tt, 1.5 um fingers so that the quarter replica and the xr copy share the unit
* gm/ID 6.3 at L 0.13, 72 uA/um (op at tt, 27 C)
xm3 vy x vss vss sg13_lv_nmos w=12u l=0.13u ng=8

* current source, 54 units of the vbn line in 4 um fingers, 1.60 mA at tt
* Two units short of four replicas, so the DC loop's sink keeps 52 uA on the schematics and
* 43 uA drawn (mean less 3 sigma, row sink_dark_range) in the dark at ss, 0 C. At 56 units it
* kept 8.5 uA on the schematics, before stage 1's gain was lowered.
* gm/ID 13 at L 0.26, 7.4 uA/um, so that its Vdsat fits under in = 0.24 V at ss, 85 C
xm4 in vbn vss vss sg13_lv_nmos w=216u l=0.26u ng=54

* R1, 272 ohm from four 1090 ohm segments, a 0.27 V drop at tt
* Gain placed here costs the most bandwidth, because vo carries M1's drain and stage 1's input.
xr1a vdd out vss rppd w=2u l=8.16u b=0
xr1b vdd out vss rppd w=2u l=8.16u b=0
xr1c vdd out vss rppd w=2u l=8.16u b=0
xr1d vdd out vss rppd w=2u l=8.16u b=0

* R2, 1.1 kohm to the decoupled copy of x, so it carries little DC
* It sets A2, trimmed for the booster margin at ff, 0 C: 49.3 deg at 1.2 kohm and 51.2 deg
* here, on the schematic.
xr2 x xr vss rppd w=1u l=4.0u b=0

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
