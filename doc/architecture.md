# apptia architecture

apptia is one lane of a photoreceiver front end: a 10 Gb/s transimpedance amplifier on IHP SG13G2, with sg13_lv devices only, from one supply of 1.08 to 1.32 V over 0 to 85 C. A common-gate feedforward core takes the photodiode current, a quarter-scale replica gives the reference level, two resistive-load stages make the output differential, a DC loop sinks the average photocurrent at the input, and a beta multiplier biases every block.

This page is the plan as the project now stands. Its levels and currents come from `signoff sim signoff/apptia_levels.toml op --corner C` on the schematics, and its bandwidths from `signoff sim signoff/apptia.toml ac --corner C` with cgff_core and pa_stage1 drawn and extracted, at the four locked corners.

## Bias

The beta multiplier runs its pMOS pair in weak inversion over an rsil resistor, so its current is n Vt ln 8 / R. Vt rises by 3300 ppm/K and rsil by 3100 ppm/K, so the current is nearly flat over temperature. Every branch of the lane is a mirror of it, and every load is an rppd, so each drop I R moves by about 4 % over the resistor corners and 3 % over 0 to 85 C, and each gain gm R moves only with gm/ID. The current itself follows the rsil corner, from 1.13 mA in M4 at ss_cold to 2.15 mA at ff_cold.

A first version used an rppd in the multiplier. Its current grew by 19 % from 27 C to 85 C and so did every drop, which left ss_hot 80 mV less headroom than ss_cold.

## Level plan of the core

Three drops stack from vdd to ground through the core: R3 (vdd to vy), M1's Vgs (vy to `in`), and the input level, which M4 and the sink need at 0.2 V or more. R3 returns to vdd, so its drop is vdd less `in` less Vgs1, and that drop sets M3's current.

vg2 comes from a divider between vdd and xq (the diode copy of M3), 0.64 of the way up from xq, and `in` = vg2 less Vgs2. At 1.08 V this puts `in` near 0.23 V, as low as M4 allows, so R3 gets the rest (about 0.2 V). Toward 1.32 V, `in` follows the supply at about 0.64 V/V, which still leaves M2 its Vdsat and 50 mV at ff, 85 C, 1.32 V and bounds the R3 drop at the fast corner. x and Vgs2 hardly move with temperature at their densities, so neither does `in`. The first lane held `in` 0.29 V under x, which left R3 75 mV at ss_cold and M3 0.24 mA.

M4 runs at 7.4 uA/um (gm/ID 13 at tt, 27 C), half its first density, so that its Vdsat fits under 0.24 V at ss, 85 C. Mp2 and its vbp diode run at 24 uA/um for the same reason against vdd less x. The DC loop's sink stands at 240 uA in the dark (the replica's at 60 uA), and that current flows through M1 as well. M4 has 54 units against four replicas' 56, which keeps the dark sink 43 uA above zero at ss_cold (mean less 3 sigma of 30 samples).

| Level or current | tt | ss_cold | ss_hot | ff_cold | Needed |
|---|---|---|---|---|---|
| in (V) | 0.303 | 0.229 | 0.243 | 0.378 | 0.2, and M4's Vdsat plus 50 mV |
| x (V) | 0.750 | 0.756 | 0.737 | 0.738 | in plus M2's Vdsat plus 50 mV |
| vy (V) | 0.960 | 0.900 | 0.884 | 1.021 | in plus Vgs1 |
| vg2 (V) | 1.017 | 0.946 | 0.936 | 1.088 | under vdd |
| vo (V) | 0.939 | 0.875 | 0.856 | 0.995 | pa_stage1's pair Vgs plus its tail's Vdsat |
| I1 (mA) | 0.96 | 0.69 | 0.74 | 1.32 | |
| I2 (mA) | 0.86 | 0.61 | 0.66 | 1.18 | |
| I3 (mA) | 0.85 | 0.58 | 0.63 | 1.18 | |
| I4 (mA) | 1.57 | 1.13 | 1.22 | 2.15 | |

The columns tt and ff_cold are at 0 C, and ss_hot at 85 C, as the headroom rows run every corner at both temperatures (`signoff run signoff/apptia_levels.toml`). The tightest margins are the DC loop OTA's mirror at ss, 0 C (8.5 mV), M2 at ff, 85 C, 1.32 V (9.3 mV past its Vdsat plus 50 mV), the stage 1 and stage 2 tails at ss, 85 C (23 and 26 mV past their Vdsat) and M4 there (25 mV).

## Post-amplifier

A stage's gain is gm/ID times its load drop, and at 1.08 V the drop plus the pair's Vgs plus the tail's Vdsat must fit under vo (stage 1) or under the stage 1 output level (stage 2). A pair at 75 uA/um (gm/ID 6.3) needs 0.77 V of Vgs at ss, 0 C, which leaves no drop at all, so the first lane's tails fell out of saturation at the slow corners. The pairs now run near 47 uA/um. Every tail is saturated at every corner and both temperatures, so the stage currents are the bias's.

The gain sits mostly in stage 2. vo is the lane's slowest node, since it carries M1's drain, R1 and stage 1's input, so R1 is 272 Ohm and stage 1 is small, with a low load. Stage 2 runs at 2.7 mA with 281 Ohm loads, because its outputs carry fixed loads (the next stage and the DC loop's sensing) that a lower load drives faster, and current there buys gain at almost no bandwidth. M1 carries a fifth more current than at the first budget, which keeps the input's impedance as R1 falls. Stage 1 is driven from one side, since inn sits on the replica's filtered level, so cross capacitors would only load vo and outn, and it has none. Stage 2 is driven from both sides, and its 41 fF cross capacitors over-neutralise it, so stage 1's outputs, the lane's most sensitive nodes (26 MHz lost a femtofarad at ss_hot, `doc/attempts/bandwidth.md`, attempt 6), see part of its Cgs taken back as well.

| Stage | Pair | Tail at tt | Load | Gain at tt | Cross capacitors |
|---|---|---|---|---|---|
| pa_stage1 | 13.6 um a side in 4 fingers | 1.29 mA | 384 Ohm | 1.72 | none |
| pa_stage2 | 27.5 um a side in 11 fingers | 2.70 mA | 281 Ohm | 2.38 | 41 fF |

The outputs drive the next stage's input, a copy of pa_stage1 as it ships (`benches/lane_load.sp`), with its own bias on its own supply and no neutralisation, so its pair's Miller capacitance loads each output in full. pa_stage1's gain therefore sets the load on vo and on the lane outputs alike. At ss, 85 C the outputs sit at 0.77 V, about 80 mV under vo, and the copy's tail runs 35 mV short of saturation at 89 % of stage 1's current (an operating point of the extracted `ac` deck at ss_hot), which `signoff/pending` lists.

The tails use 8 um fingers, because the extracted netlist has one device a finger, and 328 fingers in each copy of pa_stage1 made one eye run take over ten minutes.

## Supply rejection

vo hangs from vdd through R1 and follows it through the output node's pole, while the replica's 5 MHz filter holds ref. The filter's capacitor therefore returns to a node, strk, that follows vdd through an rppd and a cap_cmim near vo's time constant. The `psrr` bench gives 0.94 V/V at tt and 1.28 V/V at ff_cold near 6 GHz (0.67 and 1.10 before the gain moved to stage 2), against 3.5 V/V with the capacitor on ground. The row of 0.5 V/V stays open, because vo's supply response near 6 GHz also carries the booster loop and M1's drain (doc/attempts/supply_rejection.md).

## Stability

The booster loop's |A2A3| at 100 MHz runs from 4.4 (ss, 85 C) to 6.9 (ff, 0 C), against 3.4 to 7.9 in the first lane. The row `booster_gain` bounds it between 3.6, under which the input pole with 0.45 pF falls below 10 GHz at ss, 0 C, and 8.5. More current in M1 raised the loop's crossover at ff_cold, and R2 went from 1.35 to 1.1 kohm to lower A2 there, which keeps 52.0 deg of margin at ff_cold with the core extracted. The replica's dummy input is about 20 fF, a sixteenth of the photodiode and pad, because its margin falls as its input capacitance grows and the replica carries only DC (54.6 deg at ff_cold).

## Bandwidth

With the core and pa_stage1 extracted the lane gives 5.35 GHz at ss_cold, 5.02 GHz at ss_hot, 6.39 GHz at tt and 7.55 GHz at ff_cold (5.79, 5.42, 6.84 and 8.06 GHz on the schematics), with 57.4 dBOhm at ss_hot, into the copy of pa_stage1 as it ships. doc/attempts/bandwidth.md gives the six attempts.

The drawings cost 7.4 % at ss_hot. On the same schematic (5.42 GHz), pa_stage1 drawn alone gives 5.27 GHz and cgff_core drawn alone 5.13 GHz (`signoff sim signoff/apptia.toml ac` with one cell's layout key taken out). The extracted wiring on the signal nets is below, from `signoff run signoff/cgff_core.toml` and `signoff/pa_stage1.toml`, against the first drawings.

| Net | First drawing (fF) | Now (fF) | Largest couplings now (fF) |
|---|---|---|---|
| in | 33.3 | 21.0 | vss 11.6, x 3.0, vbn 2.9 |
| out (vo) | 10.4 | 3.7 | in 1.8, vss 1.3 |
| x | 10.8 | 7.9 | in 3.0, vss 2.0, vdd 1.8 |
| vy | | 3.2 | vss 2.6 |
| g1 | | 3.9 | vss 2.7, in 0.8 |
| o1p, o1n | 5.4, 5.6 | 3.1, 3.2 | tail 1.9 each |
| pa_stage1 tail | 71.5 | 54.2 | vss 41.2, vbt 8.4 |

Most of what is left is the kit's own source and drain strips and M4's drain diffusion on `in`. The rest of the cost is the extracted netlist's device for every finger, since the kit's model carries the outer fringe capacitance once for each device, which is why the stage 1 pair now uses four 3.4 um fingers a side.

## Drawing

Both cells are drawn for each branch's current at ff_cold by the kit's limits (0.4 mA a via, 0.3 mA a contact, 1 to 2 mA/um of line), and the core's script prints every strap with its current and limit and stops if one is over, while pa_stage1's sizes its straps and via arrays from their current and prints the pair's strip currents. Each inner strip of the pair serves two fingers, 0.46 mA at ff_cold: its source takes two vias to the tail bus, and its drain's Metal1 widens to 0.46 um for the last 0.9 um of the active and on to its rail. Every gate finger of M1 to M3 is contacted beside its drain under a Metal1 strap. Mp2's and M4's source strips cross their gate bars, so each bar is contacted beside every drain and the contacts are joined in Metal2. Both scripts print each device's effective gate resistance and gm Rg at ff_cold (`make layout`): 0.02 to 0.03 in the core, 0.09 for the pa_stage1 pair. A ptap ring surrounds M1 to M3 at 2 um from their gate straps, and taps sit 0.5 um from each end of the pa_stage1 pair. The pair's dummies are poly lines tied to those taps, because a shorted dummy transistor carried the tail's diffusion a second time in the extracted netlist. cgff_core takes 13,250 um2 and pa_stage1 880 um2.

## Behavioural model

The model (`model/apptia.va`, compiled with OpenVAF) is the lane's small-signal equations around the 0.5 mA operating point. The photocurrent meets the input admittance (gm1 + s Cgs1)(1 - A2(s) A3(s)) + gm2 + s Cin, where A2 (in to x) is positive and A3 (x to vy) negative, each with one pole. M1's gate-source capacitance sits between `in` and vy, which swings 1 + |A2A3| times the input the other way, so it is lifted by the booster just as gm1 is, and its phase lag through A2 and A3 gives the input the damping that sets the peaking. M1 carries (gm1 + s C1)(vy - vin) into vo, where C1 is the capacitive part of its drain current. vo is R1 with its node's zero and pole pair, and each post-amplifier stage is a gain with a zero and a pole pair (the cross capacitors and the next stage's Miller input). The DC loop is a one-pole sense filter, the OTA's Gm into the capacitance on ctl, and the sink's gm back at the input. The photodiode and pad stay in the bench, outside the model's Cin.

The `model` bench of `signoff/apptia.toml` takes every parameter from three block decks at the corner, with cgff_core and pa_stage1 as their extracted netlists.

| Deck | Set-up | Parameters |
|---|---|---|
| core | the core with its replica, both post-amplifier stages and the DC loop as loads, the loop cut at the sink gate and the gate searched until outp - outn is zero; 1 A into the input, then 1 A into vo alone | A2, A3 and their poles from v(x)/v(in) and v(vy)/v(x); R1, its zero and pole pair from vo per unit of M1's modelled drive (gm1 + s C1)(vy - in); gm1 and C1 from M1's current over vy - in; gm2 as the rest of the input conductance; Cgs1 and Cin from the rest of the input admittance |
| pa | stage 1 driven at the core's vo level against the replica's own ref, stage 2, the next-stage load and the DC loop's sense inputs | each stage's gain, zero and pole pair |
| dcloop | the sensed outputs at the lane's common mode, ctl and the sink gate held at the searched level, the sink drain at the input level | OTA Gm and the sense pole, the conductance and capacitance on ctl, the sink's gm |

Every fit is a linear least-squares fit over 1 to 6 GHz, the band that sets the lane's bandwidth. gm2 also carries the output conductance of M4 and the sink, a few percent of it. The replica drives pa_stage1's other input in the pa deck because ref is no AC ground at GHz (its filter capacitor returns to strk), and with an ideal source there the two decks together fell 6 % short of the lane's bandwidth.

The bench then runs the lane's own ac on transistors and the model's ac, and prints both. Four rows hold the agreement at every corner: the bandwidth error (|model - lane| over the lane's, at most 10 %, the specification's row), the model's own transimpedance (at least 57 dBOhm, the row that catches the planted fault `pa2_tail_halved`), the peaking difference (within 0.5 dB) and the low cutoff error (at most 20 %). With `signoff run signoff/apptia.toml` the errors are 1.4, 1.3, 1.1 and 1.4 % in bandwidth (tt, ss_cold, ss_hot, ff_cold), within 0.45 dB in peaking and 2.4 % in low cutoff.

The model carries what is too long for transistors: the PRBS15 eye and the photodiode sweep of `make model-runs`, in `doc/model_runs.md`. The same report runs the extracted lane at both ends of the sweep. Its bandwidth still agrees within 2.4 %, and its peaking within 0.46 dB of the lane's (the model low at 200 fF and ff_cold).

## Four-lane array

`cells/apptia_quad.sp` places four lanes side by side at a 250 um pitch, the pitch of a photodiode array on a fibre ribbon. Each lane keeps its own bias generator, so no bias node is shared, and brings its own vdd and vss taps out. The supply network a user would have (one vdd and one vss pad beside lane 0, 1 nH bond wires, 51 pF of pad decoupling, TopMetal2 rails of 0.14 ohm a lane pitch) is a bench subcircuit, `benches/quad_supply.sp`. The inner lane farther from the pads, lane 2, is the victim.

Each lane also gets `pd_bias`, which feeds its photodiode's cathode from the lane's vdd through 100 ohm and decouples it to the lane's own vss with 25 pF. The photocurrent's signal then returns to the lane it left, on chip. With the cathodes on a bias on the board instead (`signoff sim signoff/apptia_quad.toml crosstalk_eye` on the schematics, before `pd_bias`), every aggressor's 400 uA pp returned through the one ground bond wire, the chip's ground moved 46 to 68 mV pp against the board, and that bounce reached the victim's input through its 220 fF. The victim's eye closed at every corner and the coupling from an aggressor's input to the victim's output came within 4 dB of the victim's own transimpedance at tt. With `pd_bias` the coupling is 51 to 59 dB below it at every corner (`crosstalk_ac`, schematic and extracted, in `doc/quad.md`).

The crosstalk benches run in `signoff/apptia_quad.toml` on the schematics. The victim's PRBS7 eye (0.5 mA average, 100 uA peak-to-peak) is judged while lanes 0, 1 and 3 run PRBS9, PRBS11 and PRBS10 from fixed seeds at 1 mA average and 400 uA peak-to-peak, and its rows mirror the specification's eye rows at every corner. The ac bench prints the coupling from each aggressor's input to the victim's differential output. The schematic lane opens wider than the drawn one, so `quad/apptia_quad_drawn.toml` runs the same benches with cgff_core and pa_stage1 extracted in every lane and load, outside CI (`make quad-drawn`), because four extracted lanes take 11 minutes a corner alone and over 30 with the corners sharing the machine. Both sets of figures are in `doc/quad.md`.
