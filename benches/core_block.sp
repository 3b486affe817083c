core_block: cgff_core transimpedance and bandwidth into pa_stage1 at 0.5 mA
.include photodiode.sp
.include ../cells/bias_gen.sp
.include ../cells/cgff_replica.sp
.include ../cells/pa_stage1.sp

vdd vdd 0 {vdd}
xbias vbn vbp vg2 xr vbt vbo vbs vdd 0 bias_gen

* core under test, booster loop closed
ipd 0 in dc 0.5m ac 1
xpd in 0 photodiode
xcore in out y y vbn vbp vg2 xr vdd 0 cgff_core

* photocurrent sink
* In the lane the DC loop drives this gate until vo meets the replica level. The search
* below finds that gate voltage instead, so the core sits at its closed-loop operating point.
xmsink in gate 0 0 sg13_lv_nmos w=40u l=0.26u ng=20
vgate gate 0 dc 0.5

* replica level on the other input, as in the lane
xrep ref yr yr vbn vbp vg2 xr vbs vdd 0 cgff_replica
xpa1 out ref o1p o1n vbt vdd 0 pa_stage1

.control
set num_threads=1

* sink gate search
set gate_low = 0.2
set gate_high = 1.0
repeat 24
  let gate_mid = ($gate_low + $gate_high) / 2
  set gate_mid = "$&gate_mid"
  alter vgate dc = $gate_mid
  op
  if v(out) > v(ref)
    set gate_low = $gate_mid
  else
    set gate_high = $gate_mid
  end
  destroy all
end
op
let core_offset_mv = 1000 * (v(out) - v(ref))
let core_vo_v = v(out)
let core_vin_v = v(in)
echo "core_offset_mv = $&core_offset_mv"
echo "core_vo_v = $&core_vo_v"
echo "core_vin_v = $&core_vin_v"
set settled = 0
if abs(core_offset_mv) < 1
  set settled = 1
end

ac dec 40 1meg 40g
let zt = mag(v(out))

* a failed meas keeps its old value, so each starts from -1
let zt_100m = -1
let f3db = -1
meas ac zt_100m find zt at=1e8
let level = zt_100m / sqrt(2)
meas ac f3db when zt=level fall=1 from=1e8

if $settled = 0
  echo "core_zt_dbohm: sink search did not settle"
  echo "core_bw_ghz: sink search did not settle"
else
  if zt_100m > 0
    let core_zt_dbohm = 20 * log10(zt_100m)
    echo "core_zt_dbohm = $&core_zt_dbohm"
  else
    echo "core_zt_dbohm: measure failed"
  end
  if f3db > 1e8
    let core_bw_ghz = f3db / 1e9
    echo "core_bw_ghz = $&core_bw_ghz"
  else
    echo "core_bw_ghz: measure failed"
  end
end
.endc

.end
