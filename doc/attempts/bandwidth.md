# bandwidth: -3 dB bandwidth of at least 5 GHz, core extracted, at the worst corner

The row is met, with 5.02 GHz at ss_hot into the next-stage copy as it ships (attempt 6, 5.04 GHz before the drawn cells' gate bars and pair leads were redrawn, `doc/failure_notes.md`). Every figure below comes from `signoff sim signoff/apptia.toml ac --corner C`, on the schematic with estimated wire loads unless it says extracted (cgff_core and pa_stage1 drawn, capacitance extracted). The rows of attempts 4 to 6 at all four corners are from `signoff run signoff/apptia.toml`. Attempts 1 to 5 drove a next-stage copy with 25 fF, later 18 fF, cross capacitors, a lighter load than the pa_stage1 copy that the specification names.

| Attempt | ss_cold | ss_hot | tt | ff_cold | Transimpedance, worst |
|---|---|---|---|---|---|
| 1. First lane | 4.56 | 4.72 | 6.28 | 7.8 | 58.7 dBOhm (ss_hot) |
| 2. Bias-set booster, headroom closed | 4.40 | 4.49 | 5.32 | 6.12 | 59.5 dBOhm (ss_cold) |
| 3. Temperature-flat bias, denser post-amplifier | 5.09 | 4.71 | 6.14 | 7.42 | 58.5 dBOhm (ss_hot) |
| 3, extracted | 4.75 | 4.42 | 5.76 | 7.03 | 58.4 dBOhm (ss_hot) |
| 4. Gain moved from R1 to stage 2, stage 1 without cross capacitors | 6.03 | 5.64 | 7.24 | 8.67 | 57.5 dBOhm (ss_hot) |
| 5. Attempt 4 with both cells redrawn, extracted | 5.48 | 5.09 | 6.56 | 7.98 | 57.4 dBOhm (ss_hot) |
| 5, extracted, into the copy as it ships | 5.14 | 4.78 | 6.09 | 7.20 | 57.4 dBOhm (ss_hot) |
| 6. Stage 2 at more current, gain moved from stage 1, stage 1 pair in wider fingers, extracted | 5.36 | 5.04 | 6.40 | 7.57 | 57.4 dBOhm (ss_hot) |
| 6, schematic | 5.79 | 5.42 | 6.84 | 8.06 | 57.4 dBOhm (ss_hot) |

## Attempt 1: first lane

The post-amplifier pairs ran at 75 uA/um (gm/ID 6.3). Their tails sat out of saturation at the slow corners, where vo fell to 0.72 V, so the stage currents were set by the headroom left over and fell by a third. The booster current followed the R3 drop (75 mV at ss_cold). Both starved the slow corners. This is the design that the bias and headroom rows were written against.

## Attempt 2: bias-set booster, headroom closed

The level generator put `in` near 0.23 V at 1.08 V, which gave R3 0.2 V and M3 0.6 mA at ss_cold (0.24 mA before). The post-amplifier pairs went to 25 uA/um with 0.22 V load drops, which saturated every tail at 0 C and 85 C. Each stage then loaded the one in front with a pair three times as wide, and the lane lost 1 GHz at tt while the slow corners stayed near 4.4 GHz. Trading 1 dB of transimpedance for lower loads gained only 0.07 to 0.15 GHz at ss_cold (R1, stage 1 and stage 2 loads each cut by 10 to 15 %).

## Attempt 3: temperature-flat bias, denser post-amplifier

The beta multiplier's resistor became rsil, whose temperature coefficient cancels that of Vt, so the drops stopped growing toward 85 C. That moved 40 mV of headroom to ss_hot, which let the pairs run at 40 uA/um (gm/ID near 7.5) and the tails 20 % higher with 17 % lower stage 1 loads. The probe of the lane at ss_hot (`ac` with the nodes saved) gives the core's output 5.6 GHz, stage 1 7.4 GHz and stage 2 6.3 GHz, so no single block sets the figure. Drawing cgff_core and pa_stage1 cost another 8 to 12 %, much of it in the per-finger device model of the extracted netlist and the coupling between the kit's source and drain strips. The signed-off figures come from `signoff run signoff/apptia.toml`, after the stage 1 loads went to 2.25 um and the tails to 8 um fingers (on the schematics, without wire loads on the drawn cells: 5.35, 5.00, 6.46 and 7.81 GHz).

## Attempt 4: gain placement and stage 1's neutralisation

Attempt 3 took the stages' loads as the lever and found 0.05 to 0.07 GHz for each 10 % of load given up. The core's R1 is the better lever: vo carries M1's drain, stage 1's input and R1's own body, and R1 10 % lower bought 0.19 GHz at ss_hot for 0.84 dB. The steps below, each on the one before, are at ss_hot on the schematic.

| Step | Bandwidth (GHz) | Transimpedance (dBOhm) |
|---|---|---|
| attempt 3 as it stood | 5.00 | 58.37 |
| stage 1's cross capacitors removed, the next-stage copy keeping its own | 5.24 | 58.31 |
| the same, with the next-stage copy also without them | 4.70 | 58.31 |
| R1 15 % lower in the core and the replica | 5.47 | 57.06 |
| M4 eight units more (I1 up a sixth), M1 in 18 fingers, R2 10 % lower, stage 2 loads 8 % higher, replica dummy halved | 5.52 | 57.54 |
| stage 1 at three quarters of its width and current, its loads a third higher | 5.75 | 57.41 |
| stage 2 at five quarters of its current, its loads a fifth lower | 5.76 | 57.52 |
| M4 back to 54 units, R2 at 1.1 kohm | 5.73 | 57.45 |
| the next-stage copy's cross capacitors scaled to its smaller pair, 25 to 18 fF | 5.64 | 57.45 |

Stage 1 is driven from one side, so its cross capacitors only loaded vo and outn (`doc/failure_notes.md`). The next-stage copy is driven from both sides and keeps them in `benches/lane_load.sp`. More I1 at the same vo level raised gm1, which let R1 fall without the input's impedance rising, but the booster margin at ff_cold fell to 49.3 deg on the schematic. R2 at 1.1 kohm gave back 2 deg for 0.03 GHz. M4 went from 56 to 54 units because the dark sink fell to 8.5 uA (mean less 3 sigma at ss_cold), and a smaller stage 1 lightened vo. Half of stage 1 peaked the lane 2.4 dB at tt, so it stops at three quarters. The next-stage copy is pa_stage1 itself, so when stage 1 shrank its cross capacitors had to shrink with its Cgd, or they would have over-neutralised the load (25 fF left its input about -4 fF). Over the whole attempt the input noise at ss_hot rose from 2.47 to 2.78 uA on the schematic (`noise --schematic`), the post-amplifier's part of it from 1.01 to 1.25 uA.

## Attempt 5: both cells redrawn

The first drawings cost 11.7 % at ss_hot. The redrawn cells are sized for each branch's current at ff_cold and draw less metal on in, vo, x and the stage 1 outputs (`doc/architecture.md` gives the capacitance by net). On the same schematic (5.64 GHz at ss_hot), pa_stage1 drawn alone gives 5.38 GHz, cgff_core drawn alone 5.25 GHz and both 5.09 GHz, so the drawings now cost 9.8 %. What remains is mostly the kit's own source and drain strips, M4's diffusion on `in`, and the extracted netlist's device for every finger.

Stage 2's cross capacitors at 35 fF instead of 32 fF reach 5.12 GHz at ss_hot, but add 1.4 ps of jitter at ss_cold and 0.5 dB of peaking at ff, 0 C, 1.32 V with high-value passives (1.77 dB against 1.26 dB, `crossings/apptia_crossings.toml ac`), so they stay at 32 fF. The margin over the row is 1.8 % at ss_hot, less than the 4 % aimed at.

## Attempt 6: the next-stage copy as it ships

The benches loaded the outputs with a pa_stage1 copy that carried 18 fF cross capacitors. pa_stage1 itself has none, so the copy's pair loaded each output with its Miller capacitance in full once they were removed, and the lane fell to 4.78 GHz at ss_hot. A probe of that run (node ratios at 200 points a decade) put the core at 5.88 GHz, stage 1 at 7.48 GHz and stage 2 into the copy at 5.92 GHz. Per femtofarad added, the lane lost 15 MHz at vo, 26 MHz at each stage 1 output and 17 MHz at each lane output. With no load at all it would reach 5.26 GHz, because the core alone holds it near 5.9 GHz, and halving R1 took the core only to 6.76 GHz, since the input side sets most of its response.

The steps below, each on the one before, are extracted at ss_hot, with the booster margin at ff_cold and the power at tt (`signoff sim signoff/apptia_levels.toml power --corner tt`, schematic). cgff_core is as it was drawn.

| Step | Bandwidth (GHz) | Transimpedance (dBOhm) | Booster margin (deg) | Power (mW) |
|---|---|---|---|---|
| attempt 5 into the copy as it ships | 4.78 | 57.44 | 52.1 | 8.88 |
| stage 2 at a tenth more current and width, loads 281 Ohm, cross capacitors 45 fF | 4.93 | 57.88 | 52.0 | 9.17 |
| stage 1 loads from 423 to 384 Ohm | 5.05 | 57.19 | 52.0 | 9.25 |
| stage 1 pair in four 3.4 um fingers a side (eight of 1.7 um before) | 5.07 | 57.41 | 51.9 | 9.26 |
| cross capacitors back to 41 fF, for jitter | 5.04 | 57.41 | 52.0 | 9.26 |

Each lever bought this much. Current in stage 2 buys gain at almost no bandwidth (a tenth more current, 0.43 dB), and larger cross capacitors over-neutralise the stage 1 outputs, the most sensitive node, at the cost of about half their value on each lane output. The stage 1 load is the cheapest place to give back gain (0.17 GHz a dB at ss_hot in the step above, against about 0.12 GHz a dB for R1 in a what-if), because it lightens vo and both outputs through the Miller part of pa_stage1's input and of its copy. Fewer, wider fingers in the stage 1 pair take 13 mV less Vgs at ss, 85 C and carry fewer finger edges into the extracted netlist, which gave 0.22 dB. At 45 fF the jitter at ss_cold rose to 17.2 ps (with M1 in wider fingers, below), and 43 fF gave 5.06 GHz and 17.1 ps, so the capacitors stay at 41 fF, with 16.4 ps. The PRBS15 eye on the model reads 21.0 ps at ss_cold, over the 20 ps of the specification's PRBS7 row (19.4 ps before, `doc/model_runs.md`), while the model's own PRBS7 run reads 19.8 ps against the transistors' 16.4 ps there.

Tried and not kept:

| What-if | Bandwidth (GHz) | Why not kept |
|---|---|---|
| R1 10 % lower, stage 2 loads 12 % higher | 4.89 | the outputs about 40 mV lower, where the copy's tail already sits out of saturation |
| stage 1 loads 20 % lower, stage 2 loads 25 % higher | 4.96 | the outputs about 90 mV lower |
| stage 2 at a fifth more current, 49 fF cross capacitors | 4.99 | 0.58 mW more, 9.47 mW at tt |
| a cross-coupled pair with a 20 fF source capacitor on the outputs, 0.16 mA a side | 4.97 | 0.86 dB of peaking at ss_hot and 1.23 dB at ff_cold for 0.19 GHz and 0.38 mW |
| M1 in eight 4.95 um fingers, with R3 at 300 Ohm and R2 at 930 Ohm, on the steps above | 5.08 | see below |
| M3 in four 3 um fingers | 4.85 | its lower Vgs takes x down, and beside M1's eight fingers it left M2 1 mV of headroom at ff, 85 C |

The first four were run on copies of the extracted ss_hot run with the netlist edited by hand, and the last two as drawn cells. M1 in fewer, wider fingers carries less per-finger capacitance on `in` and vo, and it also helped the jitter (15.5 ps at ss_cold), but the wider fingers' lower threshold takes 20 mV off Vgs1. R3's drop grows by that much, and the booster's current with it, by more at the slow corners with low-value resistors than at the fast ones with high-value resistors. That moves two listed headroom misses of the crossings (`signoff sim crossings/levels_crossings.toml op`) in opposite directions with R3: at 300 Ohm Mp2 went from 7.6 to 14.4 mV short at ss, 1.08 V, 85 C with low-value passives, and at 306 Ohm, with Mp2 still 11.8 mV short, M2 went from 20.3 to 22.9 mV short at ff, 1.32 V, 85 C with high-value passives. Twelve and fourteen fingers, and M3 in four fingers beside M1's eight, left the two misses together 1.7 to 2.9 mV worse, against the 2.8 mV that a tenth of each allows, so R3 could at best share the loss out at the edge of both. Since a change that worsens a listed miss by more than a tenth is left out, cgff_core stays as drawn.

The margin is 0.8 % at ss_hot, and every other row holds at every corner. Of the listed misses, supply rejection went to 0.94 V/V at tt and 1.28 V/V at ff_cold (from 1.02 and 1.42), the core's own bandwidth stays at 5.95 GHz at ss_hot, and stage 1's reaches 8.16 GHz, which meets its 8 GHz. At the crossings the transimpedance at ss, 1.08 V, 85 C with low-value passives, the booster margin at ff, 1.32 V, 0 C with high-value passives and the headroom misses moved as `doc/crossings.md` gives. The dark sink at ss_cold kept 42.9 uA (mean less 3 sigma) against 68.6 uA, because stage 1's lower gain refers stage 2's offset to the input as more current.

## Why the earlier analysis stopped short

Attempt 3 concluded that resistive-load stages at 1.08 V stop near 4.7 GHz on the schematic. That held for gain spread evenly, with stage 1 neutralised for a drive it does not have. With stage 1 small, stage 2 carrying the gain at a low load, and more current in M1 in place of R1, the same topology at the same supply reaches 5.64 GHz on the schematic.
