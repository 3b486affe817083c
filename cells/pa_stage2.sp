* pa_stage2: second post-amplifier stage, drives the lane outputs
.subckt pa_stage2 inp inn outp outn vbt vdd vss

* The inputs sit at the stage 1 output level, 0.87 V at tt and 0.89 V at ss_hot, where the
* starved stage 1 drops less. The tail keeps 0.14 to 0.15 V at tt and at both slow corners,
* 9 mV short of vdss at ss_hot. Should vo reach 0.9 V at ss_hot, stage 1 takes its full current,
* these inputs fall to 0.75 V and the tail keeps only 0.06 V.

* loads
* 287 Ohm, 0.30 V of drop at tt
xrlp vdd outp vss rppd w=2u l=1.95u b=0
xrln vdd outn vss rppd w=2u l=1.95u b=0

* input pair
* gm/ID 7.0 at 59 uA/um, 1.06 mA a side, 4.5 um fingers
xm1 outn inp tail vss sg13_lv_nmos w=18u l=0.13u ng=4
xm2 outp inn tail vss sg13_lv_nmos w=18u l=0.13u ng=4

* cross capacitors
* 38 fF, 4.5 times Cgd (8.5 fF). At the stage 1 outputs they give -35 fF of Miller capacitance
* against +25 fF from Cgd, and the 0.14 dB of peaking near 2 GHz comes from here. The size is set by
* the ff, 0 C, 1.32 V crossing with high-capacitance passives, which peaks at 0.8 dB here and at
* 2.5 dB with 6 um capacitors.
xcnp inp outp cap_cmim w=5u l=5u
xcnn inn outn cap_cmim w=5u l=5u

* tail
* vbt unit (L 0.26, 2 um fingers) at 2.2 uA/um, 2.12 mA at tt
xmtail tail vbt vss vss sg13_lv_nmos w=944u l=0.26u ng=472

* wire loads
xcw_inp inp vss cparasitic c=2f
xcw_inn inn vss cparasitic c=2f
xcw_outp outp vss cparasitic c=3f
xcw_outn outn vss cparasitic c=3f
* common source strap runs along the tail
xcw_tail tail vss cparasitic c=10f
xcw_vbt vbt vss cparasitic c=10f
.ends pa_stage2
