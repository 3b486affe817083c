# apptia datasheet

apptia is one receive lane of a short-reach parallel multimode optical link: a 10 Gb/s transimpedance amplifier for a PIN photodiode, on IHP SG13G2 with sg13_lv devices only, from one 1.2 V supply. It turns the photocurrent into a differential voltage of about 60 dBOhm for the limiting amplifier that follows, with at least 5 GHz of bandwidth at every corner, cancels the average photocurrent up to 1 mA, and biases itself.

The input is a common-gate feedforward core. M1 is the common-gate input device, M2 carries the input up to node x, and the booster M3 drives M1's gate from x, so the input impedance falls by 1 + |A2A3| while each of the three devices keeps about half a volt at 1.08 V. A quarter-scale replica gives the reference level, two resistive-load stages make the output differential, and a DC loop sinks the average photocurrent at the input.

## Block diagram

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

| Block | Function | Power at tt (mW) |
|---|---|---|
| cgff_core | input stage, M4 as its current source, drawn | 3.27 |
| cgff_replica | quarter-scale core, 5 MHz filtered reference | 0.81 |
| pa_stage1 | first differential stage, driven from one side, drawn | 1.54 |
| pa_stage2 | second stage with cross-coupled Cgd neutralisation, most of the gain, drives the output load | 3.24 |
| dc_loop | sense filters, folded-cascode OTA, 16.9 pF integrator, photocurrent sink | 0.0015 |
| bias_gen | beta multiplier over rsil with start-up, every bias line | 0.41 |

The power by block is from `signoff sim signoff/apptia_levels.toml power --corner tt` (schematic, operating point at 0.5 mA), 9.26 mW in all, which agrees with the eye bench's 9.26 mW taken from its transient.

## Ports

| Pin | Direction | Function |
|---|---|---|
| in | input | photodiode anode. The photocurrent flows into this pin. |
| outp, outn | output | differential output. outp rises with the photocurrent. Drives one pa_stage1 input. Common mode 0.83 V at tt and 0 C, 0.77 V at ss, 85 C (`signoff run signoff/apptia_levels.toml`, `op`). |
| dcl_en | input | at vdd the DC cancellation loop is closed. At 0 it is open, and the sink's gate is held at a fixed bias level. |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Average photocurrent | 0 to 1 mA (the sink reaches 1 mA at ss, 85 C) |
| Photodiode | 220 fF of depletion capacitance and 100 fF of pad, on the `in` pin |
| Output load | one pa_stage1 input on each output pair, with no neutralisation, biased from its own supply. At ss, 85 C its tail runs 35 mV short of saturation at the lane's output common mode (operating point of the extracted `ac` deck). |

The characteristics below are held at four corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, 0 C). The slow corners take high-value resistors and capacitors, the fast corner low ones.

## Characteristics

Every figure is at 0.5 mA of average photocurrent with the DC loop closed. Unless the table says otherwise, it comes from `signoff run signoff/apptia.toml` with cgff_core and pa_stage1 extracted (capacitance only) and the other blocks on their schematics with estimated wire loads. At 1 mA the bandwidth falls under 5 GHz at ss_hot (4.95 GHz), and the DC loop's hump near 2 MHz takes the peaking over 1.5 dB at ff_cold (1.56 dB). These two figures are the extracted `ac` decks of `signoff sim signoff/apptia.toml ac --corner ss_hot` and `--corner ff_cold`, rerun by hand with the photocurrent at 1 mA.

| Characteristic | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Transimpedance at 100 MHz (dBOhm) | at least 57 | 59.7 | 58.6 | 57.4 | 61.1 | extracted, `ac` |
| -3 dB bandwidth (GHz) | at least 5 | 6.39 | 5.35 | 5.02 | 7.55 | extracted, `ac` |
| -3 dB bandwidth (GHz) | | 6.84 | 5.79 | 5.42 | 8.06 | schematic, `ac --schematic` |
| Peaking (dB) | at most 1.5 | 0.83 | 0.67 | 0.57 | 1.26 | extracted, `ac` |
| Low cutoff (MHz) | at most 1 | 0.15 | 0.10 | 0.06 | 0.29 | extracted, `ac` |
| Input noise, 1 kHz to 5 GHz (uA rms) | at most 3 | 2.59 | 2.43 | 2.70 | 2.55 | extracted, `noise` |
| Input noise, whole band (uA rms) | | 3.35 | 2.85 | 3.13 | 3.65 | extracted, `noise` |
| PRBS7 eye opening (%) | at least 60 | 94.5 | 87.1 | 80.8 | 96.9 | extracted, `eye` |
| Peak-to-peak jitter (ps) | at most 20 | 6.8 | 16.4 | 16.1 | 1.5 | extracted, `eye` |
| Bit errors, 246 judged bits | 0 | 0 | 0 | 0 | 0 | extracted, `eye` |
| Power (mW) | at most 9.5 at tt | 9.26 | 5.74 | 6.23 | 13.9 | extracted, `eye` |
| Booster loop phase margin (deg) | at least 50 | 60.3 | 70.3 | 80.6 | 52.0 | extracted, `loop` |
| Replica booster phase margin (deg) | at least 50 | 62.7 | 71.6 | 80.7 | 54.6 | extracted, `loop` |
| DC loop phase margin (deg) | at least 50 | 84.7 | 86.2 | 87.4 | 80.9 | extracted, `dcloop` |
| Bias start-up time (us) | at most 2 | 0.14 | 0.27 | 0.23 | 0.08 | extracted, `startup` |
| Supply rejection, 1 MHz to 10 GHz (V/V) | at most 0.5 | 0.93 | 0.72 | 0.69 | 1.27 | extracted, `psrr` (missed) |
| Output offset, loop closed, 0.5 mA (mV, 3 sigma) | within 10 | -5.5 to 5.8 | | | | extracted, `offset`, 30 samples |
| Output offset, loop closed, dark (mV, 3 sigma) | within 10 | -5.6 to 5.8 | | | | extracted, `offset`, 30 samples |
| Model bandwidth against the lane (%) | at most 10 | 1.5 | 1.2 | 1.2 | 1.3 | model against extracted, `model` |

The outputs are valid once the DC loop has settled, which the `startup` bench allows 100 us after the supply ramp. The bias start-up time above is the bias generator's alone.

The noise rows integrate the output noise of `.noise` and divide it by the transimpedance at 100 MHz. The 5 GHz figure is the specification's row. The whole-band figure runs to the end of a sweep past 20 GHz, because the decision circuit sees the whole band, and it sets the sensitivity below.

The eye is two PRBS7 periods at 10 Gb/s (0.45 and 0.55 mA, 30 ps edges) from the operating point. The opening is the lowest 1 less the highest 0 at the best phase, over the swing of bits with equal neighbours, and the jitter is the spread of the zero crossings.

The attempts on bandwidth are recorded in `doc/attempts/bandwidth.md`. Supply rejection stays open, with its attempts in `doc/attempts/supply_rejection.md`.

## Sensitivity

For NRZ with equal noise on both levels the photocurrent swing needed for a bit error ratio set by Q is 2 Q i_n, where i_n is the input-referred rms noise current. With responsivity R and extinction ratio r (P1 over P0) the optical modulation amplitude and the average power are

    OMA = 2 Q i_n / R,    P_avg = OMA (r + 1) / (2 (r - 1))

We take the whole-band noise of the `noise` bench (extracted, `signoff run signoff/apptia.toml`), R = 0.5 A/W, Q = 7 (a bit error ratio near 1e-12) and r = 6 dB (3.98).

| Corner | Whole-band noise (uA rms) | OMA (uW) | OMA (dBm) | Average power at 6 dB (uW) | Average power (dBm) |
|---|---|---|---|---|---|
| tt | 3.35 | 93.8 | -10.3 | 78.4 | -11.1 |
| ss_cold | 2.85 | 79.8 | -11.0 | 66.7 | -11.8 |
| ss_hot | 3.13 | 87.6 | -10.6 | 73.2 | -11.4 |
| ff_cold | 3.65 | 102.1 | -9.9 | 85.3 | -10.7 |

These figures hold the lane's own noise only. The limiting amplifier's noise and the eye closure from the lane's own response (opening 81 % at ss_hot) both add to the power a link needs.

## Application

The photodiode's anode goes to `in`. Its cathode must return to the same lane's ground on chip at signal frequencies, because the photocurrent's signal flows back from the lane's ground to the cathode. `pd_bias` (`cells/pd_bias.sp`) does this: 100 ohm from the lane's vdd and 25 pF to its vss, so the cathode sits near vdd less 0.1 V at 1 mA. A cathode biased from the board makes the signal current return through the ground bond wire, and in an array that wire's bounce reaches every other lane (`doc/quad.md`). Every supply and ground pin of every lane must be bonded.

## Four-lane array

`cells/apptia_quad.sp` places four lanes at a 250 um pitch, each with its own `pd_bias`, behind one supply pad pair with 1 nH bond wires and 51 pF of pad decoupling (`doc/quad.md`). The victim is an inner lane on the PRBS7 eye pattern while the three others run uncorrelated PRBS at 1 mA average and 400 uA peak-to-peak.

| Characteristic | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Victim bit errors | 0 | 0 | 0 | 0 | 0 | schematic, `crosstalk_eye` |
| Victim eye opening (%) | at least 60 | 95.4 | 92.4 | 88.4 | 96.8 | schematic, `crosstalk_eye` |
| Victim jitter (ps) | at most 20 | 5.3 | 12.7 | 13.3 | 1.5 | schematic, `crosstalk_eye` |
| Victim eye opening (%) | at least 60 | 94.0 | 84.9 | 77.9 | 96.2 | extracted, `make quad-drawn` |
| Largest coupling under the victim's transimpedance (dB) | | 54.4 | 52.2 | 50.9 | 57.6 | schematic, `crosstalk_ac` |
| Power of four lanes (mW) | | 40.4 | 26.3 | 28.2 | 58.7 | schematic, `crosstalk_eye` |

## Behavioural model

`model/apptia.va` is the lane's small-signal equations, compiled with OpenVAF, with its parameters taken from block simulations at each corner by the `model` bench (`doc/architecture.md`, section Behavioural model). Its bandwidth agrees with the extracted lane within 1.5 % at every corner, its peaking within 0.46 dB and its low cutoff within 2.4 %. The long runs on it, a PRBS15 eye at every corner and the photodiode sweep from 200 to 500 fF, are in `doc/model_runs.md`, misses included.

## Plots

Made by `make plots` from the runs named in each title.

| Plot | File |
|---|---|
| Transimpedance against frequency at the four corners, extracted | `doc/plots/transimpedance.png` |
| PRBS7 eye at the worst corner, extracted | `doc/plots/eye_worst.png` |
| Input noise current density at the four corners, extracted | `doc/plots/noise.png` |
| Bandwidth and opening against photodiode capacitance, model | `doc/plots/pd_sweep.png` |
| Power by block at tt, schematic | `doc/plots/power.png` |
| Layout of cgff_core | `doc/plots/layout_cgff_core.png` |
| Layout of pa_stage1 | `doc/plots/layout_pa_stage1.png` |
