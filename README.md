# apptia

apptia is one lane of a photoreceiver front end for a short-reach parallel multimode link: a 10 Gb/s transimpedance amplifier on IHP SG13G2, with sg13_lv devices only, from one 1.2 V supply (1.08 to 1.32 V, 0 to 85 C). It turns the current of a PIN photodiode into a differential voltage for the limiting amplifier that follows.

The input stage is a common-gate feedforward core. M1 is the common-gate input device and M4 its current source. A pass transistor, M2, carries the input up to node x, where it drives the booster M3, and M3 drives the gate of M1. Because M3 sees x instead of the input, the input can sit only a saturation voltage above ground, and M1, M2 and M3 each keep about half a volt across gate and drain at 1.08 V. The booster loop lowers the input impedance by 1 + |A2A3| at the same current, which moves the pole of the 320 fF photodiode and pad up into the signal band. The gate of M2 (vg2) comes from a divider between vdd and a copy of M3's level, which holds the input near 0.23 V at 1.08 V and lets it follow the supply only as far as M2's headroom allows. R3 takes what is left, so M3's current stays within a factor of two over the corners.

A quarter-scale replica of the core sets the reference level through a 5 MHz low-pass, whose capacitor returns to a node that follows the supply as the core's output does. Two resistive-load post-amplifier stages make the output differential. A DC cancellation loop senses the outputs, integrates them and sinks the average photocurrent at the input through an nMOS device. A beta multiplier over an rsil resistor, with start-up, biases every block with a current that hardly moves over temperature, so every I R drop on the rppd loads stays within a few percent over the corners.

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
| dcl_en | input | at vdd the DC cancellation loop is closed; at 0 it is open, and the sink's gate is held at a fixed bias level |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

The figures below come from `signoff run` on each configuration, at the four locked corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, 0 C). In the lane rows cgff_core and pa_stage1 run as their extracted layouts (capacitance only), and the other blocks as schematics with estimated wire loads. The rows on levels and headroom run on the schematics in `signoff/apptia_levels.toml`, at 0 C and 85 C at each corner. The offset rows are 30 fixed-seed mismatch samples at tt, and the dark sink row 30 samples at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Bit errors, PRBS7 | 0 | 0 | 0 | 0 | 0 | met |
| Transimpedance at 100 MHz (dBOhm) | at least 57 | 59.7 | 58.6 | 57.4 | 61.1 | met |
| -3 dB bandwidth, extracted (GHz) | at least 5 | 6.39 | 5.35 | 5.02 | 7.55 | met |
| -3 dB bandwidth, stretch (GHz) | at least 7 | 6.39 | 5.35 | 5.02 | 7.55 | stretch |
| Peaking (dB) | at most 1.5 | 0.83 | 0.67 | 0.57 | 1.26 | met |
| Low cutoff (MHz) | at most 1 | 0.15 | 0.10 | 0.06 | 0.29 | met |
| Input noise, 1 kHz to 5 GHz (uA) | at most 3 | 2.59 | 2.43 | 2.70 | 2.55 | met |
| Input noise, stretch (uA) | at most 2 | 2.59 | 2.43 | 2.70 | 2.55 | stretch |
| Booster loop phase margin (deg) | at least 50 | 60.3 | 70.3 | 80.6 | 52.0 | met |
| Replica booster phase margin (deg) | at least 50 | 62.7 | 71.6 | 80.7 | 54.6 | met |
| DC loop phase margin (deg) | at least 50 | 84.7 | 86.2 | 87.4 | 80.9 | met |
| Start-up, transimpedance after ramp and held dead bias (dBOhm) | at least 57 | 59.8 | 58.7 | 57.6 | 61.2 | met |
| Eye opening (%) | at least 60 | 94.5 | 87.1 | 80.8 | 96.9 | met |
| Jitter at the decision threshold (ps) | at most 20 | 6.8 | 16.4 | 16.1 | 1.5 | met |
| Power (mW) | at most 9.5 | 9.26 | | | | met, tt only |
| Offset, loop closed, 0.5 mA (mV, 3 sigma) | within 10 | -5.5 to 5.8 | | | | met, tt only |
| Offset, loop open, dark (mV, sigma) | no limit | 49.9 | | | | printed |
| Model bandwidth against the extracted lane | at most 10 % | 1.5 | 1.2 | 1.2 | 1.3 | met |

The project's own rows:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Offset, loop closed, dark (mV, 3 sigma) | within 10 | -5.6 to 5.8 | | | | met |
| Dark sink current, mean less 3 sigma (uA) | at least 0 | 92.9 | 42.9 | 61.2 | 141 | met |
| Whole-band input noise (uA) | at most 3 | 3.35 | 2.85 | 3.13 | 3.65 | stretch |
| Start-up time of the bias (us) | at most 2 | 0.14 | 0.27 | 0.23 | 0.08 | met |
| Supply rejection, 1 MHz to 10 GHz (V/V) | at most 0.5 | 0.93 | 0.72 | 0.69 | 1.27 | missed, open |
| Post-amplifier gain (dB) | at least 7.5 | 12.3 | 10.3 | 9.4 | 14.4 | met |
| Booster loop gain, the lesser of 0 and 85 C | 3.6 to 8.5 | 5.3 | 4.4 | 4.4 | 5.6 | met (6.9 at ff_cold, 0 C) |
| Least headroom margin (mV) | at least 0 | 31.0 | 8.5 | 8.5 | 9.3 | met |
| Core bandwidth into pa_stage1, drawn (GHz) | at least 7 | 7.76 | 6.42 | 5.94 | 9.60 | missed, open |
| Stage 1 bandwidth from the core's R1, drawn (GHz) | at least 8 | 9.06 | 8.17 | 8.11 | 9.93 | met |
| Model transimpedance at 100 MHz (dBOhm) | at least 57 | 59.7 | 58.6 | 57.4 | 61.1 | met |
| Model peaking less the lane's (dB) | within 0.5 | -0.24 | -0.09 | -0.27 | -0.45 | met |
| Model low cutoff against the lane's (%) | at most 20 | 2.1 | 2.1 | 2.4 | 1.9 | met |

The least headroom margin is the lowest of the eleven headroom rows over both temperatures at each corner (so ss_cold and ss_hot, which differ only in temperature, share it): the OTA's mirror at 0 C at tt and at 1.08 V, and M2 at 85 C at ff_cold. The stage 1 tail keeps 23 mV at 1.08 V and 85 C, and the stage 2 tail 26 mV.

The input noise is the output noise integrated from 1 kHz to 5 GHz, divided by the transimpedance at 100 MHz. The whole-band input noise is the output noise integrated from 1 kHz to the end of a sweep past 20 GHz (40 GHz here), divided by the same transimpedance, and it is the figure the datasheet's sensitivity will use, because the decision circuit sees the whole band.

The dark sink row is a 3-sigma row whose limit binds its lower end, so it quotes the mean less 3 sigma (the upper ends are 425, 308, 319 and 578 uA).

Every lane bench loads the outputs with a copy of pa_stage1 as it ships, on its own bias and supply (`benches/lane_load.sp`). The lane's bandwidth on the schematics, with no wire loads on the two drawn cells (`signoff sim signoff/apptia.toml ac --schematic`), is 6.84 GHz at tt, 5.79 GHz at ss_cold, 5.42 GHz at ss_hot and 8.06 GHz at ff_cold, so drawing cgff_core and pa_stage1 costs 6 to 8 %. The bandwidth row holds with 0.5 % to spare at ss_hot (`doc/attempts/bandwidth.md`). The supply rejection stays open (`doc/attempts/supply_rejection.md`). Both drawn cells pass DRC and LVS, and their scripts size their straps and via arrays for the current at ff_cold. Each script prints its devices' effective gate resistance with gm Rg at ff_cold, 0.09 at most (`make layout`). cgff_core takes 13,250 um2, most of it decoupling, and pa_stage1 880 um2.

The planted faults are all caught: removing the start-up device (`no_startup`, row `startup_time`), swapping the DC loop OTA's inputs (`ota_inputs_swapped`, 125 bit errors at tt), giving pa_stage2's tail half its fingers (`pa2_tail_halved`, caught by the model's own transimpedance row), and dropping one of pa_stage1's loads onto the other output's rail in its layout script (`pa1_load_to_outn`, LVS).

The four-lane array (`cells/apptia_quad.sp`, `doc/quad.md`) places four lanes at a 250 um pitch, each with `pd_bias`, which decouples its photodiode's cathode to the lane's own ground. With three aggressor lanes at 1 mA and 400 uA peak-to-peak, the victim keeps 0 bit errors, an opening of 88.4 % at worst (ss_hot) and 13.3 ps of jitter at worst (ss_hot) on the schematics (`signoff run signoff/apptia_quad.toml`). With the drawn cells extracted (`make quad-drawn`) it keeps 0 bit errors, 77.9 % and 16.3 ps at ss_hot and 84.9 % and 16.7 ps at ss_cold.

The behavioural model (`model/apptia.va`) takes its parameters from block simulations at each corner in the `model` bench, and `doc/architecture.md` gives its equations. The long runs on it (a PRBS15 eye at every corner and the photodiode sweep from 200 to 500 fF) are in `doc/model_runs.md`, misses included. The datasheet is `doc/datasheet.md`, with the sensitivity from the whole-band noise.

Plots are in `doc/plots` (made by `make plots`): the transimpedance at the four corners (`transimpedance.png`), the PRBS7 eye at the worst corner (`eye_worst.png`), the input noise density (`noise.png`), bandwidth and opening against photodiode capacitance from the model (`pd_sweep.png`), power by block (`power.png`), the gm/ID tables the devices were sized from (`gmid_tt.png`) and the two layouts (`layout_cgff_core.png`, `layout_pa_stage1.png`). The crossings that the specification's ranges allow are in `doc/crossings.md`, misses included.

## Use

Two commands do all the set-up on a fresh machine, including a Python virtual environment under `build/` with pytest, NumPy and Matplotlib from the package registry:

| Command | What it does |
|---|---|
| `make` | draws the two cells and runs the typical channel (`ac` and `eye` at tt), then prints its table |
| `make test` | what CI runs: gm/ID tables, the Python tests, the drawn cells, `signoff run` on every configuration in `signoff/`, then the open list |

Other targets, all outside CI: `make layout` writes `build/gds/`, `make model-runs` runs the model bench at every corner and the long runs on the model into `doc/model_runs.md` (about six minutes), `make plots` remakes the plots in `doc/plots` (it runs the model runs and the lane's ac, noise and eye at every corner, about ten minutes), `make quad-drawn` runs the four-lane crosstalk benches with the drawn cells extracted (over ten minutes a corner), and `make crossings` runs the crossings into `doc/crossings.md` (about five minutes).

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF for the model, KLayout with the kit's PCells, Python 3, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/apptia.toml` | models | every locked row and the lane rows of the project, with cgff_core and pa_stage1 extracted (capacitance only) and the other blocks on their schematics with estimated wire loads, and the model against them |
| `signoff/apptia_levels.toml` | models | operating point, headroom and booster gain, on the schematics, because the extracted netlists do not keep the device names these rows read and capacitance moves no DC level |
| `signoff/cgff_core.toml` | analog | the drawn core: DRC, LVS, extraction and its own bandwidth row |
| `signoff/pa_stage1.toml` | analog | the drawn first stage: DRC, LVS, extraction, its own bandwidth row and the planted layout fault |
| `signoff/apptia_quad.toml` | models | the four-lane array's crosstalk rows on the victim lane, on the schematics (the extracted array runs outside CI, `make quad-drawn`) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file: the leaves and the two parents (`apptia_open` with every loop cut brought out, `apptia` with them tied) |
| layout | one KLayout script a drawn cell (cgff_core, pa_stage1) |
| benches | ngspice decks, the photodiode model, the next-stage load, the PRBS7 stimulus (generated by `python3 -m apptia.prbs 0 in`), and under `benches/model` the model bench's block decks |
| apptia | Python: gm/ID tables, measurements, PRBS stimulus, the model's parameters and long runs, plots, the crossings report |
| model | the Verilog-A model of the lane |
| signoff | the locked limits copy, the configurations, the pending list |
| crossings | the configurations that add the crossing corners, outside CI |
| quad | the four-lane array's configuration with the drawn cells extracted, outside CI |
| tests | pytest, with inputs in `tests/cases` and planted faults in `tests/faults` |
| doc | datasheet, architecture, design review, failure notes, attempts on open rows, crossings, model runs, plots |
