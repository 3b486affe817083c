apptia psrr: differential output for 1 V of ripple on the lane supply, loop closed at 0.5 mA
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp

vdd vdd 0 dc {vdd} ac 1
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m
xpd in 0 photodiode
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
ac dec 50 1meg 10g
let vd = v(outp) - v(outn)
wrdata psrr.txt vd
.endc
.end
