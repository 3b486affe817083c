apptia power: supply power of each block at 0.5 mA, loops closed
.include photodiode.sp
.include lane_load.sp

* The lane is wired here block by block as in apptia_open, with its loops tied as in apptia,
* because each block's vdd pin takes its own 0 V source for its current.
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m
xpd in 0 photodiode
xload outp outn vdd_load 0 lane_load

* supply split
vsense_core vdd vdd_core 0
vsense_replica vdd vdd_replica 0
vsense_pa1 vdd vdd_pa1 0
vsense_pa2 vdd vdd_pa2 0
vsense_dcloop vdd vdd_dcloop 0
vsense_bias vdd vdd_bias 0

* lane
xbias vbn vbp vg2 xr vbt vbo vbs vdd_bias 0 bias_gen
xcore in vo g1 g1 vbn vbp vg2 xr vdd_core 0 cgff_core
xrep ref g1r g1r vbn vbp vg2 xr vbs vdd_replica 0 cgff_replica
xpa1 vo ref o1p o1n vbt vdd_pa1 0 pa_stage1
xpa2 o1p o1n outp outn vbt vdd_pa2 0 pa_stage2
xdcl outp outn gate gate in dcl_en vbo vbs vdd_dcloop 0 dc_loop

* wire loads between blocks
xcw_ref ref 0 cparasitic c=8f
xcw_o1p o1p 0 cparasitic c=4f
xcw_o1n o1n 0 cparasitic c=4f
xcw_outp outp 0 cparasitic c=6f
xcw_outn outn 0 cparasitic c=6f

.control
set num_threads=1
op

* power of each block, mW
let power_core_mw = v(vdd) * i(vsense_core) * 1000
let power_replica_mw = v(vdd) * i(vsense_replica) * 1000
let power_pa1_mw = v(vdd) * i(vsense_pa1) * 1000
let power_pa2_mw = v(vdd) * i(vsense_pa2) * 1000
let power_dcloop_mw = v(vdd) * i(vsense_dcloop) * 1000
let power_bias_mw = v(vdd) * i(vsense_bias) * 1000
let power_total_mw = -v(vdd) * i(vdd) * 1000
echo "power_core_mw = $&power_core_mw"
echo "power_replica_mw = $&power_replica_mw"
echo "power_pa1_mw = $&power_pa1_mw"
echo "power_pa2_mw = $&power_pa2_mw"
echo "power_dcloop_mw = $&power_dcloop_mw"
echo "power_bias_mw = $&power_bias_mw"
echo "power_total_mw = $&power_total_mw"
.endc
.end
