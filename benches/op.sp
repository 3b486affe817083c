apptia op: levels, branch currents, headroom and booster gains at 0.5 mA
.include photodiode.sp
.include lane_load.sp
.include ../cells/apptia_open.sp
.include ../cells/apptia.sp

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
ven dcl_en 0 {vdd}
ipd 0 in dc 0.5m ac 1
xpd in 0 photodiode
xdut in outp outn dcl_en vdd 0 apptia
xload outp outn vdd_load 0 lane_load

.control
set num_threads=1
op

* node levels
let v_in = v(in)
let v_x = v(xdut.xlane.xcore.x)
let v_y = v(xdut.g1)
let v_vo = v(xdut.xlane.vo)
let v_ref = v(xdut.xlane.ref)
let v_vg2 = v(xdut.xlane.vg2)
let v_outcm = (v(outp) + v(outn)) / 2
echo "v_in = $&v_in"
echo "v_x = $&v_x"
echo "v_y = $&v_y"
echo "v_vo = $&v_vo"
echo "v_ref = $&v_ref"
echo "v_vg2 = $&v_vg2"
echo "v_outcm = $&v_outcm"

* branch currents, mA
let i1_ma = @n.xdut.xlane.xcore.xm1.nsg13_lv_nmos[ids] * 1000
let i2_ma = @n.xdut.xlane.xcore.xm2.nsg13_lv_nmos[ids] * 1000
let i3_ma = @n.xdut.xlane.xcore.xm3.nsg13_lv_nmos[ids] * 1000
let i4_ma = @n.xdut.xlane.xcore.xm4.nsg13_lv_nmos[ids] * 1000
let isink_ma = @n.xdut.xlane.xdcl.xmsink.nsg13_lv_nmos[ids] * 1000
let supply_ma = -i(vdd) * 1000
echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "i3_ma = $&i3_ma"
echo "i4_ma = $&i4_ma"
echo "isink_ma = $&isink_ma"
echo "supply_ma = $&supply_ma"

* gm/ID of the core devices
let gmid1 = @n.xdut.xlane.xcore.xm1.nsg13_lv_nmos[gm] / @n.xdut.xlane.xcore.xm1.nsg13_lv_nmos[ids]
let gmid2 = @n.xdut.xlane.xcore.xm2.nsg13_lv_nmos[gm] / @n.xdut.xlane.xcore.xm2.nsg13_lv_nmos[ids]
let gmid3 = @n.xdut.xlane.xcore.xm3.nsg13_lv_nmos[gm] / @n.xdut.xlane.xcore.xm3.nsg13_lv_nmos[ids]
let gmid4 = @n.xdut.xlane.xcore.xm4.nsg13_lv_nmos[gm] / @n.xdut.xlane.xcore.xm4.nsg13_lv_nmos[ids]
echo "gmid1 = $&gmid1"
echo "gmid2 = $&gmid2"
echo "gmid3 = $&gmid3"
echo "gmid4 = $&gmid4"

* headroom, mV beyond what each device needs
* in: Vds of M4 and of the sink at least 0.2 V
let margin_in_mv = (v(in) - 0.2) * 1000
* each core device 50 mV past its own Vdsat
let margin_m1_mv = (@n.xdut.xlane.xcore.xm1.nsg13_lv_nmos[vds] - @n.xdut.xlane.xcore.xm1.nsg13_lv_nmos[vdss] - 0.05) * 1000
let margin_m2_mv = (@n.xdut.xlane.xcore.xm2.nsg13_lv_nmos[vds] - @n.xdut.xlane.xcore.xm2.nsg13_lv_nmos[vdss] - 0.05) * 1000
let margin_m3_mv = (@n.xdut.xlane.xcore.xm3.nsg13_lv_nmos[vds] - @n.xdut.xlane.xcore.xm3.nsg13_lv_nmos[vdss] - 0.05) * 1000
let margin_m4_mv = (@n.xdut.xlane.xcore.xm4.nsg13_lv_nmos[vds] - @n.xdut.xlane.xcore.xm4.nsg13_lv_nmos[vdss] - 0.05) * 1000
let margin_mp2_mv = (@n.xdut.xlane.xcore.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xlane.xcore.xmp2.nsg13_lv_pmos[vdss] - 0.05) * 1000
* vo: the pa_stage1 tail saturated, and the same for pa_stage2
let margin_vo_mv = (@n.xdut.xlane.xpa1.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xlane.xpa1.xmtail.nsg13_lv_nmos[vdss]) * 1000
let margin_o1_mv = (@n.xdut.xlane.xpa2.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xlane.xpa2.xmtail.nsg13_lv_nmos[vdss]) * 1000
* outp, outn: the DC loop OTA tail saturated at the output common mode
let margin_out_mv = (@n.xdut.xlane.xdcl.xmt.nsg13_lv_nmos[vds] - @n.xdut.xlane.xdcl.xmt.nsg13_lv_nmos[vdss]) * 1000
echo "margin_in_mv = $&margin_in_mv"
echo "margin_m1_mv = $&margin_m1_mv"
echo "margin_m2_mv = $&margin_m2_mv"
echo "margin_m3_mv = $&margin_m3_mv"
echo "margin_m4_mv = $&margin_m4_mv"
echo "margin_mp2_mv = $&margin_mp2_mv"
echo "margin_vo_mv = $&margin_vo_mv"
echo "margin_o1_mv = $&margin_o1_mv"
echo "margin_out_mv = $&margin_out_mv"

* DC loop OTA fold sources and mirror, the lesser of each pair
let margin_p1 = (@n.xdut.xlane.xdcl.xp1.nsg13_lv_pmos[vds] - @n.xdut.xlane.xdcl.xp1.nsg13_lv_pmos[vdss]) * 1000
let margin_p2 = (@n.xdut.xlane.xdcl.xp2.nsg13_lv_pmos[vds] - @n.xdut.xlane.xdcl.xp2.nsg13_lv_pmos[vdss]) * 1000
let margin_n1 = (@n.xdut.xlane.xdcl.xn1.nsg13_lv_nmos[vds] - @n.xdut.xlane.xdcl.xn1.nsg13_lv_nmos[vdss]) * 1000
let margin_n2 = (@n.xdut.xlane.xdcl.xn2.nsg13_lv_nmos[vds] - @n.xdut.xlane.xdcl.xn2.nsg13_lv_nmos[vdss]) * 1000
let margin_ota_p_mv = margin_p1
if margin_p2 < margin_p1
  let margin_ota_p_mv = margin_p2
end
let margin_ota_n_mv = margin_n1
if margin_n2 < margin_n1
  let margin_ota_n_mv = margin_n2
end
echo "margin_ota_p_mv = $&margin_ota_p_mv"
echo "margin_ota_n_mv = $&margin_ota_n_mv"

* booster gains at 100 MHz
ac lin 1 100meg 100meg
let a2 = real(v(xdut.xlane.xcore.x) / v(in))
let a3 = real(v(xdut.g1) / v(xdut.xlane.xcore.x))
let a2a3 = a2 * a3
echo "a2 = $&a2"
echo "a3 = $&a3"
echo "a2a3 = $&a2a3"
let a2a3_mag = abs(a2a3)
echo "a2a3_mag = $&a2a3_mag"

* DC loop reach at 1 mA: the OTA's output cascode PC2 must stay saturated as ctl rises
alter ipd dc = 1m
op
let margin_pc2_1ma_mv = (@n.xdut.xlane.xdcl.xpc2.nsg13_lv_pmos[vds] - @n.xdut.xlane.xdcl.xpc2.nsg13_lv_pmos[vdss]) * 1000
let v_ctl_1ma = v(xdut.gate)
let vos_1ma_mv = (v(outp) - v(outn)) * 1000
echo "margin_pc2_1ma_mv = $&margin_pc2_1ma_mv"
echo "v_ctl_1ma = $&v_ctl_1ma"
echo "vos_1ma_mv = $&vos_1ma_mv"
.endc
.end
