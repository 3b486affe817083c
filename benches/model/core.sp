model core: cgff_core between the photodiode and pa_stage1, DC loop cut at the sink gate
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp
.include @ROOT@/benches/lane_load.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
xbias vbn vbp vg2 xr vbt vbo vbs vdd 0 bias_gen

* core, booster loop closed
ipd 0 in dc 0.5m ac 1
xpd in 0 photodiode
xcore in vo y y vbn vbp vg2 xr vdd 0 cgff_core
iout 0 vo dc 0 ac 0

* replica and post-amplifier as the core's loads
xrep ref yr yr vbn vbp vg2 xr vbs vdd 0 cgff_replica
xpa1 vo ref o1p o1n vbt vdd 0 pa_stage1
xpa2 o1p o1n outp outn vbt vdd 0 pa_stage2
xload outp outn vdd_load 0 lane_load
xcw_ref ref 0 cparasitic c=8f
xcw_o1p o1p 0 cparasitic c=4f
xcw_o1n o1n 0 cparasitic c=4f
xcw_outp outp 0 cparasitic c=6f
xcw_outn outn 0 cparasitic c=6f

* DC loop with ctl cut from the sink gate
xdcl outp outn ctl gate in dcl_en vbo vbs vdd 0 dc_loop
vgate gate 0 dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sink gate search: the loop holds outp - outn at zero
set gate_low = 0.2
set gate_high = 1.1
repeat 24
  let gate_mid = ($gate_low + $gate_high) / 2
  set gate_mid = "$&gate_mid"
  alter vgate dc = $gate_mid
  op
  if v(outp) > v(outn)
    set gate_low = $gate_mid
  else
    set gate_high = $gate_mid
  end
  destroy all
end
op
let out_offset_mv = 1000 * (v(outp) - v(outn))
let gate_v = v(gate)
let in_v = v(in)
let vo_v = v(vo)
let ref_v = v(ref)
let out_cm_v = 0.5 * (v(outp) + v(outn))
echo "out_offset_mv = $&out_offset_mv"
echo "gate_v = $&gate_v"
echo "in_v = $&in_v"
echo "vo_v = $&vo_v"
echo "ref_v = $&ref_v"
echo "out_cm_v = $&out_cm_v"

* photocurrent into the input
save v(in) v(xcore.x) v(y) v(vo)
ac dec 20 10meg 40g
let vin = v(in)
let vx = v(xcore.x)
let vy = v(y)
let vo = v(vo)
wrdata core_input.txt vin vx vy vo
destroy all

* current into vo alone
alter ipd ac = 0
alter iout ac = 1
save v(vo)
ac dec 20 10meg 40g
let zout = v(vo)
wrdata core_output.txt zout
.endc
.end
