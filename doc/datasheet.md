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
| pa_stage1 | first differential stage, driven from one side, drawn | 1.52 |
| pa_stage2 | second stage with cross-coupled Cgd neutralisation, most of the gain, drives the output load | 2.89 |
| dc_loop | sense filters, folded-cascode OTA, 16.9 pF integrator, photocurrent sink | 0.0015 |
| bias_gen | beta multiplier over rsil with start-up, every bias line | 0.41 |

The power by block is from `signoff sim signoff/apptia_levels.toml power --corner tt` (schematic, operating point at 0.5 mA), 8.88 mW in all, which agrees with the eye bench's 8.89 mW taken from its transient.

## Ports

| Pin | Direction | Function |
|---|---|---|
| in | input | photodiode anode. The photocurrent flows into this pin. |
| outp, outn | output | differential output. outp rises with the photocurrent. Drives one pa_stage1-like input with 18 fF cross capacitors. |
| dcl_en | input | at vdd the DC cancellation loop is closed. At 0 it is open and the sink stands at 240 uA. |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Average photocurrent | 0 to 1 mA (the sink reaches 1 mA at ss, 85 C) |
| Photodiode | 220 fF of depletion capacitance and 100 fF of pad, on the `in` pin |
| Output load | one pa_stage1-like differential input on each output pair, neutralised with 18 fF cross capacitors (three times its Cgd) as a stage driven from both sides is |

The characteristics below are held at four corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, 0 C). The slow corners take high-value resistors and capacitors, the fast corner low ones.

## Characteristics

Every figure is at 0.5 mA of average photocurrent with the DC loop closed. Unless the table says otherwise, it comes from `signoff run signoff/apptia.toml` with cgff_core and pa_stage1 extracted (capacitance only) and the other blocks on their schematics with estimated wire loads.

| Characteristic | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Transimpedance at 100 MHz (dBOhm) | at least 57 | 59.7 | 58.6 | 57.4 | 61.2 | extracted, `ac` |
| -3 dB bandwidth (GHz) | at least 5 | 6.56 | 5.48 | 5.09 | 7.98 | extracted, `ac` |
| -3 dB bandwidth (GHz) | | 7.24 | 6.03 | 5.64 | 8.67 | schematic, `ac --schematic` |
| Peaking (dB) | at most 1.5 | 0.84 | 0.68 | 0.57 | 1.28 | extracted, `ac` |
| Low cutoff (MHz) | at most 1 | 0.16 | 0.11 | 0.06 | 0.30 | extracted, `ac` |
| Input noise, 1 kHz to 5 GHz (uA rms) | at most 3 | 2.59 | 2.43 | 2.70 | 2.55 | extracted, `noise` |
| Input noise, whole band (uA rms) | | 3.45 | 2.90 | 3.16 | 3.82 | extracted, `noise` |
| PRBS7 eye opening (%) | at least 60 | 93.7 | 90.0 | 83.2 | 95.6 | extracted, `eye` |
| Peak-to-peak jitter (ps) | at most 20 | 5.5 | 15.6 | 15.5 | 1.4 | extracted, `eye` |
| Bit errors, 246 judged bits | 0 | 0 | 0 | 0 | 0 | extracted, `eye` |
| Power (mW) | at most 9.5 at tt | 8.89 | 5.51 | 5.98 | 13.3 | extracted, `eye` |
| Booster loop phase margin (deg) | at least 50 | 60.5 | 70.4 | 80.7 | 52.2 | extracted, `loop` |
| Replica booster phase margin (deg) | at least 50 | 62.7 | 71.6 | 80.7 | 54.6 | extracted, `loop` |
| DC loop phase margin (deg) | at least 50 | 84.6 | 86.2 | 87.3 | 80.7 | extracted, `dcloop` |
| Bias start-up time (us) | at most 2 | 0.14 | 0.27 | 0.23 | 0.08 | extracted, `startup` |
| Supply rejection, 1 MHz to 10 GHz (V/V) | at most 0.5 | 1.02 | 0.78 | 0.72 | 1.42 | extracted, `psrr` (missed) |
| Output offset, loop closed, 0.5 mA (mV, 3 sigma) | within 10 | -4.2 to 5.1 | | | | extracted, `offset`, 30 samples |
| Output offset, loop closed, dark (mV, 3 sigma) | within 10 | -4.2 to 5.0 | | | | extracted, `offset`, 30 samples |
| Model bandwidth against the lane (%) | at most 10 | 1.3 | 1.2 | 0.7 | 2.3 | model against extracted, `model` |

The noise rows integrate the output noise of `.noise` and divide it by the transimpedance at 100 MHz. The 5 GHz figure is the specification's row. The whole-band figure runs to the end of a sweep past 20 GHz, because the decision circuit sees the whole band, and it sets the sensitivity below.

The eye is two PRBS7 periods at 10 Gb/s (0.45 and 0.55 mA, 30 ps edges) from the operating point. The opening is the lowest 1 less the highest 0 at the best phase, over the swing of bits with equal neighbours, and the jitter is the spread of the zero crossings.

The attempts on bandwidth are recorded in `doc/attempts/bandwidth.md`. Supply rejection stays open, with its attempts in `doc/attempts/supply_rejection.md`.

## Sensitivity

For NRZ with equal noise on both levels the photocurrent swing needed for a bit error ratio set by Q is 2 Q i_n, where i_n is the input-referred rms noise current. With responsivity R and extinction ratio r (P1 over P0) the optical modulation amplitude and the average power are

    OMA = 2 Q i_n / R,    P_avg = OMA (r + 1) / (2 (r - 1))

We take the whole-band noise of the `noise` bench (extracted, `signoff run signoff/apptia.toml`), R = 0.5 A/W, Q = 7 (a bit error ratio near 1e-12) and r = 6 dB (3.98).

| Corner | Whole-band noise (uA rms) | OMA (uW) | OMA (dBm) | Average power at 6 dB (uW) | Average power (dBm) |
|---|---|---|---|---|---|
| tt | 3.45 | 96.6 | -10.2 | 80.7 | -10.9 |
| ss_cold | 2.90 | 81.3 | -10.9 | 67.9 | -11.7 |
| ss_hot | 3.16 | 88.5 | -10.5 | 73.9 | -11.3 |
| ff_cold | 3.82 | 106.9 | -9.7 | 89.3 | -10.5 |

These figures hold the lane's own noise only. The limiting amplifier's noise and the eye closure from the lane's own response (opening 83 % at ss_hot) both add to the power a link needs.

## Application

The photodiode's anode goes to `in`. Its cathode must return to the same lane's ground on chip at signal frequencies, because the photocurrent's signal flows back from the lane's ground to the cathode. `pd_bias` (`cells/pd_bias.sp`) does this: 100 ohm from the lane's vdd and 25 pF to its vss, so the cathode sits near vdd less 0.1 V at 1 mA. A cathode biased from the board makes the signal current return through the ground bond wire, and in an array that wire's bounce reaches every other lane (`doc/quad.md`). Every supply and ground pin of every lane must be bonded.

## Four-lane array

`cells/apptia_quad.sp` places four lanes at a 250 um pitch, each with its own `pd_bias`, behind one supply pad pair with 1 nH bond wires and 51 pF of pad decoupling (`doc/quad.md`). The victim is an inner lane on the PRBS7 eye pattern while the three others run uncorrelated PRBS at 1 mA average and 400 uA peak-to-peak.

| Characteristic | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Victim bit errors | 0 | 0 | 0 | 0 | 0 | schematic, `crosstalk_eye` |
| Victim eye opening (%) | at least 60 | 94.0 | 93.2 | 91.4 | 96.6 | schematic, `crosstalk_eye` |
| Victim jitter (ps) | at most 20 | 3.8 | 11.4 | 12.3 | 2.3 | schematic, `crosstalk_eye` |
| Victim eye opening (%) | at least 60 | 93.1 | 88.9 | no figure | 94.2 | extracted, `make quad-drawn`, with the next-stage copies' earlier 25 fF cross capacitors |
| Largest coupling under the victim's transimpedance (dB) | | 54.1 | 51.9 | 50.6 | 57.2 | schematic, `crosstalk_ac` |
| Power of four lanes (mW) | | 39.0 | 25.4 | 27.2 | 56.6 | schematic, `crosstalk_eye` |

The extracted array at ss_hot gave no figure, because its operating point converged only by ngspice's transient fallback (`doc/quad.md`).

## Behavioural model

`model/apptia.va` is the lane's small-signal equations, compiled with OpenVAF, with its parameters taken from block simulations at each corner by the `model` bench (`doc/architecture.md`, section Behavioural model). Its bandwidth agrees with the extracted lane within 2.3 % at every corner, its peaking within 0.47 dB and its low cutoff within 2.5 %. The long runs on it, a PRBS15 eye at every corner and the photodiode sweep from 200 to 500 fF, are in `doc/model_runs.md`, misses included.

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
