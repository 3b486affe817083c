# supply_rejection: at most 0.5 V/V from the lane supply to the differential output

A row of the project's own, from 1 MHz to 10 GHz with the loop closed at 0.5 mA. Every figure comes from `signoff sim signoff/apptia.toml psrr --corner C` on the schematic.

| Attempt | tt | ss_cold | ss_hot | ff_cold | Where |
|---|---|---|---|---|---|
| 0. Replica filter returned to ground (first lane) | 3.45 | | | | 14 MHz |
| 1. Filter returned to vdd | 3.53 | | | | 4.2 GHz |
| 2. Filter returned to a node that follows vdd through an R and C like vo's | 0.79 | 0.60 | 0.57 | 1.18 | 5.5 to 6.6 GHz |
| 3. As 2, with that node divided to the 0.93 at which vo follows vdd in the band | 0.80 | 0.59 | 0.56 | 1.25 | 5.3 to 6.0 GHz |

Attempt 2 stands, and `signoff run signoff/apptia.toml` gives 0.67 V/V at tt, 0.51 at ss_cold and ss_hot and 1.10 at ff_cold after the last changes to the post-amplifier. A capacitor from ref to ground to reach the same 0.93 made it worse (2.3 V/V at tt), because the 3.9 pF filter then loaded the tracking node. The divider of attempt 3 was aimed at the 0.24 V/V that attempt 2 leaves between 100 and 300 MHz, but it drew 0.27 mA and left the peak at 5 to 6 GHz where it was, so it was taken out.

The peak near 6 GHz comes from the core's output node, whose supply response is shaped by M1's drain, the booster loop and the post-amplifier's Miller input, and from the asymmetric load that pa_stage1's cross capacitors put on its two outputs when only one input moves. A single R and C cannot follow both.

## After the gain moved to stage 2

Moving gain from R1 to pa_stage2 raised the figure to 1.02 V/V at tt, 0.78 at ss_cold, 0.72 at ss_hot and 1.42 at ff_cold (`signoff run signoff/apptia.toml`, cgff_core and pa_stage1 extracted). The tracking node was swept again on the extracted lane, with stage 2's cross capacitors then at 35 fF and the next-stage copy's at 25 fF (1.09 V/V at tt with the node as it is): its capacitor at 7, 10 and 12 um gave 1.65, 1.26 and 1.83 V/V at tt, and its rppd shortened as R1 was (8.16 um) gave 1.28 V/V. The 8.5 um capacitor and 9.6 um rppd stay, and the row stays open with its best figure from attempt 2.

## Into the next-stage copy as it ships

With the next-stage copy as it ships and the post-amplifier of `doc/attempts/bandwidth.md`, attempt 6, `signoff run signoff/apptia.toml` gives 0.94 V/V at tt, 0.73 at ss_cold, 0.69 at ss_hot and 1.28 at ff_cold, and 0.93, 0.72, 0.69 and 1.27 since the drawn cells' gate bars and pair leads were redrawn. Nothing was changed for the supply rejection itself, and the row stays open.
