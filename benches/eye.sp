apptia eye: two PRBS7 periods at 10 Gb/s from the 0.5 mA operating point
.include photodiode.sp
.include lane_load.sp
.include prbs7.inc
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
xpd in 0 photodiode
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd) i(vdd)
tran 1p 25.8n 0 2p
let vd = v(outp) - v(outn)
wrdata eye.txt vd

* lane supply only, the load has its own source
let supply = -v(vdd) * i(vdd)
meas tran supply_avg avg supply from=0 to=25.8n
let power_mw = supply_avg * 1000
echo "power_mw = $&power_mw"
.endc
.end
