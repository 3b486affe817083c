apptia four-lane crosstalk eye: lane 2 on PRBS7 beside three aggressor lanes
.include photodiode_chip.sp
.include lane_load.sp
.include quad_supply.sp
.include prbs7_quad.inc
.include aggressor_lane0.inc
.include aggressor_lane1.inc
.include aggressor_lane3.inc
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp
.include ../cells/pd_bias.sp
.include ../cells/apptia_quad.sp

* Lane 2, the inner lane farther from the pads, is the victim, on the lane's PRBS7 pattern
* drawn from its cathode (prbs7_quad.inc).

* board supplies
vsupply vdd_pin 0 {vdd}
vdd_load vdd_load 0 {vdd}
xsupply vdd_pin 0 vdd0 vdd1 vdd2 vdd3 vss0 vss1 vss2 vss3 quad_supply

* photodiodes, cathodes on their lanes' pd_bias
xpd0 in0 pdk0 vss0 photodiode_chip
xpd1 in1 pdk1 vss1 photodiode_chip
xpd2 in pdk2 vss2 photodiode_chip
xpd3 in3 pdk3 vss3 photodiode_chip

* array, with each lane's loop enable tied to its own supply tap
xdut in0 pdk0 outp0 outn0 vdd0 vdd0 vss0
+ in1 pdk1 outp1 outn1 vdd1 vdd1 vss1
+ in pdk2 outp2 outn2 vdd2 vdd2 vss2
+ in3 pdk3 outp3 outn3 vdd3 vdd3 vss3 apptia_quad

* next stages
xload0 outp0 outn0 vdd_load 0 lane_load
xload1 outp1 outn1 vdd_load 0 lane_load
xload2 outp2 outn2 vdd_load 0 lane_load
xload3 outp3 outn3 vdd_load 0 lane_load

* KLU runs the four extracted lanes 1.5 times faster with the same figures. It breaks
* .noise, which this deck does not run.
.options method=gear klu

* reltol stays at its default here. At 1e-4 the operating point of four lanes does not
* converge, and ngspice's transient fallback leaves the DC loops unsettled (inputs near
* 0.7 V at ss_cold). The lane's own eye gives the same figures at both settings.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp2) v(outn2) v(vdd2) v(vss2) v(vdd_pin) i(vsupply)
tran 1p 25.8n 0 2p
let vd = v(outp2) - v(outn2)
wrdata eye.txt vd

* victim's rail and ground bounce, the array's power
let rail = v(vdd2) - v(vss2)
meas tran rail_max max rail from=0.8n to=25.8n
meas tran rail_min min rail from=0.8n to=25.8n
meas tran ground_max max v(vss2) from=0.8n to=25.8n
meas tran ground_min min v(vss2) from=0.8n to=25.8n
let supply = -v(vdd_pin) * i(vsupply)
meas tran supply_avg avg supply from=0 to=25.8n
let rail_pp_mv = (rail_max - rail_min) * 1000
let ground_pp_mv = (ground_max - ground_min) * 1000
let power_mw = supply_avg * 1000
echo "rail_pp_mv = $&rail_pp_mv"
echo "ground_pp_mv = $&ground_pp_mv"
echo "power_mw = $&power_mw"
.endc
.end
