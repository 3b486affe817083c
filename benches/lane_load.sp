* next-stage load: a pa_stage1 copy with its own bias on its own supply
.subckt lane_load outp outn vdd_load vss
xbias_load vbn vbp vg2 xr vbt vbo vbs vdd_load vss bias_gen
xstage_load outp outn load_outp load_outn vbt vdd_load vss pa_stage1
.ends lane_load
