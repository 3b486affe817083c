* pa_stage2: second post-amplifier stage, drives the lane outputs
.subckt pa_stage2 inp inn outp outn vbt vdd vss

* The inputs sit at the stage 1 output level, 0.27 V under vdd at tt, so the pair and its
* tail face the same stack as stage 1. The outputs can drop further (0.35 V at tt), because the
* DC loop's OTA and the next stage's pair take them down to about 0.8 V at 1.08 V. The stage
* runs at 2.4 mA with low loads, because a lower load is cheaper in bandwidth here than a
* higher R1 in the core, and the outputs carry the next stage and the DC loop's sensing.

* loads
* 291 Ohm, 0.35 V of drop at tt
xrlp vdd outp vss rppd w=2u l=1.98u b=0
xrln vdd outn vss rppd w=2u l=1.98u b=0

* input pair
* 1.2 mA a side at tt, 48 uA/um, 2.5 um fingers
xm1 outn inp tail vss sg13_lv_nmos w=25u l=0.13u ng=10
xm2 outp inn tail vss sg13_lv_nmos w=25u l=0.13u ng=10

* cross capacitors
* 32 fF, about three times Cgd, so the stage 1 outputs see a negative Miller capacitance.
* 35 fF gave the extracted lane 5.12 GHz at ss, 85 C against 5.09 GHz, but 1.77 dB of peaking
* at ff, 0 C, 1.32 V with high-value passives (1.26 dB here) and 1.4 ps more jitter at ss.
xcnp inp outp cap_cmim w=4.6u l=4.6u
xcnn inn outn cap_cmim w=4.6u l=4.6u

* tail
* vbt unit (L 0.26, 8 um fingers) at 2.5 uA/um, 2.4 mA at tt
xmtail tail vbt vss vss sg13_lv_nmos w=944u l=0.26u ng=118

* wire loads
xcw_inp inp vss cparasitic c=2f
xcw_inn inn vss cparasitic c=2f
xcw_outp outp vss cparasitic c=3f
xcw_outn outn vss cparasitic c=3f
* common source strap runs along the tail
xcw_tail tail vss cparasitic c=10f
xcw_vbt vbt vss cparasitic c=10f
.ends pa_stage2
