* pa_stage1: first post-amplifier stage, core output against the replica reference
.subckt pa_stage1 inp inn outp outn vbt vdd vss

* At 1.08 V the load drop, the pair's Vgs and the tail's Vdsat must all fit under vo, which
* sits 0.22 to 0.32 V under vdd. The pair runs at 47 uA/um, which leaves the
* tail 23 mV past its Vdsat at ss, 85 C (row headroom_vo). The stage is small on purpose,
* because its input hangs on vo, the lane's slowest node, and stage 2 carries the gain. The
* next stage is a copy of this one, so the same input capacitance also loads stage 2.

* loads
* 384 Ohm, 0.25 V of drop at tt
* A lower gain here lightens both vo and stage 2's outputs, through the Miller part of this
* pair's input and of the next stage's copy of it.
xrlp vdd outp vss rppd w=2u l=2.7u b=0
xrln vdd outn vss rppd w=2u l=2.7u b=0

* input pair
* 0.64 mA a side at tt in 3.4 um fingers
* Four fingers a side rather than eight take about 13 mV less Vgs at ss, 85 C and fewer
* finger edges in the extracted netlist, which gave 0.22 dB of gain.
* No cross capacitors. inn sits on the replica's filtered level, so the stage is driven from
* one side, where a capacitor from inp to outp sees almost no swing across it and the one at
* inn only loads outn.
xm1 outn inp tail vss sg13_lv_nmos w=13.6u l=0.13u ng=4
xm2 outp inn tail vss sg13_lv_nmos w=13.6u l=0.13u ng=4

* tail
* vbt unit (L 0.26, 8 um fingers) at 2.5 uA/um, 1.29 mA at tt. Wide fingers keep the extracted
* netlist, which has a device for every finger, small enough for the eye runs.
xmtail tail vbt vss vss sg13_lv_nmos w=496u l=0.26u ng=62

.ends pa_stage1
