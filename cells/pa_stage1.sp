* pa_stage1: first post-amplifier stage, core output against the replica reference
.subckt pa_stage1 inp inn outp outn vbt vdd vss

* Headroom at the core's output level (vdd - 0.30 V x T/300 K), from .op in the pa_stage bench.
*   corner   vo     pair Vgs  tail Vds  tail vdss  tail I   gain
*   tt       0.900  0.760     0.140     0.132      1.80 mA  1.90
*   ss_cold  0.807  0.737     0.070     0.115      1.04 mA  1.60
*   ss_hot   0.722  0.685     0.037     0.148      0.95 mA  1.37
*   ff_cold  1.050  0.781     0.266     0.126      2.46 mA  2.08
* The tail saturates for vo above 0.90 V and the gain stays within 0.5 dB of its plateau down
* to vo = 0.84 V at tt and at ss_hot. Below that the pair sets the current, so the slow
* corners run starved. A saturated tail at vo = 0.72 V (ss_hot) needs a pair Vgs of 0.60 V,
* which is 20 uA/um at L 0.26 or 13 uA/um at L 0.13, so 100 to 120 fF of gate a side for the
* 1.07 mA a side that the tail asks for there. The load copy of this cell would put that on
* stage 2, so we keep L 0.13 and let stage 2 and the ss resistor corner carry the slow-corner gain.

* loads
* 371 Ohm
xrlp vdd outp vss rppd w=2u l=2.6u b=0
xrln vdd outn vss rppd w=2u l=2.6u b=0

* input pair
* gm/ID 6.3 at 75 uA/um, 0.9 mA a side. Wide fingers lower Vgs at the same fT (16 mV from
* 2 um to 4 um at 40 uA/um), while 1 um fingers lose 12% of gm.
xm1 outn inp tail vss sg13_lv_nmos w=12u l=0.13u ng=4
xm2 outp inn tail vss sg13_lv_nmos w=12u l=0.13u ng=4

* cross capacitors
* 20 fF, 3.6 times Cgd (5.6 fF). Driven differentially, as in the load copy, the input then
* sees a net Miller capacitance near zero instead of 16 fF, which unloads the stage in front.
* With inn held by the replica filter, inp sees only 5% of this capacitor.
xcnp inp outp cap_cmim w=3.6u l=3.6u
xcnn inn outn cap_cmim w=3.6u l=3.6u

* tail
* vbt unit (L 0.26, 2 um fingers) at 2.2 uA/um, 1.80 mA at tt
xmtail tail vbt vss vss sg13_lv_nmos w=820u l=0.26u ng=410

* wire loads
xcw_inp inp vss cparasitic c=2f
xcw_inn inn vss cparasitic c=2f
* outputs also carry the capacitor bottom plates
xcw_outp outp vss cparasitic c=3f
xcw_outn outn vss cparasitic c=3f
* common source strap runs along the tail
xcw_tail tail vss cparasitic c=10f
xcw_vbt vbt vss cparasitic c=10f
.ends pa_stage1
