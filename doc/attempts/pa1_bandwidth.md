# pa1_bandwidth: pa_stage1 with the core's output pole, drawn, at least 8 GHz

The row is met since attempt 5, with 8.11 GHz at ss_hot since the pair's drain leads were widened for their current.

A row of the project's own in `signoff/pa_stage1.toml`, from the lane's budget: with the core and each stage near 7 GHz, stage 1 driven through the core's R1 must reach about 8 GHz. The bench (`benches/pa1_block.sp`) drives the stage through R1 with the replica's filter on its other input and loads it with pa_stage2 and its next-stage copy. Figures from `signoff sim signoff/pa_stage1.toml pa1_block --corner C`, with `--schematic` where it says so.

| Attempt | Schematic | Drawn | Corner |
|---|---|---|---|
| 1. First drawing, pair of 12 um a side at 75 uA/um (tails out of saturation at the slow corners) | 8.02 | 7.29 | ss_cold |
| 2. Pair of 18 um a side at 40 uA/um, first drawing | 6.44 | 5.49 | ss_hot |
| 3. Signal nets on separate metals, stage 1 loads of 2.25 um, tail in 8 um fingers | 6.56 | 5.73 | ss_hot |
| 4. Pair of 13.6 um a side without cross capacitors, loads of 3.0 um, redrawn with the rails in Metal2 and poly-only dummies | 8.61 | 7.86 | ss_hot |
| 5. Pair in four 3.4 um fingers a side, loads of 2.7 um (384 Ohm), loaded by the next-stage copy as it ships | 8.58 | 8.16 | ss_hot |

Attempt 1 was faster only because its tails were starved at 1.08 V, which the headroom rows now forbid. In attempt 3 the extracted cell with every wiring capacitance on its four signal nets removed still reaches only 6.13 GHz at ss_hot (the reworked drawing before its last size changes, in a copy of the deck run by hand), because the kit's source and drain strips put 1.8 fF from each output to the tail and each cross capacitor's plate about 0.8 fF to ground. The schematic's own limit is the one in `doc/attempts/bandwidth.md`.

Attempt 4 moves the gain placement, not the drawing alone. Stage 1 is three quarters of its old size and has no cross capacitors, which only loaded vo and outn on a stage driven from one side. The bench took R1 at 272 Ohm and the next-stage copy with its 18 fF cross capacitors, as the lane's benches then had them. The drawing costs 9 % against the schematic. The shorted dummies on the tail had carried the tail's diffusion a second time in the extracted netlist, and poly-only dummies on the pair's taps remove it (tail 54.5 fF against 71.5 fF). The row misses by 0.14 GHz at ss_hot and 0.04 GHz at ss_cold.

Attempt 5 comes with the lane's own bandwidth work (`doc/attempts/bandwidth.md`, attempt 6). The 384 Ohm load (423 Ohm before) trades stage 1's gain for its output pole, and four wider fingers a side carry fewer finger edges into the extracted netlist. The bench's load is now the copy of pa_stage1 as it ships, without cross capacitors. Each drain strip of the pair later took a 0.46 um Metal1 lead over the last 0.9 um of the active and on to its rail, and each source strip two vias, for 0.46 mA at ff_cold, which cost 0.05 GHz at ss_hot (8.11 GHz drawn).
