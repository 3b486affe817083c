# Four-lane array

`apptia_quad` places four apptia lanes side by side, lanes 0 to 3, at a 250 um pitch (the pitch of a photodiode array on a fibre ribbon). Each lane keeps its own bias generator and DC loop, and brings its own supply and ground taps out, because the rails, pads and bond wires that join them belong to the user's floorplan and package. The cell contains nothing else, so the lanes meet only through that network and through the board.

| Pin | Direction | Function |
|---|---|---|
| in0 to in3 | input | photodiode anode of each lane |
| outp0 to outp3, outn0 to outn3 | output | differential output of each lane |
| dcl_en0 to dcl_en3 | input | DC loop enable of each lane, tied to its own vdd tap in the testbenches |
| vdd0 to vdd3 | supply | supply tap of each lane |
| vss0 to vss3 | ground | ground tap of each lane |

## Supply network in the testbenches

The network is a bench subcircuit (`benches/quad_supply.sp`) with the values we expect a user to have with one supply pad and one ground pad beside lane 0.

| Element | Value | Why |
|---|---|---|
| Bond wire and package lead, vdd and vss each | 1 nH and 0.1 ohm | about 1 mm of 25 um gold wire; 0.1 ohm is its skin-effect resistance near 1 GHz |
| Pad decoupling, vdd to vss | six 75 um square MIMs, 51 pF | what fits beside the pad pair in one lane pitch |
| Rail segment, vdd and vss each | 0.14 ohm | TopMetal2, 20 um wide, 250 um long (12.5 squares at 0.011 ohm/sq) |

The rails run from the pads past lanes 0, 1, 2 and 3 in turn, so lane 2, the inner lane farther from the pads, is the victim. The mutual inductance between the two bond wires, the rails' own inductance, the substrate between lanes and the bond wires from the photodiodes to the input pads are not modelled.

Each photodiode keeps the lane's model (220 fF of depletion capacitance and 100 fF of pad capacitance), but the two are returned apart. The depletion capacitance and the photocurrent return to the photodiode's cathode, which sits on a decoupled bias on the board (node 0 in the testbenches), and the pad capacitance returns to the lane's own ground tap (`benches/photodiode_chip.sp`). Every output drives its own `lane_load`, as in the single-lane testbenches.

## Testbenches

`signoff/apptia_quad.toml` runs two testbenches on the schematics at the four locked corners. Four lanes with their loads in one PRBS transient take too long for CI when extracted.

| Testbench | What it does | Prints |
|---|---|---|
| crosstalk_eye | the lane's PRBS7 eye on lane 2 (0.5 mA average, 100 uA peak to peak, 30 ps edges, 258 bits from the operating point), while lanes 0, 1 and 3 run PRBS9, PRBS11 and PRBS10 from fixed seeds at 1 mA average and 400 uA peak to peak | bit_errors, open_pct and jitter_pp_ps from the lane's eye measurement, the peak-to-peak ground bounce of lane 2 against the board (ground_pp_mv) and its supply (rail_pp_mv), and the power of the four lanes |
| crosstalk_ac | each aggressor's photocurrent (AC 1 A) in turn to lane 2's differential output, and lane 2's own transimpedance | the largest coupling from 1 MHz to 10 GHz (coupling_dbohm) and its frequency (coupling_ghz), and its ratio to lane 2's own transimpedance at 100 MHz (coupling_db), for each aggressor lane and for the worst |

The aggressor stimulus is written by `python3 -m apptia.aggressors` into `benches/aggressor_lane0.inc`, `aggressor_lane1.inc` and `aggressor_lane3.inc`. The aggressor edges fall at the same instants as the victim's, which is the worst case for the shared ground.

The crosstalk eye runs at ngspice's default reltol, because at 1e-4 the operating point of four lanes does not converge and ngspice's transient fallback leaves the DC loops unsettled (inputs near 0.7 V at ss_cold). The lane's own eye deck, run by hand at ss_cold at both settings, gives 85.8 % and 14.4 ps either way. The post of both testbenches fails when the log shows that fallback.

## Results

Every figure below is from `signoff sim signoff/apptia_quad.toml BENCH --corner C`, with all cells as schematics. The rows are the project's own and mirror the specification's eye rows.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Bit errors, lane 2 | 0 | 20 | 0 | 0 | 65 | missed at tt and ff_cold |
| Eye opening, lane 2 (%) | at least 60 | -95.3 | 33.1 | 44.0 | -245.6 | missed |
| Jitter, lane 2 (ps) | at most 20 | 98.9 | 99.0 | 99.2 | 99.7 | missed |
| Ground bounce of lane 2 against the board (mV pp) | printed | 56.5 | 47.6 | 46.2 | 67.8 | |
| Supply across lane 2 (mV pp) | printed | 2.8 | 2.5 | 2.5 | 3.5 | |
| Power of the four lanes (mW) | printed | 33.7 | 20.9 | 22.7 | 50.2 | |
| Largest coupling to lane 2 (dBOhm) | printed | 56.5 | 47.9 | 44.2 | 63.7 | |
| Its frequency (GHz) | printed | 6.03 | 5.50 | 5.50 | 6.61 | |
| Its ratio to lane 2's transimpedance (dB) | printed | -4.0 | -11.3 | -13.9 | +1.8 | |
| Lane 2's transimpedance at 100 MHz (dBOhm) | printed | 60.4 | 59.2 | 58.1 | 61.9 | |

The three aggressors couple within 0.1 dB of each other at every corner, so the path is common to all of them. For comparison, the single lane on its schematics (`signoff sim signoff/apptia.toml eye --schematic --corner C`) opens 97.7, 85.8, 80.4 and 97.5 % with 7.5, 14.4, 13.7 and 2.4 ps of jitter at tt, ss_cold, ss_hot and ff_cold.

An eye run takes 2 min 40 s (ss_hot) to 3 min 46 s (ss_cold) a corner, and an ac run under a minute.

## Why the eye closes

The supply across lane 2 moves by 3 mV at most, so the rails and the pad decoupling are not the problem. The ground of the whole chip moves against the board instead, by 46 to 68 mV peak to peak. Every photocurrent returns to the board through the ground bond wire, and the bond wires (0.5 nH, the vdd and vss wires in parallel through the pad decoupling) resonate near 6 GHz with the capacitance between chip and board, which includes the four photodiodes' depletion capacitance (880 fF) and the inputs of the load copies. Lane 2's input sees that bounce across its own depletion capacitance, single ended, while the replica's dummy input returns to the chip's ground, so it appears as differential signal. At ff_cold the coupling exceeds the lane's own transimpedance.

The following runs at tt, on the schematics, confirm the path. Each is a copy of the testbench's run deck from `signoff sim signoff/apptia_quad.toml BENCH --corner tt`, changed as listed and run by hand with ngspice, outside the configuration.

| Change to the testbench | Largest coupling (dBOhm) | Eye of lane 2 |
|---|---|---|
| none | 56.5 at 6.0 GHz | -95.3 %, 98.9 ps, 20 errors |
| ground bond wire with no inductance | 11.4 at 5.5 GHz | not run |
| one ground bond wire at each lane's tap (four in all) | 40.8 at 7.2 GHz | not run |
| photodiode cathodes on each lane's own vdd tap | 23.3 at 0.5 GHz | not run |
| photodiode cathodes on each lane's own vss tap | 2.8 at 0.5 GHz | 97.6 %, 8.1 ps, 0 errors |

With the photodiodes returned to the chip, lane 2's eye is that of a single lane. On the user's side this means returning the photodiode bias to the chip's ground at the array, through its own decoupling, and more ground bond wires help less (40.8 dBOhm with one at each lane). On the lane's side, referencing the replica's dummy input to the photodiode's return instead of the lane's ground is a change to consider. Neither is done here, so the three rows stay missed and open.
