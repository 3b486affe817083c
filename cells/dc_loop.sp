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
* PDC at L=10u drops 0.22 V more than a cascode, which is the Vds of P1 and P2
xmb2 vcp vbo sx vss sg13_lv_nmos w=1u l=2u ng=1
xpdc vcp vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
* 0.065 uA/um: gm/ID 26, gm/gds 440 (pmos_l1 tt27)
xpc1 m1 vcp fa vdd sg13_lv_pmos w=2u l=1u ng=1
xpc2 ctl vcp fb vdd sg13_lv_pmos w=2u l=1u ng=1

* output mirror, wide-swing cascode
* NDC puts about 0.12 V across N1 and N2, which lets ctl reach the 0.27 V that the
* dark sink needs at ff, 85 C. The cascode lifts the gain from under 150 to 250-1200.
xpdn vcn vpb vdd vdd sg13_lv_pmos w=1u l=8u ng=1
xndc vcn vcn vss vss sg13_lv_nmos w=1u l=14u ng=1
xnc1 m1 vcn n1d vss sg13_lv_nmos w=2u l=1u ng=1
xnc2 ctl vcn n2d vss sg13_lv_nmos w=2u l=1u ng=1
* L=12u: gm/ID 16 refers their mismatch to the input at 0.66, and the mirror pole
* on m1 stays well above the crossover (L=16u cost 4 deg of margin)
xn1 n1d m1 vss vss sg13_lv_nmos w=1u l=12u ng=1
xn2 n2d m1 vss vss sg13_lv_nmos w=1u l=12u ng=1

* integrator
* 14 pF: crossover 0.2 MHz at 0.5 mA with Gm 2.9 uS, sink gm 5.5 mS and 1 kOhm. The OTA's
* mirror pole sits near 4 MHz, so a 0.33 MHz crossover left 1.4 dB of peaking near 1.4 MHz.
xcint ctl vss cap_cmim w=96.6u l=96.6u

* standing level while open
xtgn ctl enb vbs vss sg13_lv_nmos w=1u l=0.13u ng=1
xtgp ctl en vbs vdd sg13_lv_pmos w=1u l=0.13u ng=1

* photocurrent sink
* 16 fingers of 2u at L=0.26u. 0.5 mA is 15.6 uA/um: gm/ID 10, gm 5 mS (nmos_l0.26
* tt27), 8.6 pA/sqrt(Hz) of drain noise. At ss, 85 C, 1 mA at Vds = 0.2 V takes
* 0.67 V of gate, inside the OTA's reach of 0.76 V at 1.08 V. 160 uA standing is
* 10 uA a finger.
xmsink isink gate vss vss sg13_lv_nmos w=32u l=0.26u ng=16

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
