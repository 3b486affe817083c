* next-stage load: a pa_stage1 copy with its own bias on its own supply

* The copy is the cell as it ships, with no cross capacitors. Driven from both sides, its
* pair's Miller capacitance loads each output in full. At ss, 85 C the outputs sit near
* 0.77 V, about 80 mV under the core's vo level, so the copy's tail is 35 mV short of
* saturation and it runs at 89 % of stage 1's current.
.subckt lane_load outp outn vdd_load vss
xbias_load vbn vbp vg2 xr vbt vbo vbs vdd_load vss bias_gen
xstage_load outp outn load_outp load_outn vbt vdd_load vss pa_stage1
.ends lane_load
