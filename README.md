# apptia

apptia is one lane of a photoreceiver front end for a short-reach parallel multimode link: a 10 Gb/s transimpedance amplifier on IHP SG13G2, with sg13_lv devices only, from one 1.2 V supply (1.08 to 1.32 V, 0 to 85 C). It turns the current of a PIN photodiode into a differential voltage for the limiting amplifier that follows.

The input stage is a common-gate feedforward core. M1 is the common-gate input device and M4 its current source. A pass transistor, M2, carries the input up to node x, where it drives the booster M3, and M3 drives the gate of M1. Because M3 sees x instead of the input, the input can sit only a saturation voltage above ground, and M1, M2 and M3 each keep about half a volt across gate and drain at 1.08 V. The booster loop lowers the input impedance by 1 + |A2A3| at the same current, which moves the pole of the 320 fF photodiode and pad up into the signal band. The gate of M2 (vg2) is stacked on a copy of M3's level, so x stays about 0.29 V above the input at every supply and temperature.

A quarter-scale replica of the core sets the reference level through a 5 MHz low-pass. Two resistive-load post-amplifier stages make the output differential. A DC cancellation loop senses the outputs, integrates them and sinks the average photocurrent at the input through an nMOS device. A PTAT beta multiplier with start-up biases every block.

```
               +-------------+ vo  +-----------+   +-----------+ outp
  in  o--------+ cgff_core   +---->+           +-->+           +--------o
  (photodiode) | M1..M4 R1-R3|     | pa_stage1 |   | pa_stage2 | outn
      |        +-------------+ ref |           +-->+           +--------o
      |        +-------------+---->+           |   |           |   |
      |        | cgff_replica|     +-----------+   +-----------+   |
      |        +-------------+                                     |
      +<---------------- dc_loop (rppd/cap_cmim filter, OTA, sink) <+
                bias_gen (beta multiplier, start-up, vg2 and xr levels) -> every block
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| in | input | photodiode anode; the photocurrent flows into this pin |
| outp, outn | output | differential output; outp rises with the photocurrent |
| dcl_en | input | at vdd the DC cancellation loop is closed; at 0 it is open and the sink stands at 160 uA |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

The figures below come from `signoff run signoff/apptia.toml`, on the transistor schematics with estimated wire loads (no block is drawn yet), at the four locked corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, 0 C). The offset rows are 30 fixed-seed mismatch samples at tt. The bandwidth row asks for the extracted core, so its schematic figure is only a first reading.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Bit errors, PRBS7 (tt) | 0 | 0 | 0 (tt) | met |
| Bit errors, PRBS7 | 0 | 0 | 0 (every corner) | met |
| Transimpedance at 100 MHz | at least 57 dBOhm | 60.8 | 58.7 (ss_hot) | met |
| -3 dB bandwidth | at least 5 GHz | 6.28 | 4.56 (ss_cold) | missed at ss_cold and ss_hot |
| -3 dB bandwidth, stretch | at least 7 GHz | 6.28 | 4.56 (ss_cold) | stretch, missed |
| Peaking | at most 1.5 dB | 0.88 | 1.17 (ff_cold) | met |
| Low cutoff | at most 1 MHz | 0.18 | 0.28 (ff_cold) | met |
| Input noise, 1 kHz to 5 GHz | at most 3 uA | 2.13 | 2.17 (ss_hot) | met |
| Input noise, stretch | at most 2 uA | 2.13 | 2.17 (ss_hot) | stretch, missed |
| Booster loop phase margin | at least 50 deg | 65.6 | 52.7 (ff_cold) | met |
| DC loop phase margin | at least 50 deg | 83.5 | 80.7 (ff_cold) | met |
| Replica booster phase margin | at least 50 deg | 61.8 | 49.5 (ff_cold) | missed at ff_cold |
| Start-up, transimpedance after ramp and after a held dead bias | at least 57 dBOhm | 60.9 | 58.8 (ss_hot) | met |
| Eye opening | at least 60 % | 96.1 | 96.1 (tt) | met |
| Jitter at the decision threshold | at most 20 ps | 5.2 | 12.9 (ss_cold) | met |
| Power | at most 9.5 mW | 8.77 | tt only | met |
| Offset, loop closed, 0.5 mA | within 10 mV (3 sigma) | 5.5 | tt only | met |
| Offset, loop open, dark (sigma) | no limit | 50.5 | tt only | printed |
| Model against transistors | at most 10 % | | | model not built yet |

The project adds rows of its own from the design review: the dark offset with the loop closed (5.3 mV, 3 sigma), the gain of the two post-amplifier stages (11.2 dB at tt, 7.9 dB at ss_hot, at least 7.5 dB) and the headroom of every level at every corner. The headroom of the pa_stage1 tail (-90 mV at ss_hot) and of the pa_stage2 tail (-48 mV at ss_hot) is missed at the slow corners. Every row that is missed, and every part not built yet, stands in `signoff/pending` with its best figure and reason.

Plots of the typical corner are in `doc/plots` (made by `make plots`): the transimpedance (`ac_tt.png`), the PRBS7 eye (`eye_tt.png`) and the gm/ID tables the devices were sized from (`gmid_tt.png`).

## Use

Two commands do all the set-up on a fresh machine, including a Python virtual environment under `build/` with pytest, NumPy and Matplotlib from the package registry:

| Command | What it does |
|---|---|
| `make` | runs the typical channel (`ac` and `eye` at tt) and prints its table |
| `make test` | what CI runs: gm/ID tables, the measurement tests, `signoff run` on every configuration in `signoff/`, then the open list |

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file: the leaves and the two parents (`apptia_open` with every loop cut brought out, `apptia` with them tied) |
| benches | ngspice decks, the photodiode model, the next-stage load, the PRBS7 stimulus (generated by `python3 -m apptia.prbs 0 in`) |
| apptia | Python: gm/ID tables, measurements, PRBS7 stimulus, plots |
| signoff | the locked limits copy, the configuration, the pending list |
| tests | pytest, with inputs in `tests/cases` and planted faults in `tests/faults` |
| doc | design review, failure notes, plots |
