* pa_stage1: first post-amplifier stage, core output against the replica reference
.subckt pa_stage1 inp inn outp outn vbt vdd vss

* At 1.08 V the load drop, the pair's Vgs and the tail's Vdsat must all fit under vo, which
* sits 0.22 to 0.33 V under vdd. The pair runs at 47 uA/um, which leaves the
* tail 9 mV past its Vdsat at ss, 85 C (row headroom_vo). The stage is small on purpose,
* because its input hangs on vo, the lane's slowest node, and stage 2 carries the gain.

* loads
* 423 Ohm, 0.27 V of drop at tt
xrlp vdd outp vss rppd w=2u l=3.0u b=0
xrln vdd outn vss rppd w=2u l=3.0u b=0

* input pair
* 0.63 mA a side at tt in 1.7 um fingers
* No cross capacitors. inn sits on the replica's filtered level, so the stage is driven from
* one side, where a capacitor from inp to outp sees almost no swing across it and the one at
* inn only loads outn.
xm1 outn inp tail vss sg13_lv_nmos w=13.6u l=0.13u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=13.6u l=0.13u ng=8

* tail
* vbt unit (L 0.26, 8 um fingers) at 2.5 uA/um, 1.27 mA at tt. Wide fingers keep the extracted
* netlist, which has a device for every finger, small enough for the eye runs.
xmtail tail vbt vss vss sg13_lv_nmos w=496u l=0.26u ng=62

.ends pa_stage1
