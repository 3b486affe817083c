apptia startup: transimpedance and bias start-up time after a supply ramp from 0 V and after a held dead bias
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp

* ramp=1: vdd rises from 0 V in 1 us with every node at 0 V
* ramp=0, held=1: vdd at its final value, multiplier held at zero current at t = 0
.param ramp=1 held=0
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vdd_load vdd_load 0 {vdd}
ven dcl_en vdd 0
ipd 0 in pulse(0 100u 100u 30p 30p 3n 1)
xpd in 0 photodiode
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.ic v(xdut.xlane.xbias.gp)={held*vdd} v(xdut.xlane.xbias.nd)=0

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp from 0 V; uic keeps every node at 0 V
save v(outp) v(outn) @n.xdut.xlane.xbias.xmp2.nsg13_lv_pmos[ids]
tran 100p 100.003u 0 10n uic
let vd = v(outp) - v(outn)
let iref = abs(@n.xdut.xlane.xbias.xmp2.nsg13_lv_pmos[ids]) * 1e6
meas tran vd_before_ramp find vd at=99.999u
meas tran vd_pulse_ramp find vd at=100.002u
meas tran iref_ramp_ua find iref at=99.999u
wrdata startup_ramp.txt iref
* a step of the wrong sign or none reads as -200 dBOhm
let step = vd_pulse_ramp - vd_before_ramp
let zt_dbohm = -200
if step > 0
  let zt_dbohm = 20 * log10(step / 100u)
end
let iref_ua = iref_ramp_ua
echo "zt_dbohm = $&zt_dbohm"
echo "iref_ua = $&iref_ua"

* held dead; without uic the held state is a consistent operating point
* Both runs print under the same names, so the worse of the two is judged.
alterparam ramp=0
alterparam held=1
reset
save v(outp) v(outn) @n.xdut.xlane.xbias.xmp2.nsg13_lv_pmos[ids]
tran 100p 100.003u 0 10n
let vd = v(outp) - v(outn)
let iref = abs(@n.xdut.xlane.xbias.xmp2.nsg13_lv_pmos[ids]) * 1e6
meas tran vd_before_held find vd at=99.999u
meas tran vd_pulse_held find vd at=100.002u
meas tran iref_held_ua find iref at=99.999u
wrdata startup_held.txt iref
let step = vd_pulse_held - vd_before_held
let zt_dbohm = -200
if step > 0
  let zt_dbohm = 20 * log10(step / 100u)
end
let iref_ua = iref_held_ua
echo "zt_dbohm = $&zt_dbohm"
echo "iref_ua = $&iref_ua"
.endc
.end
