* apptia lane with every loop cut brought out
.subckt apptia_open in outp outn dcl_en g1 vy g1r vyr ctl gate vdd vss

* bias
xbias vbn vbp vg2 xr vbt vbo vbs vdd vss bias_gen

* input core and its replica
xcore in vo g1 vy vbn vbp vg2 xr vdd vss cgff_core
xrep ref g1r vyr vbn vbp vg2 xr vbs vdd vss cgff_replica

* post-amplifier
xpa1 vo ref o1p o1n vbt vdd vss pa_stage1
xpa2 o1p o1n outp outn vbt vdd vss pa_stage2

* DC cancellation
xdcl outp outn ctl gate in dcl_en vbo vbs vdd vss dc_loop

* wire loads between blocks
* in and vo carry theirs inside cgff_core, which meets the pad and pa_stage1
* ref runs from the replica, placed beside pa_stage1
xcw_ref ref vss cparasitic c=8f
xcw_o1p o1p vss cparasitic c=4f
xcw_o1n o1n vss cparasitic c=4f
xcw_outp outp vss cparasitic c=6f
xcw_outn outn vss cparasitic c=6f
.ends apptia_open
