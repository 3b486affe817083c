# core_bandwidth: cgff_core into pa_stage1, drawn, at least 7 GHz

A row of the project's own in `signoff/cgff_core.toml`, from the lane's budget: the lane's 5 GHz takes the core and each post-amplifier stage near 7 GHz. The bench (`benches/core_block.sp`) drives the core from the photodiode model at 0.5 mA with the sink's gate searched to the closed-loop level, and loads it with pa_stage1. Figures from `signoff sim signoff/cgff_core.toml core_block --corner ss_hot`, with `--schematic` where it says so.

| Attempt | Schematic, ss_hot | Drawn, ss_hot | Drawn, tt |
|---|---|---|---|
| 1. First drawing, the core as it stood before the bias change (M4 in 104 fingers) | 5.97 | 5.31 | 6.85 |
| 2. Bias-set core (Mp2 40 um, M4 in 98 fingers, R1 of 325 Ohm) | | 5.18 | |
| 3. M4 in 48 fingers of 4 um | 5.82 | 5.16 | 6.88 |
| 4. Gain moved to stage 2 (R1 272 Ohm, M1 in 18 fingers, M4 in 54), cell redrawn for current and less wiring | 6.64 | 5.95 | 7.77 |

The drawn core loses about 11 % against its schematic. About 4 % of that is the extracted netlist's device for every finger, about 5 % the coupling between the kit's source and drain strips (out to in 4.2 fF in M1, x to vdd 4.2 fF in Mp2), and about 3 % the wiring. The schematic itself stays under 7 GHz at the slow corners, for the reasons in `doc/attempts/bandwidth.md`: the core's output pole (R1 with M1's drain and pa_stage1's Miller input) and the booster's current at 1.08 V.

In attempt 4 the core's transimpedance falls with R1 (47.98 dBOhm at ss_hot), so its pole moves up, and the redrawn cell costs 10 % against its schematic where the first drawing cost 11 %. Every gate finger of M1 to M3 is now contacted, the drain strips carry metal only at the end that meets their bar, and a ptap ring closes around M1 to M3. `in` carries 21 fF of wiring against 37 fF for the old drawing at the new sizes. The row's 7 GHz came from a budget that split the lane's gain evenly, and with the gain moved to stage 2 the lane meets its 5 GHz with the core at 5.95 GHz, so the row stays open as a budget that the design no longer follows.

Since M4's and Mp2's gate bars were contacted beside every drain (`doc/failure_notes.md`), the drawn core gives 5.94 GHz at ss_hot and 7.76 GHz at tt, into pa_stage1 as it now stands, and 6.63 GHz at ss_hot on the schematic.
