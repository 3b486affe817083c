# bandwidth: -3 dB bandwidth of at least 5 GHz, core extracted, at the worst corner

The row is missed at both slow corners. Every figure below comes from `signoff sim signoff/apptia.toml ac --corner C`, on the schematic with estimated wire loads unless it says extracted (cgff_core and pa_stage1 drawn, capacitance extracted).

| Attempt | ss_cold | ss_hot | tt | ff_cold | Transimpedance, worst |
|---|---|---|---|---|---|
| 1. First lane | 4.56 | 4.72 | 6.28 | 7.8 | 58.7 dBOhm (ss_hot) |
| 2. Bias-set booster, headroom closed | 4.40 | 4.49 | 5.32 | 6.12 | 59.5 dBOhm (ss_cold) |
| 3. Temperature-flat bias, denser post-amplifier | 5.09 | 4.71 | 6.14 | 7.42 | 58.5 dBOhm (ss_hot) |
| 3, extracted, as signed off | 4.75 | 4.42 | 5.76 | 7.03 | 58.4 dBOhm (ss_hot) |

## Attempt 1: first lane

The post-amplifier pairs ran at 75 uA/um (gm/ID 6.3). Their tails sat out of saturation at the slow corners, where vo fell to 0.72 V, so the stage currents were set by the headroom left over and fell by a third. The booster current followed the R3 drop (75 mV at ss_cold). Both starved the slow corners. This is the design that the bias and headroom rows were written against.

## Attempt 2: bias-set booster, headroom closed

The level generator put `in` near 0.23 V at 1.08 V, which gave R3 0.2 V and M3 0.6 mA at ss_cold (0.24 mA before). The post-amplifier pairs went to 25 uA/um with 0.22 V load drops, which saturated every tail at 0 C and 85 C. Each stage then loaded the one in front with a pair three times as wide, and the lane lost 1 GHz at tt while the slow corners stayed near 4.4 GHz. Trading 1 dB of transimpedance for lower loads gained only 0.07 to 0.15 GHz at ss_cold (R1, stage 1 and stage 2 loads each cut by 10 to 15 %).

## Attempt 3: temperature-flat bias, denser post-amplifier

The beta multiplier's resistor became rsil, whose temperature coefficient cancels that of Vt, so the drops stopped growing toward 85 C. That moved 40 mV of headroom to ss_hot, which let the pairs run at 40 uA/um (gm/ID near 7.5) and the tails 20 % higher with 17 % lower stage 1 loads. The probe of the lane at ss_hot (`ac` with the nodes saved) gives the core's output 5.6 GHz, stage 1 7.4 GHz and stage 2 6.3 GHz, so no single block sets the figure. Drawing cgff_core and pa_stage1 cost another 8 to 12 %, much of it in the per-finger device model of the extracted netlist and the coupling between the kit's source and drain strips. The signed-off figures come from `signoff run signoff/apptia.toml`, after the stage 1 loads went to 2.25 um and the tails to 8 um fingers (on the schematics, without wire loads on the drawn cells: 5.35, 5.00, 6.46 and 7.81 GHz).

## Why the row is out of reach with this topology

At 1.08 V each resistive-load stage must fit its load drop, its pair's Vgs and its tail's Vdsat (0.12 to 0.15 V) under the level in front of it, and the core's output must leave the same room under vdd. A stage's gain is gm/ID times its drop, and its bandwidth is bounded by the pair's fT over that gain. With 57 dBOhm to keep at the slow corners, the pairs cannot run above about 40 uA/um (fT near 38 GHz at ss) and the lane settles near 4.7 GHz at ss_hot on the schematic. More current does not help at a fixed density, because every capacitance grows with the width. The remedies left are outside the specification's topology (a third gain stage, inductive peaking) or outside its supply range.
