* dc_loop: sense filters, folded-cascode OTA with enable, integrator, photocurrent sink

.subckt dc_loop sp sn ctl gate isink en vbo vbs vdd vss

* sense filters
* 40 kOhm into 0.18 pF plus about 0.28 pF of pair gate and 15 fF of run: 8 MHz, to keep
* its phase lag off the loop's crossover
xrsp sp fp vss rppd w=0.5u l=38.8u b=1
xcsp fp vss cap_cmim w=11u l=11u
xrsn sn fn vss rppd w=0.5u l=38.8u b=1
xcsn fn vss cap_cmim w=11u l=11u

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* one switch under every vbo copy, so en low leaves the OTA without current
xmen sx en vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* input pair and tail
* A larger photocurrent raises sp - sn and must raise the sink gate, so sp drives
* MA, whose fold branch reaches ctl without the mirror.
* 0.13 uA a side at W/L = 1/4: gm/ID 22, Gm 2.9 uS; 3.9 mV um / 8 um = 0.5 mV sigma
xma fa fp tail vss sg13_lv_nmos w=4u l=16u ng=2
xmb fb fn tail vss sg13_lv_nmos w=4u l=16u ng=2
* vbo unit; 0.26 uA here, as its drain sits 0.4 V above the diode's
xmt tail vbo sx vss sg13_lv_nmos w=1u l=2u ng=1

* fold sources and cascodes
xmb1 vpb vbo sx vss sg13_lv_nmos w=1u l=2u ng=1
xpd vpb vpb vdd vdd sg13_lv_pmos w=1u l=8u ng=1
* 0.26 uA at L=8u: gm/ID 8.5, so their mismatch reaches the input at 0.74 (gm ratio)
xp1 fa vpb vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xp2 fb vpb vdd vdd sg13_lv_pmos w=1u l=8u ng=1
* PDC at L=16u drops about 0.25 V more than a cascode, which is the Vds of P1 and P2,
* 38 to 64 mV past their Vdsat at every corner
xmb2 vcp vbo sx vss sg13_lv_nmos w=1u l=2u ng=1
xpdc vcp vcp vdd vdd sg13_lv_pmos w=1u l=16u ng=1
* 0.065 uA/um: gm/ID 26, gm/gds 440 (pmos_l1 tt27)
xpc1 m1 vcp fa vdd sg13_lv_pmos w=2u l=1u ng=1
xpc2 ctl vcp fb vdd sg13_lv_pmos w=2u l=1u ng=1

* output mirror, wide-swing cascode
* NDC at L=32u puts 0.13 to 0.20 V across N1 and N2, at least 9 mV past their Vdsat.
* ctl still reaches the 0.27 V that the dark sink needs at ff, 85 C, though the gain
* there falls to about 100. Over 0.27 to 0.7 V it is 350-1500 elsewhere.
xpdn vcn vpb vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xndc vcn vcn vss vss sg13_lv_nmos w=1u l=32u ng=1
xnc1 m1 vcn n1d vss sg13_lv_nmos w=2u l=1u ng=1
xnc2 ctl vcn n2d vss sg13_lv_nmos w=2u l=1u ng=1
* L=12u: gm/ID 16 refers their mismatch to the input at 0.66, and the mirror pole
* on m1 stays well above the crossover (L=16u cost 4 deg of margin)
xn1 n1d m1 vss vss sg13_lv_nmos w=1u l=12u ng=1
xn2 n2d m1 vss vss sg13_lv_nmos w=1u l=12u ng=1

* integrator
* 16.9 pF in two halves, as one MIM may not exceed 5625 um2: crossover 0.2 MHz at 0.5 mA with Gm 2.9 uS, sink gm 5.5 mS and 1 kOhm. The OTA's
* mirror pole sits near 4 MHz, so a 0.33 MHz crossover left 1.4 dB of peaking near 1.4 MHz,
* and 15.5 pF left 1.5 dB at ff, 0 C, 1.32 V once the lane's gain rose.
xcinta ctl vss cap_cmim w=75u l=75u
xcintb ctl vss cap_cmim w=75u l=75u

* standing level while open
xtgn ctl enb vbs vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp ctl en vbs vdd sg13_lv_pmos w=1u l=0.13u ng=1

* photocurrent sink
* 20 fingers of 2u at L=0.26u. 0.5 mA is 12.5 uA/um: gm/ID 11, gm 5.5 mS (nmos_l0.26
* tt27). At ss, 85 C, 1 mA of photocurrent and the standing 240 uA, with in at 0.24 V,
* take about 0.68 V of gate, which the OTA reaches with its output cascode PC2 still
* saturated (row headroom_ctl_1ma). 16 fingers left PC2 5 mV there.
xmsink isink gate vss vss sg13_lv_nmos w=40u l=0.26u ng=20

* wire loads
xcw_fp fp vss cparasitic c=3f
xcw_fn fn vss cparasitic c=3f
xcw_enb enb vss cparasitic c=2f
xcw_sx sx vss cparasitic c=3f
xcw_tail tail vss cparasitic c=3f
xcw_fa fa vss cparasitic c=2f
xcw_fb fb vss cparasitic c=2f
xcw_vpb vpb vss cparasitic c=3f
xcw_vcp vcp vss cparasitic c=3f
xcw_m1 m1 vss cparasitic c=2f
xcw_vcn vcn vss cparasitic c=2f
xcw_n1d n1d vss cparasitic c=1f
xcw_n2d n2d vss cparasitic c=1f
* ctl and gate run from the OTA to the sink beside the input node
xcw_ctl ctl vss cparasitic c=10f
xcw_gate gate vss cparasitic c=10f
* The sense resistors sit beside pa_stage2, so the long run to the OTA is on the filtered side
xcw_sp sp vss cparasitic c=2f
xcw_sn sn vss cparasitic c=2f
xcw_fp_run fp vss cparasitic c=15f
xcw_fn_run fn vss cparasitic c=15f
* isink joins the input node, which the core keeps short
xcw_isink isink vss cparasitic c=5f
xcw_en en vss cparasitic c=5f
xcw_vbo vbo vss cparasitic c=5f
xcw_vbs vbs vss cparasitic c=5f

.ends dc_loop
