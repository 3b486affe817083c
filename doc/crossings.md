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
| Gain of the two post-amplifier stages, what 57 dBOhm needs over a 300 Ohm core with margin | at least 7.5 | 8.6791 | dB | ss_passives_low | 8.6791 | 15.017 | met on the schematic |
| \|A2A3\| of the booster loop at 100 MHz, at both ends of the temperature range | at least 3.6, at most 8.5 | 3.5997 |  | ss_passives_low temp=85 | 3.5997 | 7.6864 | missed on the schematic |
| Input level above the 0.2 V that M4 and the sink need, at both ends of the temperature range | at least 0 | 12.674 | mV | ss_passives_low temp=0 | 12.674 | 207.29 | met on the schematic |
| Vds of M2 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -20.311 | mV | ff_passives_high temp=85 | -20.311 | 308.5 | missed on the schematic |
| Vds of M4 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -1.6526 | mV | ss_passives_low temp=85 | -1.6526 | 199.16 | missed on the schematic |
| Vds of Mp2 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -7.5559 | mV | ss_passives_low temp=85 | -7.5559 | 315.75 | missed on the schematic |
| pa_stage1 tail Vds beyond its Vdsat at the core's output level, at both ends of the temperature range | at least 0 | -21.089 | mV | ss_passives_low temp=85 | -21.089 | 211.21 | missed on the schematic |
| pa_stage2 tail Vds beyond its Vdsat at stage 1's output level, at both ends of the temperature range | at least 0 | -10.496 | mV | ss_passives_low temp=85 | -10.496 | 202.04 | missed on the schematic |
| DC loop OTA tail Vds beyond its Vdsat at the output common mode, at both ends of the temperature range | at least 0 | 333.03 | mV | ff_hot_low temp=85 | 333.03 | 526.13 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's fold sources P1 and P2, the lesser | at least 0 | 41.994 | mV | ff_passives_high temp=0 | 41.994 | 53.24 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's mirror devices N1 and N2, the lesser | at least 0 | 14.1 | mV | ss_cold_high temp=0 | 14.1 | 45.861 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's output cascode PC2 at 1 mA of photocurrent, at both ends of the temperature range | at least 0 | 8.5435 | mV | ss_passives_low temp=85 | 8.5435 | 444.17 | met on the schematic |

## Rows on the lane

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 57 | 54.657 | dBΩ | ss_passives_low | 54.657 | 63.493 | missed on the schematic |
| -3 dB bandwidth, core extracted | at least 5 | 5.5055 | GHz | ss_passives_low | 5.5055 | 6.6494 | met on the schematic |
| -3 dB bandwidth, core extracted (stretch) | at least 7 | 5.5055 | GHz | ss_passives_low | 5.5055 | 6.6494 | missed on the schematic (stretch) |
| Transimpedance peaking above its 100 MHz value | at most 1.5 | 1.2102 | dB | ff_passives_high | 0.55719 | 1.2102 | met on the schematic |
| Lower -3 dB frequency set by the DC cancellation loop | at most 1 | 0.25068 | MHz | ff_passives_high | 0.069381 | 0.25068 | met on the schematic |
| Phase margin of the M1-M3 booster loop | at least 50 | 47.553 | deg | ff_passives_high | 47.553 | 97.177 | missed on the schematic |
| Phase margin of the DC cancellation loop | at least 50 | 81.3 | deg | ff_passives_high | 81.3 | 87.42 | met on the schematic |
| Phase margin of the replica core's M1-M3 loop | at least 50 | 50.25 | deg | ff_passives_high | 50.25 | 95.384 | met on the schematic |

## Figures by corner

| Row | Unit | Condition | ff_hot_low | ss_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| bandwidth | GHz |  | 6.12776 | 6.35105 | 5.50554 | 6.64944 |
| bandwidth_stretch | GHz |  | 6.12776 | 6.35105 | 5.50554 | 6.64944 |
| booster_gain |  | temp=0 | 5.3706 | 6.97502 | 4.14359 | 7.68643 |
| booster_gain |  | temp=85 | 4.63225 | 5.91404 | 3.59974 | 6.18451 |
| dc_loop_margin | deg |  | 85.8658 | 84.0707 | 87.4204 | 81.3004 |
| headroom_ctl_1ma | mV | temp=0 | 182.923 | 342.405 | 81.5338 | 444.168 |
| headroom_ctl_1ma | mV | temp=85 | 116.497 | 277.66 | 8.54354 | 384.727 |
| headroom_in | mV | temp=0 | 55.2514 | 153.066 | 12.6743 | 194.294 |
| headroom_in | mV | temp=85 | 69.2955 | 166.457 | 26.0259 | 207.29 |
| headroom_m2 | mV | temp=0 | 152.942 | 201.095 | 308.496 | 37.9214 |
| headroom_m2 | mV | temp=85 | 93.3062 | 147.827 | 253.939 | -20.3107 |
| headroom_m4 | mV | temp=0 | 53.1436 | 165.468 | 18.3114 | 199.159 |
| headroom_m4 | mV | temp=85 | 33.8359 | 146.647 | -1.65265 | 179.786 |
| headroom_mp2 | mV | temp=0 | 86.0725 | 235.371 | 14.5315 | 315.751 |
| headroom_mp2 | mV | temp=85 | 70.1118 | 214.744 | -7.55586 | 301.233 |
| headroom_o1 | mV | temp=0 | 32.4739 | 189.587 | 16.9098 | 202.045 |
| headroom_o1 | mV | temp=85 | 5.08964 | 159.09 | -10.4957 | 173.276 |
| headroom_ota_n | mV | temp=0 | 45.8611 | 14.1001 | 18.4825 | 41.2177 |
| headroom_ota_n | mV | temp=85 | 37.3558 | 35.8379 | 42.0209 | 33.0834 |
| headroom_ota_p | mV | temp=0 | 43.4709 | 42.1558 | 43.023 | 41.9936 |
| headroom_ota_p | mV | temp=85 | 53.2396 | 51.6318 | 53.2405 | 50.8888 |
| headroom_out | mV | temp=0 | 341.382 | 526.129 | 361.089 | 501.183 |
| headroom_out | mV | temp=85 | 333.033 | 517.652 | 354.162 | 491.937 |
| headroom_vo | mV | temp=0 | 23.5277 | 195.339 | 4.59017 | 211.205 |
| headroom_vo | mV | temp=85 | -0.841596 | 166.565 | -21.0891 | 184.577 |
| low_cutoff | MHz |  | 0.111468 | 0.170933 | 0.0693806 | 0.250676 |
| peaking | dB |  | 0.699485 | 1.14625 | 0.557187 | 1.21021 |
| phase_margin | deg |  | 76.84 | 50.9031 | 97.1774 | 47.5528 |
| phase_margin_replica | deg |  | 77.7923 | 53.8147 | 95.3836 | 50.2501 |
| post_amplifier_gain | dB |  | 10.9991 | 13.0029 | 8.67913 | 15.0165 |
| transimpedance | dBΩ |  | 57.2597 | 61.4487 | 54.6574 | 63.4931 |
