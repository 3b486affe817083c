* pa1_block: pa_stage1 alone, gain and bandwidth between the core and stage 2
.include ../cells/pa_stage2.sp
.include ../cells/bias_gen.sp
.include lane_load.sp

vdd vdd 0 {vdd}

* bias for the stage
xbias vbn vbp vg2 xr vbt vbo vbs vdd 0 bias_gen

* core output level and R1
vlevel vdd level dc 0.25
vsig src level dc 0 ac 1
xrsrc src inp 0 rppd w=8u l=8.16u b=0

* replica output filter, 8 kOhm and 3.9 pF returned to vdd
xrref level inn 0 rppd w=1u l=30.87u b=0
xcref inn vdd cap_cmim w=51u l=51u

xdut inp inn o1p o1n vbt vdd 0 pa_stage1

* stage 2 and its own load copy
xpa2 o1p o1n o2p o2n vbt vdd 0 pa_stage2
xload o2p o2n vdd 0 lane_load

.control
set num_threads=1

op
let pa1_in_cm_v = v(inp)
let pa1_out_cm_v = 0.5 * (v(o1p) + v(o1n))
echo "pa1_in_cm_v = $&pa1_in_cm_v"
echo "pa1_out_cm_v = $&pa1_out_cm_v"

ac dec 50 1e7 4e10
let gain = mag(v(o1p) - v(o1n))

* a failed meas keeps its old value, so each starts from -1
let g100 = -1
let f3db = -1
meas ac g100 find gain at=1e8
let level3db = g100 / sqrt(2)
meas ac f3db when gain=level3db fall=1 from=1e8

if g100 > 0
  let pa1_gain_db = 20 * log10(g100)
  echo "pa1_gain_db = $&pa1_gain_db"
else
  echo "pa1_gain_db: measure failed"
end
if f3db > 0
  let pa1_bw_ghz = f3db / 1e9
  echo "pa1_bw_ghz = $&pa1_bw_ghz"
else
  echo "pa1_bw_ghz: measure failed"
end
.endc

.end
