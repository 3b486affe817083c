* pa_stage: post-amplifier stages in cascade, gain, bandwidth and tail headroom
.include ../cells/pa_stage1.sp
.include ../cells/pa_stage2.sp
.include ../cells/bias_gen.sp
.include lane_load.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* lane bias
xbias vbn vbp vg2 xr vbt vbo vbs vdd 0 bias_gen

* core output and replica reference at vdd less I1 R1, which the lane holds at 0.20 to 0.33 V
* (`op`). 0.24 V lies above the slow corners' 0.20 to 0.22 V, where the tails are tightest.
vvo vdd vo_level dc 0.24
vsig src vo_level dc 0 ac 1
* R1 of the core, its four segments as one
xrsrc src vo 0 rppd w=8u l=8.16u b=0
* replica output filter, 8 kOhm and 3.9 pF
xrref vo_level ref 0 rppd w=1u l=30.87u b=0
xcref ref 0 cap_cmim w=51u l=51u

* stages under test
xpa1 vo ref o1p o1n vbt vdd 0 pa_stage1
xpa2 o1p o1n outp outn vbt vdd 0 pa_stage2

* load: next-stage copy on its own supply
xload outp outn vdd_load 0 lane_load

* DC loop sense filter inputs
* The first resistor and capacitor of each filter, as drawn in dc_loop, with its 2 fF stub. The
* rppd puts about 4 fF on the output and hides the rest of the filter at these frequencies.
xrsense_p outp sense_p 0 rppd w=0.5u l=38.8u b=1
xcsense_p sense_p 0 cap_cmim w=11u l=11u
xrsense_n outn sense_n 0 rppd w=0.5u l=38.8u b=1
xcsense_n sense_n 0 cap_cmim w=11u l=11u
xcw_sense_p outp 0 cparasitic c=2f
xcw_sense_n outn 0 cparasitic c=2f

* wire loads between blocks
xcw_vo vo 0 cparasitic c=5f
xcw_ref ref 0 cparasitic c=8f
xcw_o1p o1p 0 cparasitic c=4f
xcw_o1n o1n 0 cparasitic c=4f
xcw_outp outp 0 cparasitic c=6f
xcw_outn outn 0 cparasitic c=6f

.control
set num_threads=1

op
let vds1 = @n.xpa1.xmtail.nsg13_lv_nmos[vds]
let vdsat1 = @n.xpa1.xmtail.nsg13_lv_nmos[vdss]
let vds2 = @n.xpa2.xmtail.nsg13_lv_nmos[vds]
let vdsat2 = @n.xpa2.xmtail.nsg13_lv_nmos[vdss]
let margin1 = 1000 * (vds1 - vdsat1)
let margin2 = 1000 * (vds2 - vdsat2)
let pa_tail_vds_margin_mv = margin1
if margin2 < margin1
  let pa_tail_vds_margin_mv = margin2
end
let pa_current_ma = -1000 * i(vdd)
let pa_in_cm_v = v(vo)
let pa_mid_cm_v = 0.5 * (v(o1p) + v(o1n))
let pa_out_cm_v = 0.5 * (v(outp) + v(outn))
echo "pa_in_cm_v = $&pa_in_cm_v"
echo "pa_mid_cm_v = $&pa_mid_cm_v"
echo "pa_out_cm_v = $&pa_out_cm_v"
echo "pa_tail_vds_margin_mv = $&pa_tail_vds_margin_mv"
echo "pa_current_ma = $&pa_current_ma"

ac dec 50 1e7 4e10
let stage1 = mag(v(o1p) - v(o1n))
let stage2 = mag(v(outp) - v(outn)) / mag(v(o1p) - v(o1n))
let both = mag(v(outp) - v(outn))

* a failed meas keeps its old value, so each starts from -1
let g100_stage1 = -1
let g100_stage2 = -1
let g100_both = -1
let f3db_stage1 = -1
let f3db_stage2 = -1
let f3db_both = -1
let gmax_both = -1
meas ac g100_stage1 find stage1 at=1e8
meas ac g100_stage2 find stage2 at=1e8
meas ac g100_both find both at=1e8
let level1 = g100_stage1 / sqrt(2)
let level2 = g100_stage2 / sqrt(2)
let level = g100_both / sqrt(2)
meas ac f3db_stage1 when stage1=level1 fall=1 from=1e8
meas ac f3db_stage2 when stage2=level2 fall=1 from=1e8
meas ac f3db_both when both=level fall=1 from=1e8
meas ac gmax_both max both from=1e8 to=4e10

if g100_stage1 > 0
  let pa1_gain = g100_stage1
  echo "pa1_gain = $&pa1_gain"
else
  echo "pa1_gain: measure failed"
end
if f3db_stage1 > 0
  let pa1_bw_ghz = f3db_stage1 / 1e9
  echo "pa1_bw_ghz = $&pa1_bw_ghz"
else
  echo "pa1_bw_ghz: measure failed"
end
if g100_stage2 > 0
  let pa2_gain = g100_stage2
  echo "pa2_gain = $&pa2_gain"
else
  echo "pa2_gain: measure failed"
end
if f3db_stage2 > 0
  let pa2_bw_ghz = f3db_stage2 / 1e9
  echo "pa2_bw_ghz = $&pa2_bw_ghz"
else
  echo "pa2_bw_ghz: measure failed"
end
if g100_both > 0
  let pa_gain_db = 20 * log10(g100_both)
  echo "pa_gain_db = $&pa_gain_db"
else
  echo "pa_gain_db: measure failed"
end
if f3db_both > 0
  let pa_bw_ghz = f3db_both / 1e9
  echo "pa_bw_ghz = $&pa_bw_ghz"
else
  echo "pa_bw_ghz: measure failed"
end
if gmax_both > 0 and g100_both > 0
  * a flat response reads a hair below zero where max and find interpolate apart
  let pa_peak_db = 20 * log10(gmax_both / g100_both)
  if pa_peak_db < 0
    let pa_peak_db = 0
  end
  echo "pa_peak_db = $&pa_peak_db"
else
  echo "pa_peak_db: measure failed"
end
.endc

.end
