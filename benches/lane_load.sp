* next-stage load: a pa_stage1 copy with its own bias on its own supply

* next stage's input
* It is driven from both sides, so it carries 18 fF cross capacitors, three times the 6 fF
* Cgd of its 13.6 um pair, which leave its differential input about 2 fF at a gain of 1.8.
* The lane's own stage 1 is driven from one side, where they only add capacitance, and has
* none.
.subckt next_stage inp inn outp outn vbt vdd vss
xstage inp inn outp outn vbt vdd vss pa_stage1
xcnp inp outp cap_cmim w=3.5u l=3.5u
xcnn inn outn cap_cmim w=3.5u l=3.5u
.ends next_stage

.subckt lane_load outp outn vdd_load vss
xbias_load vbn vbp vg2 xr vbt vbo vbs vdd_load vss bias_gen
xstage_load outp outn load_outp load_outn vbt vdd_load vss next_stage
.ends lane_load
