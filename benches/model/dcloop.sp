model dcloop: OTA transconductance, integrator capacitance and sink gm at the lane's levels
.include @HEADER@
.include @NETLIST@

.param out_level = 0.9
.param gate_level = 0.5
.param in_level = 0.25
@PARAMS@

vdd vdd 0 {vdd}
ven dcl_en 0 {vdd}
xbias vbn vbp vg2 xr vbt vbo vbs vdd 0 bias_gen

* sensed outputs, differential drive
vsp sp 0 dc {out_level} ac 0.5
vsn sn 0 dc {out_level} ac -0.5

* ctl and gate tied and held, sink drain at the input level
vctl ctl 0 dc {gate_level} ac 0
vin isink 0 dc {in_level}
xdcl sp sn ctl ctl isink dcl_en vbo vbs vdd 0 dc_loop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let sink_ua = 1e6 * i(vin)
echo "sink_ua = $&sink_ua"

* OTA current into the held ctl
save i(vctl)
ac dec 20 1k 1g
let iota = i(vctl)
wrdata dcloop_ota.txt iota
destroy all

* ctl driven alone
alter vsp ac = 0
alter vsn ac = 0
alter vctl ac = 1
save i(vctl) i(vin)
ac dec 20 1k 1g
let ictl = i(vctl)
let isink = i(vin)
wrdata dcloop_ctl.txt ictl isink
.endc
.end
