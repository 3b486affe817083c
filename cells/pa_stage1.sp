* pa_stage1: first post-amplifier stage, core output against the replica reference
.subckt pa_stage1 inp inn outp outn vbt vdd vss

* At 1.08 V the load drop, the pair's Vgs and the tail's Vdsat must all fit under vo, which
* sits 0.2 to 0.26 V under vdd. The pair runs at 40 uA/um (gm/ID near 7.5) and the loads
* drop 0.16 V, which leaves the tail 27 mV past its Vdsat at ss, 85 C (row headroom_vo) and
* stage 2's tail 10 mV (row headroom_o1). The gain is about 2 a stage.

* loads
* 330 Ohm
xrlp vdd outp vss rppd w=2u l=2.25u b=0
xrln vdd outn vss rppd w=2u l=2.25u b=0

* input pair
* 0.72 mA a side at tt in 2.25 um fingers. Wide fingers lower Vgs at the same fT (16 mV from
* 2 um to 4 um at 40 uA/um), while 1 um fingers lose 12% of gm.
xm1 outn inp tail vss sg13_lv_nmos w=18u l=0.13u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=18u l=0.13u ng=8

* cross capacitors
* 25 fF, three times Cgd (8 fF). Driven differentially, as in the load copy, the input then
* sees a net Miller capacitance near zero, which unloads the stage in front. With inn held by
* the replica filter, inp sees only 5% of this capacitor. Without them the lane lost 0.6 GHz.
xcnp inp outp cap_cmim w=4.1u l=4.1u
xcnn inn outn cap_cmim w=4.1u l=4.1u

* tail
* vbt unit (L 0.26, 8 um fingers) at 2.2 uA/um, 1.44 mA at tt. Wide fingers keep the extracted
* netlist, which has a device for every finger, small enough for the eye runs.
xmtail tail vbt vss vss sg13_lv_nmos w=656u l=0.26u ng=82

.ends pa_stage1
