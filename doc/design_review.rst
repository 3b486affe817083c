Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the specification, the locked limits and the plan. The first review (DR1 to DR12) reworked the plan. The second (DR13 to DR16) came after, and its cases were checked against the first-cut circuits. Each case below has the test or run that covers it and the figure that run gave, on the schematic, from ``signoff run signoff/apptia.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure
   * - DR1
     - At the first levels M1 sat at gm/ID 13.7 and 122 um, whose Cgd pulled the core output pole to 3.7 GHz.
     - high
     - M2, M3 and the post-amplifier near gm/ID 6 to 8, M1 near 10, every pole budgeted from the gm/ID tables with Miller parts.
     - ``op`` prints gm/ID of M1 to M4 (9.6, 8.1, 6.8, 10.2 at tt). ``ac`` bandwidth 6.28 GHz at tt, 4.56 GHz at ss_cold (listed as open).
   * - DR2
     - A post-amplifier stage at 1 mA and gain 1.6 self-loads to a 9.2 GHz pole.
     - high
     - Stages at 1.8 and 2.1 mA with cross capacitors larger than Cgd. A 12 GHz pole a stage at 1.5 mA is out of reach, so the two stages give 6.6 GHz at tt.
     - ``pa_stage`` prints each stage's gain and pole at every corner. Row ``post_amplifier_gain``: 11.2 dB at tt, 7.9 dB at ss_hot.
   * - DR3
     - At ss_hot I1 R1 grows, vo falls to 0.47 to 0.66 V and the pa_stage1 tail leaves saturation.
     - high
     - R2 returned to xr, Mp2 supplies M2, PTAT bias, every level held at all four corners. The pa_stage1 tail still leaves saturation at the slow corners.
     - ``op`` rows ``headroom_vo`` (+20.7 mV at tt, -90.4 mV at ss_hot, open) and ``headroom_o1`` (+16.2 mV at tt, -48.1 mV at ss_hot, open).
   * - DR4
     - M2's current was the small difference of the R2 current and a bleeder and spanned 0.1 to 1.9 times typical.
     - high
     - No bleeder. Mp2 sets M2's current from bias_gen.
     - ``op`` prints I2 (0.88 mA at tt) and A2A3 (-5.9 at tt). ``loop`` margin 65.6 deg at tt, 52.7 deg at ff_cold.
   * - DR5
     - A dead bias leaves the lane drawing vdd/R3, so a supply-current start-up row passes a dead lane.
     - high
     - The start-up row measures transimpedance from a 100 uA pulse after the supply ramp.
     - ``startup`` 60.9 dBOhm at tt, 58.8 dBOhm at ss_hot. The planted fault ``no_startup`` is caught.
   * - DR6
     - A plain OTA pair at 10 uA a side has Gm of 30 to 55 uS, which moves the cutoff to 3 to 6 MHz and leaves 18 to 73 mV of offset.
     - high
     - Folded-cascode OTA with a 0.26 uA tail, Gm near 2.9 uS, gain 240 to 1260 (a hand run of the OTA's own deck at each corner), integrator held at the standing level while open.
     - ``dcloop`` margin 83.5 deg at tt. ``ac`` low cutoff 0.18 MHz at tt, 0.28 MHz at ff_cold. ``offset`` closed at 0.5 mA: 5.5 mV (3 sigma of 30 samples).
   * - DR7
     - The 20 uA standing sink cannot cover the dark offset, so about one lane in seven saturates in the dark.
     - medium
     - Standing sink of 160 uA (replica 40 uA). 80 uA was not enough, because the dark offset is about 57 uA of input current (sigma), not 18 uA.
     - ``offset`` row ``offset_dark``: 5.3 mV (3 sigma of 30 samples at tt).
   * - DR8
     - The channel delay is 1.1 to 1.3 bit times, so the last bit falls after the run and a phase search inside each bit's own slot samples late.
     - medium
     - The run lasts 4 bit times past the pattern, and delay and phase are searched together.
     - Measurement test with a 1.3 bit-time delay (``tests/test_measure.py``). ``eye`` delay 1.33 bit times at tt, no bit errors at any corner.
   * - DR9
     - Writing the model's input as gm1(1 + A2A3) puts the input pole in the right half-plane.
     - medium
     - The model will use gm1(1 - A2(s)A3(s)) + gm2 + sC with signed complex gains.
     - Not built yet: the model and its test at A3 = 0 are on the pending list.
   * - DR10
     - The replica holds a full M1-M3 loop that no bench probed.
     - medium
     - ``apptia_open`` brings out the replica's g1 and vy. The replica carries a quarter of the sink's drain and a quarter of the pa_stage1 input.
     - ``loop`` row ``phase_margin_replica``: 61.8 deg at tt, 49.5 deg at ff_cold (open).
   * - DR11
     - The noise budget left out the Miller part of the input capacitance and the noise of nodes x and y.
     - medium
     - Noise budgeted with the real input capacitance and the x and y terms, R3 at 283 Ohm.
     - ``noise`` 2.13 uA at tt, 2.17 uA at ss_hot, with contributions printed (Mp2 1.18, M4 1.04, post-amplifier 0.79, sink 0.64, R1 0.52 uA at tt).
   * - DR12
     - The locked configuration is of kind models, whose checks hold no DRC, LVS or extraction.
     - medium
     - Each drawn leaf gets a configuration of kind analog of its own.
     - Not built yet: the layouts of cgff_core and pa_stage1 are on the pending list.
   * - DR13
     - With M2's gate at vdd, at 1.32 V the input rises to x and M2 loses saturation, and no locked corner combines 1.32 V with 85 C.
     - high
     - vg2 comes from a copy of M2 stacked 0.29 V under a copy of M3's level, so x stays above the input and vg2 nears vdd only at low supply.
     - ``op`` row ``headroom_m2`` at 0 C and 85 C on every corner: 80.9 mV at tt and 0 C, 97.7 mV at ff_cold and 0 C, 146.7 mV at 1.32 V and 85 C (ff).
   * - DR14
     - The start-up run passes even without a start-up circuit, because the supply ramp's displacement current starts the multiplier.
     - high
     - A second run holds the multiplier at zero current with the supply at its final value, and both runs are judged.
     - ``startup`` prints both runs. With the start-up device removed the held run gives -62 dBOhm at ss_cold (``signoff sim`` on a patched copy), and the planted fault is caught.
   * - DR15
     - Jitter measured at the mid level hides the spread at the real decision threshold when the output has an offset.
     - medium
     - Jitter is measured at outp - outn = 0, the threshold of the bit decisions.
     - Measurement test with a known offset and finite edges. ``eye`` jitter 5.2 ps at tt, 12.9 ps at ss_cold.
   * - DR16
     - A model far below the transistors passes an agreement row that has only a maximum.
     - medium
     - bw_error_pct will be the absolute difference over the extracted bandwidth, tested with the model above and below.
     - Not built yet: the rule stands with the model on the pending list.
