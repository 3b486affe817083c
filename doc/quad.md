# Four-lane array

`apptia_quad` places four apptia lanes side by side, lanes 0 to 3, at a 250 um pitch (the pitch of a photodiode array on a fibre ribbon). Each lane keeps its own bias generator and DC loop, and brings its own supply and ground taps out, because the rails, pads and bond wires that join them belong to the user's floorplan and package. Beside each lane sits its `pd_bias`, which feeds the photodiode's cathode from the lane's supply through 100 ohm and decouples it to the lane's own ground with 25 pF.

| Pin | Direction | Function |
|---|---|---|
| in0 to in3 | input | photodiode anode of each lane |
| pdk0 to pdk3 | output | photodiode cathode bias of each lane, about vdd less 0.1 V at 1 mA |
| outp0 to outp3, outn0 to outn3 | output | differential output of each lane |
| dcl_en0 to dcl_en3 | input | DC loop enable of each lane, tied to its own vdd tap in the testbenches |
| vdd0 to vdd3 | supply | supply tap of each lane |
| vss0 to vss3 | ground | ground tap of each lane |

## Why the cathode is decoupled on chip

A photodiode's signal current leaves its cathode and enters the lane's input, so it must find its way back from the lane's ground to the cathode. With the cathodes on a bias on the board, that return crossed the one ground bond wire, which every lane shares. The first array, built that way (`signoff sim signoff/apptia_quad.toml crosstalk_eye` and `crosstalk_ac` on the schematics), moved the chip's ground 46 to 68 mV pp against the board, and the bounce reached the victim's input through its own 220 fF. The victim's eye closed at every corner (20 bit errors at tt, 65 at ff_cold, 99 ps of jitter everywhere), and the coupling from an aggressor's input to the victim's output came within 4 dB of the victim's own transimpedance at tt. Hand runs of copies of the tt decks in ngspice, with the cathodes moved to each lane's own vss tap, brought the coupling down by 54 dB and opened the eye to 97.6 %. `pd_bias` gives the return that path on chip, and its 25 pF is 1.3 ohm at 5 GHz. The 100 ohm sets an 80 MHz corner, so the slow part of the photocurrent returns through the supply instead, where the DC loop has already taken it out.

## Supply network in the testbenches

The network is a bench subcircuit (`benches/quad_supply.sp`) with the values we expect a user to have with one supply pad and one ground pad beside lane 0.

| Element | Value | Why |
|---|---|---|
| Bond wire and package lead, vdd and vss each | 1 nH and 0.1 ohm | about 1 mm of 25 um gold wire; 0.1 ohm is its skin-effect resistance near 1 GHz |
| Pad decoupling, vdd to vss | six 75 um square MIMs, 51 pF | what fits beside the pad pair in one lane pitch |
| Rail segment, vdd and vss each | 0.14 ohm | TopMetal2, 20 um wide, 250 um long (12.5 squares at 0.011 ohm/sq) |

The rails run from the pads past lanes 0, 1, 2 and 3 in turn, so lane 2, the inner lane farther from the pads, is the victim. Each photodiode keeps the lane's model, 220 fF of depletion capacitance to its cathode and 100 fF of pad to the lane's ground (`benches/photodiode_chip.sp`), and its photocurrent source runs from the cathode to the anode. Every output drives its own `lane_load`, as in the single-lane testbenches. The mutual inductance between the two supply bond wires, the rails' own inductance, the substrate between lanes, and the bond wires from the photodiodes to the input and cathode pads with their mutual inductance are not modelled.

## Testbenches

`signoff/apptia_quad.toml` runs two testbenches at the four locked corners, with cgff_core and pa_stage1 extracted in every lane and every load.

| Testbench | What it does | Prints |
|---|---|---|
| crosstalk_eye | the lane's PRBS7 eye on lane 2 (0.5 mA average, 100 uA peak to peak, 30 ps edges, 258 bits from the operating point), while lanes 0, 1 and 3 run PRBS9, PRBS11 and PRBS10 from fixed seeds at 1 mA average and 400 uA peak to peak | bit_errors, open_pct and jitter_pp_ps from the lane's eye measurement, the peak-to-peak ground bounce of lane 2 against the board (ground_pp_mv) and its supply (rail_pp_mv), and the power of the four lanes |
| crosstalk_ac | each aggressor's photocurrent (AC 1 A) in turn to lane 2's differential output, and lane 2's own transimpedance | the largest coupling from 1 MHz to 10 GHz (coupling_dbohm) and its frequency (coupling_ghz), and its ratio to lane 2's own transimpedance at 100 MHz (coupling_db), for each aggressor lane and for the worst |

The aggressor stimulus is written by `python3 -m apptia.aggressors` into `benches/aggressor_lane0.inc`, `aggressor_lane1.inc` and `aggressor_lane3.inc`, and the victim's by `python3 -m apptia.prbs pdk2 in -o benches/prbs7_quad.inc`. The aggressor edges fall at the same instants as the victim's.

The crosstalk eye runs at ngspice's default reltol, because at 1e-4 the operating point of four lanes does not converge and ngspice's transient fallback leaves the DC loops unsettled (inputs near 0.7 V at ss_cold). The lane's own eye deck, run by hand at ss_cold at both settings, gives 85.8 % and 14.4 ps either way. The post of both testbenches fails when the log shows that fallback.

## Results

Every figure below is from `signoff sim signoff/apptia_quad.toml BENCH --corner C` (schematic) or `signoff sim quad/apptia_quad_drawn.toml BENCH --corner C` (cgff_core and pa_stage1 extracted in every lane and load). The rows are the project's own and mirror the specification's eye rows.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| Bit errors, lane 2 | 0 | 0 | 0 | 0 | 0 | schematic |
| Eye opening, lane 2 (%) | at least 60 | 95.4 | 92.4 | 88.4 | 96.8 | schematic |
| Jitter, lane 2 (ps) | at most 20 | 5.3 | 12.7 | 13.3 | 1.5 | schematic |
| Ground bounce of lane 2 against the board (mV pp) | printed | 4.5 | 2.6 | 1.9 | 8.3 | schematic |
| Supply across lane 2 (mV pp) | printed | 2.9 | 2.8 | 2.8 | 3.1 | schematic |
| Power of the four lanes (mW) | printed | 40.4 | 26.3 | 28.2 | 58.7 | schematic |
| Largest coupling to lane 2 (dBOhm) | printed | 4.9 | 6.0 | 6.2 | 3.2 | schematic |
| Its frequency (GHz) | printed | 0.50 | 0.46 | 0.46 | 0.55 | schematic |
| Its ratio to lane 2's transimpedance (dB) | printed | -54.4 | -52.2 | -50.9 | -57.6 | schematic |
| Lane 2's transimpedance at 100 MHz (dBOhm) | printed | 59.4 | 58.2 | 57.0 | 60.7 | schematic |
| Bit errors, lane 2 | 0 | 0 | 0 | 0 | 0 | extracted |
| Eye opening, lane 2 (%) | at least 60 | 94.0 | 84.9 | 77.9 | 96.2 | extracted |
| Jitter, lane 2 (ps) | at most 20 | 7.8 | 16.7 | 16.3 | 2.1 | extracted |
| Ratio of the largest coupling to lane 2's transimpedance (dB) | printed | -55.6 | -53.1 | -51.6 | -59.2 | extracted |

The extracted rows come from `make quad-drawn` on the lane as it now stands. Every corner's operating point converged, ss_hot included, where a run on an earlier drawing had needed ngspice's transient fallback and gave no figure. For comparison, the single lane (`signoff run signoff/apptia.toml`) opens 94.5, 87.1, 80.8 and 96.9 % extracted, with 6.8, 16.4, 16.1 and 1.5 ps of jitter. The aggressors cost the victim at most 2.9 points of opening extracted (ss_hot), and 1.0 ps of jitter at most (tt). The supply reaches lane 2 about 27 mV low (1.173 V across it at tt, extracted), through the wires and rails that carry all four lanes' current, which lowers its transimpedance by 0.4 dB against the single lane's (59.35 against 59.70 dBOhm at tt, extracted `crosstalk_ac` and `ac`).

Since the gain moved from the core's R1 to pa_stage2, the coupling near 0.5 GHz, inside the victim's band, is about 9 dB higher against the victim's own transimpedance than before (-50.9 dB at ss_hot on the schematics, against -59.4 dB), still far under the victim's signal: three aggressors of 400 uA pp in the worst alignment move its output by at most 3 x 0.4 mA x 2.0 ohm = 2.4 mV, about 3 % of its 72 mV swing at ss_hot.

The remaining coupling peaks near 0.5 GHz, inside the victim's band. No run of the project separates the paths it takes. The three aggressors couple within 0.4 dB of each other.

An eye run of the four lanes takes 3 minutes for all four corners at once on the schematics, and 11 minutes a corner alone extracted (ngspice's KLU solver, which made the extracted run 1.5 times faster than the default), over 30 minutes with the four extracted corners at once.
