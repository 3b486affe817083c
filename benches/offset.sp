apptia offset: differential output offset, DC loop open and closed, and the dark sink current
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp

.param enable=0 photocurrent=0
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd*enable}
ipd 0 in dc {photocurrent}
xpd in 0 photodiode
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.control
set num_threads=1

* open, dark
op
let vos = (v(outp) - v(outn)) * 1000
echo "vos_open_mv = $&vos"

* closed, dark
alterparam enable=1
reset
op
let vos = (v(outp) - v(outn)) * 1000
let isink = @n.xdut.xlane.xdcl.xmsink.nsg13_lv_nmos[ids] * 1e6
echo "vos_dark_mv = $&vos"
echo "isink_dark_ua = $&isink"

* closed, 0.5 mA
alterparam photocurrent=0.5m
reset
op
let vos = (v(outp) - v(outn)) * 1000
echo "vos_closed_mv = $&vos"
.endc
.end
