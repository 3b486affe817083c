model pa: gain and pole of each post-amplifier stage at the lane's levels
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lane_load.sp

.param vo_level = 0.9
.param in_level = 0.25
@PARAMS@

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
xbias vbn vbp vg2 xr vbt vbo vbs vdd 0 bias_gen

* stage 1 driven at the core's level, against the replica
* ref is no AC ground at GHz (its filter capacitor returns to strk, which is tied to vdd
* and vss through some hundred ohms), so the replica itself drives it.
vvo vo 0 dc {vo_level} ac 1
xrep ref yr yr vbn vbp vg2 xr vbs vdd 0 cgff_replica
xcw_ref ref 0 cparasitic c=8f

xpa1 vo ref o1p o1n vbt vdd 0 pa_stage1
xpa2 o1p o1n outp outn vbt vdd 0 pa_stage2
xload outp outn vdd_load 0 lane_load
xcw_o1p o1p 0 cparasitic c=4f
xcw_o1n o1n 0 cparasitic c=4f
xcw_outp outp 0 cparasitic c=6f
xcw_outn outn 0 cparasitic c=6f

* DC loop sense inputs, loop open
vin isink 0 dc {in_level}
xdcl outp outn ctl ctl isink 0 vbo vbs vdd 0 dc_loop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_cm_v = 0.5 * (v(outp) + v(outn))
echo "out_cm_v = $&out_cm_v"
save v(o1p) v(o1n) v(outp) v(outn)
ac dec 20 10meg 40g
let o1 = v(o1p) - v(o1n)
let o2 = v(outp) - v(outn)
wrdata pa.txt o1 o2
.endc
.end
