apptia dcloop: DC cancellation loop margin, Tian's probe at the sink gate
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m
xpd in 0 photodiode
xdut in outp outn dcl_en g1 g1 g1r g1r ctl gate vdd 0 apptia_open
xload outp outn vdd_load 0 lane_load

* probe, plus terminal on the sink gate
vpd gate ctl dc 0 ac 1
ipd_probe 0 gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gate) i(vpd)
ac dec 20 100 1g
let vx1 = v(gate)
let ip1 = i(vpd)
alter @vpd[acmag] = 0
alter @ipd_probe[acmag] = 1
ac dec 20 100 1g
let vx2 = v(gate)
let ip2 = i(vpd)
let vx1 = ac1.vx1
let ip1 = ac1.ip1
wrdata dcloop.txt vx1 ip1 vx2 ip2
.endc
.end
