# Crossings

The lane's shortest benches at the crossings that the specification's ranges allow. `op` and `pa_stage` run on the schematics, `loop`, `dcloop` and `ac` with cgff_core and pa_stage1 extracted and the other blocks on their schematics with estimated wire loads. This file is written by `make crossings` (`python3 -m apptia.crossings`), which runs `signoff sim crossings/levels_crossings.toml` and `signoff sim crossings/apptia_crossings.toml` at the corners below. Misses are kept as they came.

| Corner | Process, supply, temperature, passives |
|---|---|
| ff_hot_low | ff, 1.08 V, 85 C, low-value passives |
| ss_cold_high | ss, 1.32 V, 0 C, high-value passives |
| ss_passives_low | ss, 1.08 V, 85 C, low-value passives |
| ff_passives_high | ff, 1.32 V, 0 C, high-value passives |

## Rows on the operating point

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the two post-amplifier stages, what 57 dBOhm needs over a 300 Ohm core with margin | at least 7.5 | 8.0312 | dB | ss_passives_low | 8.0312 | 14.768 | met on the schematic |
| \|A2A3\| of the booster loop at 100 MHz, at both ends of the temperature range | at least 3.6, at most 8.5 | 8.5454 |  | ff_passives_high temp=0 | 3.9455 | 8.5454 | missed on the schematic |
| Input level above the 0.2 V that M4 and the sink need, at both ends of the temperature range | at least 0 | 14.03 | mV | ss_passives_low temp=0 | 14.03 | 208.75 | met on the schematic |
| Vds of M2 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -11.727 | mV | ff_passives_high temp=85 | -11.727 | 317.23 | missed on the schematic |
| Vds of M4 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | 0.066201 | mV | ss_passives_low temp=85 | 0.066201 | 200.19 | met on the schematic |
| Vds of Mp2 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -18.118 | mV | ss_passives_low temp=85 | -18.118 | 307.91 | missed on the schematic |
| pa_stage1 tail Vds beyond its Vdsat at the core's output level, at both ends of the temperature range | at least 0 | -17.284 | mV | ss_passives_low temp=85 | -17.284 | 224.16 | missed on the schematic |
| pa_stage2 tail Vds beyond its Vdsat at stage 1's output level, at both ends of the temperature range | at least 0 | -26.212 | mV | ss_passives_low temp=85 | -26.212 | 174.87 | missed on the schematic |
| DC loop OTA tail Vds beyond its Vdsat at the output common mode, at both ends of the temperature range | at least 0 | 393.83 | mV | ff_hot_low temp=85 | 393.83 | 579.1 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's fold sources P1 and P2, the lesser | at least 0 | 42.857 | mV | ff_passives_high temp=0 | 42.857 | 54.325 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's mirror devices N1 and N2, the lesser | at least 0 | 15.322 | mV | ss_cold_high temp=0 | 15.322 | 47.323 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's output cascode PC2 at 1 mA of photocurrent, at both ends of the temperature range | at least 0 | 13.114 | mV | ss_passives_low temp=85 | 13.114 | 448.69 | met on the schematic |

## Rows on the lane

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 57 | 55.545 | dBΩ | ss_passives_low | 55.545 | 64.592 | missed on the schematic |
| -3 dB bandwidth, core extracted | at least 5 | 4.9066 | GHz | ss_passives_low | 4.9066 | 6.073 | missed on the schematic |
| -3 dB bandwidth, core extracted (stretch) | at least 7 | 4.9066 | GHz | ss_passives_low | 4.9066 | 6.073 | missed on the schematic (stretch) |
| Transimpedance peaking above its 100 MHz value | at most 1.5 | 1.8377 | dB | ff_passives_high | 0.52319 | 1.8377 | missed on the schematic |
| Lower -3 dB frequency set by the DC cancellation loop | at most 1 | 0.27651 | MHz | ff_passives_high | 0.076432 | 0.27651 | met on the schematic |
| Phase margin of the M1-M3 booster loop | at least 50 | 53.231 | deg | ff_passives_high | 53.231 | 98.723 | met on the schematic |
| Phase margin of the DC cancellation loop | at least 50 | 80.299 | deg | ff_passives_high | 80.299 | 87.136 | met on the schematic |
| Phase margin of the replica core's M1-M3 loop | at least 50 | 48.527 | deg | ff_passives_high | 48.527 | 92.006 | missed on the schematic |

## Figures by corner

| Row | Unit | Condition | ff_hot_low | ss_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| bandwidth | GHz |  | 5.60179 | 5.68234 | 4.90656 | 6.073 |
| bandwidth_stretch | GHz |  | 5.60179 | 5.68234 | 4.90656 | 6.073 |
| booster_gain |  | temp=0 | 5.97449 | 7.80454 | 4.57243 | 8.54539 |
| booster_gain |  | temp=85 | 5.1395 | 6.60307 | 3.94549 | 6.87309 |
| dc_loop_margin | deg |  | 85.3485 | 83.4343 | 87.1362 | 80.2986 |
| headroom_ctl_1ma | mV | temp=0 | 187.522 | 346.198 | 85.2379 | 448.687 |
| headroom_ctl_1ma | mV | temp=85 | 122.251 | 282.326 | 13.1138 | 390.282 |
| headroom_in | mV | temp=0 | 56.5578 | 153.974 | 14.0301 | 195.333 |
| headroom_in | mV | temp=85 | 70.9809 | 167.659 | 27.7455 | 208.754 |
| headroom_m2 | mV | temp=0 | 162.239 | 208.845 | 317.229 | 45.5003 |
| headroom_m2 | mV | temp=85 | 103.87 | 156.976 | 263.853 | -11.7268 |
| headroom_m4 | mV | temp=0 | 54.4451 | 166.375 | 19.6664 | 200.193 |
| headroom_m4 | mV | temp=85 | 35.5158 | 147.848 | 0.0662007 | 181.245 |
| headroom_mp2 | mV | temp=0 | 76.4251 | 227.371 | 5.36881 | 307.907 |
| headroom_mp2 | mV | temp=85 | 59.0033 | 205.179 | -18.1179 | 292.183 |
| headroom_o1 | mV | temp=0 | 10.9171 | 167.9 | 0.729324 | 174.873 |
| headroom_o1 | mV | temp=85 | -15.8672 | 137.256 | -26.2125 | 146.48 |
| headroom_ota_n | mV | temp=0 | 47.3229 | 15.3218 | 19.7956 | 42.5736 |
| headroom_ota_n | mV | temp=85 | 37.1762 | 37.0536 | 43.3046 | 32.9753 |
| headroom_ota_p | mV | temp=0 | 44.4172 | 42.9232 | 43.864 | 42.8574 |
| headroom_ota_p | mV | temp=85 | 54.3248 | 52.5364 | 54.2413 | 51.8715 |
| headroom_out | mV | temp=0 | 399.131 | 579.101 | 405.775 | 567.976 |
| headroom_out | mV | temp=85 | 393.83 | 573.106 | 401.94 | 560.72 |
| headroom_vo | mV | temp=0 | 32.9714 | 203.969 | 9.07218 | 224.157 |
| headroom_vo | mV | temp=85 | 7.84994 | 174.715 | -17.284 | 196.705 |
| low_cutoff | MHz |  | 0.12403 | 0.18786 | 0.0764321 | 0.276507 |
| peaking | dB |  | 0.714913 | 1.43247 | 0.523193 | 1.83775 |
| phase_margin | deg |  | 79.0174 | 55.4875 | 98.7233 | 53.231 |
| phase_margin_replica | deg |  | 74.4607 | 52.0401 | 92.0061 | 48.5274 |
| post_amplifier_gain | dB |  | 10.6208 | 12.7271 | 8.03119 | 14.7684 |
| transimpedance | dBΩ |  | 58.3275 | 62.4452 | 55.5446 | 64.5917 |
