apptia four-lane crosstalk ac: each aggressor's photocurrent to lane 2's differential output
.include photodiode_chip.sp
.include lane_load.sp
.include quad_supply.sp
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp
.include ../cells/pd_bias.sp
.include ../cells/apptia_quad.sp

* Lane 2 is the victim at 0.5 mA, and the aggressors stand at their 1 mA average.

* board supplies
vsupply vdd_pin 0 {vdd}
vdd_load vdd_load 0 {vdd}
xsupply vdd_pin 0 vdd0 vdd1 vdd2 vdd3 vss0 vss1 vss2 vss3 quad_supply

* photocurrents and photodiodes, cathodes on their lanes' pd_bias
ipd0 pdk0 in0 dc 1m ac 0
ipd1 pdk1 in1 dc 1m ac 0
ipd2 pdk2 in2 dc 0.5m ac 0
ipd3 pdk3 in3 dc 1m ac 0
xpd0 in0 pdk0 vss0 photodiode_chip
xpd1 in1 pdk1 vss1 photodiode_chip
xpd2 in2 pdk2 vss2 photodiode_chip
xpd3 in3 pdk3 vss3 photodiode_chip

* array, with each lane's loop enable tied to its own supply tap
xdut in0 pdk0 outp0 outn0 vdd0 vdd0 vss0
+ in1 pdk1 outp1 outn1 vdd1 vdd1 vss1
+ in2 pdk2 outp2 outn2 vdd2 vdd2 vss2
+ in3 pdk3 outp3 outn3 vdd3 vdd3 vss3 apptia_quad

* next stages
xload0 outp0 outn0 vdd_load 0 lane_load
xload1 outp1 outn1 vdd_load 0 lane_load
xload2 outp2 outn2 vdd_load 0 lane_load
xload3 outp3 outn3 vdd_load 0 lane_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp2) v(outn2)

* victim's own transimpedance
alter @ipd2[acmag] = 1
ac dec 50 1meg 10g
let zt = v(outp2) - v(outn2)
wrdata own.txt zt
alter @ipd2[acmag] = 0

* coupling from one aggressor at a time
alter @ipd0[acmag] = 1
ac dec 50 1meg 10g
let zt = v(outp2) - v(outn2)
wrdata coupling_lane0.txt zt
alter @ipd0[acmag] = 0

alter @ipd1[acmag] = 1
ac dec 50 1meg 10g
let zt = v(outp2) - v(outn2)
wrdata coupling_lane1.txt zt
alter @ipd1[acmag] = 0

alter @ipd3[acmag] = 1
ac dec 50 1meg 10g
let zt = v(outp2) - v(outn2)
wrdata coupling_lane3.txt zt
.endc
.end
