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
| Gain of the two post-amplifier stages, what 57 dBOhm needs over a 300 Ohm core with margin | at least 7.5 | 8.6658 | dB | ss_passives_low | 8.6658 | 15.059 | met on the schematic |
| \|A2A3\| of the booster loop at 100 MHz, at both ends of the temperature range | at least 3.6, at most 8.5 | 3.5997 |  | ss_passives_low temp=85 | 3.5997 | 7.6864 | missed on the schematic |
| Input level above the 0.2 V that M4 and the sink need, at both ends of the temperature range | at least 0 | 12.674 | mV | ss_passives_low temp=0 | 12.674 | 207.29 | met on the schematic |
| Vds of M2 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -20.311 | mV | ff_passives_high temp=85 | -20.311 | 308.5 | missed on the schematic |
| Vds of M4 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -1.6527 | mV | ss_passives_low temp=85 | -1.6527 | 199.16 | missed on the schematic |
| Vds of Mp2 beyond its Vdsat plus 50 mV, at both ends of the temperature range | at least 0 | -7.5556 | mV | ss_passives_low temp=85 | -7.5556 | 315.75 | missed on the schematic |
| pa_stage1 tail Vds beyond its Vdsat at the core's output level, at both ends of the temperature range | at least 0 | -33.446 | mV | ss_passives_low temp=85 | -33.446 | 198.08 | missed on the schematic |
| pa_stage2 tail Vds beyond its Vdsat at stage 1's output level, at both ends of the temperature range | at least 0 | -19.002 | mV | ss_passives_low temp=85 | -19.002 | 184.34 | missed on the schematic |
| DC loop OTA tail Vds beyond its Vdsat at the output common mode, at both ends of the temperature range | at least 0 | 360.21 | mV | ff_hot_low temp=85 | 360.21 | 550.03 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's fold sources P1 and P2, the lesser | at least 0 | 42.383 | mV | ff_passives_high temp=0 | 42.383 | 53.714 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's mirror devices N1 and N2, the lesser | at least 0 | 14.655 | mV | ss_cold_high temp=0 | 14.655 | 46.514 | met on the schematic |
| Vds beyond Vdsat of the DC loop OTA's output cascode PC2 at 1 mA of photocurrent, at both ends of the temperature range | at least 0 | 8.2014 | mV | ss_passives_low temp=85 | 8.2014 | 443.87 | met on the schematic |

## Rows on the lane

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 100 MHz | at least 57 | 54.644 | dBΩ | ss_passives_low | 54.644 | 63.575 | missed on the schematic |
| -3 dB bandwidth, core extracted | at least 5 | 5.516 | GHz | ss_passives_low | 5.516 | 7.1277 | met on the schematic |
| -3 dB bandwidth, core extracted (stretch) | at least 7 | 5.516 | GHz | ss_passives_low | 5.516 | 7.1277 | missed on the schematic (stretch) |
| Transimpedance peaking above its 100 MHz value | at most 1.5 | 1.2926 | dB | ss_cold_high | 0.55882 | 1.2926 | met on the schematic |
| Lower -3 dB frequency set by the DC cancellation loop | at most 1 | 0.25507 | MHz | ff_passives_high | 0.069785 | 0.25507 | met on the schematic |
| Phase margin of the M1-M3 booster loop | at least 50 | 47.781 | deg | ff_passives_high | 47.781 | 97.235 | missed on the schematic |
| Phase margin of the DC cancellation loop | at least 50 | 81.071 | deg | ff_passives_high | 81.071 | 87.391 | met on the schematic |
| Phase margin of the replica core's M1-M3 loop | at least 50 | 50.251 | deg | ff_passives_high | 50.251 | 95.385 | met on the schematic |

## Figures by corner

| Row | Unit | Condition | ff_hot_low | ss_cold_high | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| bandwidth | GHz |  | 6.23894 | 6.56846 | 5.516 | 7.12774 |
| bandwidth_stretch | GHz |  | 6.23894 | 6.56846 | 5.516 | 7.12774 |
| booster_gain |  | temp=0 | 5.3706 | 6.9752 | 4.14358 | 7.68643 |
| booster_gain |  | temp=85 | 4.63224 | 5.91404 | 3.59974 | 6.1845 |
| dc_loop_margin | deg |  | 85.7677 | 83.9682 | 87.3911 | 81.071 |
| headroom_ctl_1ma | mV | temp=0 | 182.61 | 342.13 | 81.2541 | 443.865 |
| headroom_ctl_1ma | mV | temp=85 | 116.116 | 277.325 | 8.20143 | 384.363 |
| headroom_in | mV | temp=0 | 55.2514 | 153.066 | 12.6742 | 194.294 |
| headroom_in | mV | temp=85 | 69.2954 | 166.457 | 26.0259 | 207.29 |
| headroom_m2 | mV | temp=0 | 152.942 | 201.095 | 308.495 | 37.9213 |
| headroom_m2 | mV | temp=85 | 93.3055 | 147.826 | 253.939 | -20.3114 |
| headroom_m4 | mV | temp=0 | 53.1436 | 165.468 | 18.3114 | 199.159 |
| headroom_m4 | mV | temp=85 | 33.8358 | 146.647 | -1.6527 | 179.786 |
| headroom_mp2 | mV | temp=0 | 86.0727 | 235.372 | 14.5318 | 315.751 |
| headroom_mp2 | mV | temp=85 | 70.1125 | 214.744 | -7.55561 | 301.234 |
| headroom_o1 | mV | temp=0 | 20.0121 | 175.635 | 8.04745 | 184.341 |
| headroom_o1 | mV | temp=85 | -7.20041 | 144.385 | -19.0021 | 154.892 |
| headroom_ota_n | mV | temp=0 | 46.514 | 14.6545 | 19.055 | 41.8431 |
| headroom_ota_n | mV | temp=85 | 37.2823 | 36.3986 | 42.5873 | 33.0396 |
| headroom_ota_p | mV | temp=0 | 43.8806 | 42.4972 | 43.378 | 42.3835 |
| headroom_ota_p | mV | temp=85 | 53.7137 | 52.0387 | 53.6626 | 51.3372 |
| headroom_out | mV | temp=0 | 366.941 | 550.035 | 380.483 | 531.705 |
| headroom_out | mV | temp=85 | 360.215 | 542.953 | 375.009 | 523.695 |
| headroom_vo | mV | temp=0 | 11.9763 | 180.84 | -8.03716 | 198.083 |
| headroom_vo | mV | temp=85 | -12.4137 | 151.656 | -33.4458 | 170.989 |
| low_cutoff | MHz |  | 0.113378 | 0.17279 | 0.0697853 | 0.255073 |
| peaking | dB |  | 0.712899 | 1.29262 | 0.558821 | 1.26338 |
| phase_margin | deg |  | 76.9477 | 51.0977 | 97.2353 | 47.7814 |
| phase_margin_replica | deg |  | 77.7935 | 53.8157 | 95.3849 | 50.2513 |
| post_amplifier_gain | dB |  | 11.0406 | 13.0314 | 8.66576 | 15.0587 |
| transimpedance | dBΩ |  | 57.3353 | 61.481 | 54.6441 | 63.5755 |
