model lane: the lane's own transimpedance on transistors, 0.5 mA, loop closed
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lane_load.sp
.include @ROOT@/cells/apptia_open.sp
.include @ROOT@/cells/apptia.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m ac 1
cdep in 0 @CDEP@
cpad in 0 100f
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
ac dec 20 1k 40g
let zt = v(outp) - v(outn)
wrdata lane_ac.txt zt
.endc
.end
