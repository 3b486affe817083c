* pa_stage2: second post-amplifier stage, drives the lane outputs
.subckt pa_stage2 inp inn outp outn vbt vdd vss

* The inputs sit at the stage 1 output level, 0.17 V under vdd at tt, so the pair and its
* tail face the same stack as stage 1. The outputs can drop further (0.3 V at tt), because the
* DC loop's OTA and the next stage's pair take them down to about 0.8 V at 1.08 V.

* loads
* 330 Ohm, 0.29 V of drop at tt
xrlp vdd outp vss rppd w=2u l=2.3u b=0
xrln vdd outn vss rppd w=2u l=2.3u b=0

* input pair
* 0.87 mA a side at tt, 43 uA/um (gm/ID near 7.5), 2.5 um fingers
xm1 outn inp tail vss sg13_lv_nmos w=20u l=0.13u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=20u l=0.13u ng=8

* cross capacitors
* 32 fF, 3.5 times Cgd (9 fF), so the stage 1 outputs see a negative Miller capacitance. Larger
* ones peak the lane above 1.5 dB at ff, 0 C, 1.32 V.
xcnp inp outp cap_cmim w=4.6u l=4.6u
xcnn inn outn cap_cmim w=4.6u l=4.6u

* tail
* vbt unit (L 0.26, 8 um fingers) at 2.2 uA/um, 1.74 mA at tt
xmtail tail vbt vss vss sg13_lv_nmos w=752u l=0.26u ng=94

* wire loads
xcw_inp inp vss cparasitic c=2f
xcw_inn inn vss cparasitic c=2f
xcw_outp outp vss cparasitic c=3f
xcw_outn outn vss cparasitic c=3f
* common source strap runs along the tail
xcw_tail tail vss cparasitic c=10f
xcw_vbt vbt vss cparasitic c=10f
.ends pa_stage2
