* pa_stage2: second post-amplifier stage, drives the lane outputs
.subckt pa_stage2 inp inn outp outn vbt vdd vss

* The inputs sit at the stage 1 output level, 0.25 V under vdd at tt, so the pair and its
* tail face the same stack as stage 1. The outputs drop further (0.37 V at tt) and reach
* 0.77 V at ss, 85 C, which the DC loop's OTA takes but the next stage's copy of pa_stage1
* does not quite: its tail sits in triode there. The stage runs at 2.7 mA with low loads,
* because current here buys gain at almost no bandwidth, and the outputs carry the next
* stage and the DC loop's sensing.

* loads
* 281 Ohm, 0.37 V of drop at tt
xrlp vdd outp vss rppd w=2u l=1.9u b=0
xrln vdd outn vss rppd w=2u l=1.9u b=0

* input pair
* 1.35 mA a side at tt, 49 uA/um, 2.5 um fingers
xm1 outn inp tail vss sg13_lv_nmos w=27.5u l=0.13u ng=11
xm2 outp inn tail vss sg13_lv_nmos w=27.5u l=0.13u ng=11

* cross capacitors
* 41 fF, 3.4 times the pair's 12 fF of Cgd (op at tt). The stage 1 outputs see a negative
* capacitance that takes back part of this pair's Cgs as well as its Miller part, while each
* output carries about half the capacitor. 43 fF gave 5.04 GHz at ss, 85 C against 5.02 GHz
* here, but took the jitter at ss, 0 C from 16.4 to 17.1 ps.
xcnp inp outp cap_cmim w=5.15u l=5.15u
xcnn inn outn cap_cmim w=5.15u l=5.15u

* tail
* vbt unit (L 0.26, 8 um fingers) at 2.5 uA/um, 2.7 mA at tt
xmtail tail vbt vss vss sg13_lv_nmos w=1040u l=0.26u ng=130

* wire loads
xcw_inp inp vss cparasitic c=2f
xcw_inn inn vss cparasitic c=2f
xcw_outp outp vss cparasitic c=3f
xcw_outn outn vss cparasitic c=3f
* common source strap runs along the tail
xcw_tail tail vss cparasitic c=10f
xcw_vbt vbt vss cparasitic c=10f
.ends pa_stage2
