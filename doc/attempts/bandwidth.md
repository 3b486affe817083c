# bandwidth: -3 dB bandwidth of at least 5 GHz, core extracted, at the worst corner

The row is met since attempt 5, with 5.09 GHz at ss_hot. Every figure below comes from `signoff sim signoff/apptia.toml ac --corner C`, on the schematic with estimated wire loads unless it says extracted (cgff_core and pa_stage1 drawn, capacitance extracted). The rows of attempts 4 and 5 at all four corners are from `signoff run signoff/apptia.toml`.

| Attempt | ss_cold | ss_hot | tt | ff_cold | Transimpedance, worst |
|---|---|---|---|---|---|
| 1. First lane | 4.56 | 4.72 | 6.28 | 7.8 | 58.7 dBOhm (ss_hot) |
| 2. Bias-set booster, headroom closed | 4.40 | 4.49 | 5.32 | 6.12 | 59.5 dBOhm (ss_cold) |
| 3. Temperature-flat bias, denser post-amplifier | 5.09 | 4.71 | 6.14 | 7.42 | 58.5 dBOhm (ss_hot) |
| 3, extracted | 4.75 | 4.42 | 5.76 | 7.03 | 58.4 dBOhm (ss_hot) |
| 4. Gain moved from R1 to stage 2, stage 1 without cross capacitors | 6.03 | 5.64 | 7.24 | 8.67 | 57.5 dBOhm (ss_hot) |
| 5. Attempt 4 with both cells redrawn, extracted | 5.48 | 5.09 | 6.56 | 7.98 | 57.4 dBOhm (ss_hot) |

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

## Why the earlier analysis stopped short

Attempt 3 concluded that resistive-load stages at 1.08 V stop near 4.7 GHz on the schematic. That held for gain spread evenly, with stage 1 neutralised for a drive it does not have. With stage 1 small, stage 2 carrying the gain at a low load, and more current in M1 in place of R1, the same topology at the same supply reaches 5.64 GHz on the schematic.
