* bias_gen: beta multiplier, start-up, mirrors and filtered bias lines

.subckt bias_gen vbn vbp vg2 xr vbt vbo vbs vdd vss

* beta multiplier
* The weak-inversion pair is pMOS because its gm/gds stays above 200 there, against
* about 30 for the nMOS. I R = n Vt ln 8 with an rsil resistor, whose +3100 ppm/K nearly
* cancels Vt's +3300 ppm/K, so the current hardly moves with temperature. Each drop I R on
* an rppd load then moves by about 4 % over the resistor corners and 3 % over 0 to 85 C,
* which leaves the post-amplifier its headroom at 85 C.
* 10 uA in 64 um, 0.16 uA/um: gm/ID 24.6 (pmos_l0.5 tt27)
xmp1 gp gp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
* eight MP1 units, bulk on its own source so n matches MP1
xmp2 nd gp rs rs sg13_lv_pmos w=512u l=0.5u ng=128
* 8.1 kOhm of rsil: 10 uA at 27 C
xrref vdd rs vss rsil w=0.5u l=59u b=9
* strong inversion at L=4u (gm/ID near 7) keeps MN1 within 6% of MN2, drains 0.4 V apart.
* Four units of 2.5 uA each, the unit every mirror below copies.
xmn2 nd nd vss vss sg13_lv_nmos w=4u l=4u ng=4
xmn1 gp nd vss vss sg13_lv_nmos w=4u l=4u ng=4

* start-up
* MD has vdd on its gate and 0 V on its source only while the lines are dead, so it
* holds x low and MS1 injects into nd. Once running, MD sees vdd less the vbp and
* vbn diode drops, below threshold, and PK pulls x to vdd. The start-up then draws
* pA at 27 C and under 10 nA at ff, 85 C, 1.32 V.
* 16 uA of injection with x at 0 V
xms1 nd x vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
* one master unit, 5 uA against MD
xmpk x pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* narrow and long, to keep its weak conduction at ff, 1.32 V small
xmd x pdiode nbdiode vss sg13_lv_nmos w=0.15u l=8u ng=1

* pMOS master
* two MN units, 5 uA
xmn3 pm nd vss vss sg13_lv_nmos w=2u l=4u ng=2
* master unit, one 2u finger at L=1u carrying 5 uA: 2.5 uA/um, gm/ID 7.8 (pmos_l1 tt27)
xmpm pm pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* line vbn
* 13 master units into two 4u fingers at L=0.26u: 8 uA/um, gm/ID 13 (nmos_l0.26 tt27),
* for M4's low Vdsat at ss_hot
xmpn nbdiode pm vdd vdd sg13_lv_pmos w=26u l=1u ng=13
xdn nbdiode nbdiode vss vss sg13_lv_nmos w=8u l=0.26u ng=2
* 500 kOhm and 3 pF: 106 kHz, under the 0.3 MHz low cutoff
xrfn nbdiode vbn vss rppd w=0.5u l=48u b=19
xcfn vbn vss cap_cmim w=44.7u l=44.7u

* line vbt
* ten 0.95 master units into two 8u fingers at L=0.26u: 3 uA/um, where the post-amplifier
* tails keep a Vdsat near 0.13 V
xmpt ntdiode pm vdd vdd sg13_lv_pmos w=19u l=1u ng=10
xdt ntdiode ntdiode vss vss sg13_lv_nmos w=16u l=0.26u ng=2
xrft ntdiode vbt vss rppd w=0.5u l=48u b=19
xcft vbt vss cap_cmim w=44.7u l=44.7u

* line vbp
* 25 MN units, 60 uA out of one 2.5u finger at L=0.13u: 24 uA/um, which keeps Mp2's Vdsat
* under vdd - x at ss, 85 C
xmnp pdiode nd vss vss sg13_lv_nmos w=25u l=4u ng=25
xdp pdiode pdiode vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1
xrfp pdiode vbp vss rppd w=0.5u l=48u b=19
* returned to vdd, the source of every vbp consumer
xcfp vbp vdd cap_cmim w=44.7u l=44.7u

* line vbo
* one master unit into 25 fingers of 1u at L=2u: 0.2 uA a finger
xmpo nodiode pm vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xdo nodiode nodiode vss vss sg13_lv_nmos w=25u l=2u ng=25
xrfo nodiode vbo vss rppd w=0.5u l=48u b=19
xcfo vbo vss cap_cmim w=44.7u l=44.7u

* line vbs
* three master units into a 2.5u diode finger (L=0.26u), 12 uA a 2u sink finger, so the
* 20-finger sink stands at 240 uA. The dark sink current spreads with a sigma of 36 to 67 uA over 30 samples, and
* mean less 3 sigma must stay above zero at every corner.
xmps nsdiode pm vdd vdd sg13_lv_pmos w=6u l=1u ng=3
xds nsdiode nsdiode vss vss sg13_lv_nmos w=2.5u l=0.26u ng=1
xrfs nsdiode vbs vss rppd w=0.5u l=48u b=19
xcfs vbs vss cap_cmim w=44.7u l=44.7u

* xr and vg2 levels
* XQ is a copy of M3 (two 1.5u fingers at L=0.13u) on two vbp units, so xr sits at M3's
* gate level.
xmpx xq vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xm3d xq xq vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* vg2 from a divider between vdd and xq, 0.58 of the way up. Then in = x + 0.58 (vdd - x) - Vgs2,
* which sits near 0.24 V at 1.08 V, where M4 needs it low, and follows the supply up to where
* M2 still has its Vdsat across it at ff, 85 C, 1.32 V. x and Vgs2 hardly move with temperature
* at their densities, so in does not either. The R3 drop, and so I3, is what is left.
xrga vdd gq vss rppd w=0.5u l=55.2u b=0
xrgb gq xq vss rppd w=0.5u l=100u b=0
xrfx xq xr vss rppd w=0.5u l=39.11u b=0
xrfg gq vg2 vss rppd w=0.5u l=39.11u b=0

* wire loads
xcw_gp gp vss cparasitic c=3f
xcw_nd nd vss cparasitic c=4f
xcw_rs rs vss cparasitic c=2f
xcw_x x vss cparasitic c=1f
xcw_pm pm vss cparasitic c=6f
xcw_nbdiode nbdiode vss cparasitic c=3f
xcw_ntdiode ntdiode vss cparasitic c=3f
xcw_pdiode pdiode vss cparasitic c=3f
xcw_nodiode nodiode vss cparasitic c=2f
xcw_nsdiode nsdiode vss cparasitic c=2f
xcw_xq xq vss cparasitic c=2f
xcw_gq gq vss cparasitic c=2f
* bias lines run across the lane
xcw_vbn vbn vss cparasitic c=30f
xcw_vbt vbt vss cparasitic c=30f
xcw_vbp vbp vss cparasitic c=30f
xcw_vbo vbo vss cparasitic c=20f
xcw_vbs vbs vss cparasitic c=20f
xcw_xr xr vss cparasitic c=30f
xcw_vg2 vg2 vss cparasitic c=30f

.ends bias_gen
