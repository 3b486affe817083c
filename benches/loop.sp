apptia loop: booster loop margins of the core and the replica, Tian's probe
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m
xpd in 0 photodiode
xdut in outp outn dcl_en g1 vy g1r vyr gate gate vdd 0 apptia_open
xload outp outn vdd_load 0 lane_load

* probes, plus terminal on the gate side of each cut
vpm g1 vy dc 0 ac 1
ipm 0 g1 dc 0 ac 0
vpr g1r vyr dc 0 ac 0
ipr 0 g1r dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(g1) v(g1r) i(vpm) i(vpr)

* main core
ac dec 20 10meg 200g
let vx1 = v(g1)
let ip1 = i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 20 10meg 200g
let vx2 = v(g1)
let ip2 = i(vpm)
let vx1 = ac1.vx1
let ip1 = ac1.ip1
wrdata loop_main.txt vx1 ip1 vx2 ip2

* replica
alter @ipm[acmag] = 0
alter @vpr[acmag] = 1
ac dec 20 10meg 200g
let vx1 = v(g1r)
let ip1 = i(vpr)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 20 10meg 200g
let vx2 = v(g1r)
let ip2 = i(vpr)
let vx1 = ac3.vx1
let ip1 = ac3.ip1
wrdata loop_replica.txt vx1 ip1 vx2 ip2
.endc
.end
