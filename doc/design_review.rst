Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the specification, the locked limits and the plan. The first review (DR1 to DR12) reworked the plan. The second (DR13 to DR16) came after, and its cases were checked against the first-cut circuits. DR17 to DR24 were found by measuring the first lane at every corner. The change that fixed them (the bias and level plan in ``doc/architecture.md``) was reviewed again by a reviewer who had no part in it, working cases by hand and single-device sweeps, and DR25 to DR31 are what that review showed. The behavioural model and the four-lane array were added to the plan later and reviewed the same way, by a reviewer who had only the specification, the limits, the revised plan and the model source, and DR32 to DR38 are what that review showed. DR39 to DR51 were found by measuring the signed-off lane again (what-if runs on a copy, and a read of both drawings and their extracted netlists), and each is covered by the work that followed. Each case below has the test or run that covers it and the figure that run gave, from ``signoff run`` on the configuration named, with cgff_core and pa_stage1 extracted in ``signoff/apptia.toml`` and on the schematics in ``signoff/apptia_levels.toml``.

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
     - ``op`` prints gm/ID of M1 to M4 (9.7, 8.5, 6.6, 14.1 at tt, 0 C). ``ac`` bandwidth 6.39 GHz at tt, 5.02 GHz at ss_hot, extracted (met since the gain moved to pa_stage2, DR40, and into the plain next-stage copy since DR50).
   * - DR2
     - A post-amplifier stage at 1 mA and gain 1.6 self-loads to a 9.2 GHz pole.
     - high
     - Stages at 1.29 and 2.69 mA at tt, stage 1 small and without cross capacitors, stage 2 with most of the gain and cross capacitors 3.4 times Cgd (DR39, DR40, DR50).
     - ``pa_stage`` prints each stage's gain and pole at every corner (1.72 and 2.38, 8.6 and 6.5 GHz at tt). Row ``post_amplifier_gain``: 12.3 dB at tt, 9.4 dB at ss_hot.
   * - DR3
     - At ss_hot I1 R1 grows, vo falls to 0.47 to 0.66 V and the pa_stage1 tail leaves saturation.
     - high
     - R2 returned to xr, Mp2 supplies M2, every level held at all four corners. The first lane's tails still left saturation at the slow corners, which DR17 mended.
     - ``apptia_levels`` rows ``headroom_vo`` and ``headroom_o1``, at 0 C and 85 C: 22.8 and 26.1 mV at worst (ss, 85 C).
   * - DR4
     - M2's current was the small difference of the R2 current and a bleeder and spanned 0.1 to 1.9 times typical.
     - high
     - No bleeder. Mp2 sets M2's current from bias_gen.
     - ``op`` prints I2 (0.86 mA at tt, 0 C) and A2 and A3 (4.19 and -1.48 at tt, 0 C). ``loop`` margin 60.3 deg at tt, 52.0 deg at ff_cold.
   * - DR5
     - A dead bias leaves the lane drawing vdd/R3, so a supply-current start-up row passes a dead lane.
     - high
     - The start-up row measures transimpedance from a 100 uA pulse after the supply ramp.
     - ``startup`` 59.8 dBOhm at tt, 57.6 dBOhm at ss_hot. The planted fault ``no_startup`` is caught (through ``startup_time``, DR20).
   * - DR6
     - A plain OTA pair at 10 uA a side has Gm of 30 to 55 uS, which moves the cutoff to 3 to 6 MHz and leaves 18 to 73 mV of offset.
     - high
     - Folded-cascode OTA with a 0.26 uA tail, Gm near 2.9 uS, gain 240 to 1260 (a hand run of the OTA's own deck at each corner), integrator held at the standing level while open.
     - ``dcloop`` margin 84.7 deg at tt, 80.9 deg at ff_cold. ``ac`` low cutoff 0.15 MHz at tt, 0.29 MHz at ff_cold. ``offset`` closed at 0.5 mA: -5.5 to 5.8 mV (3 sigma of 30 samples).
   * - DR7
     - The 20 uA standing sink cannot cover the dark offset, so about one lane in seven saturates in the dark.
     - medium
     - Standing sink of 240 uA (replica 60 uA). 80 uA was not enough, because the dark offset is about 57 uA of input current (sigma), not 18 uA, and 160 uA left mean less 3 sigma below zero (DR21).
     - ``offset`` row ``offset_dark``: -5.6 to 5.8 mV (3 sigma of 30 samples at tt).
   * - DR8
     - The channel delay is 1.1 to 1.3 bit times, so the last bit falls after the run and a phase search inside each bit's own slot samples late.
     - medium
     - The run lasts 4 bit times past the pattern, and delay and phase are searched together.
     - Measurement test with a 1.3 bit-time delay (``tests/test_measure.py``). ``eye`` delay 1.33 bit times at tt, no bit errors at any corner.
   * - DR9
     - Writing the model's input as gm1(1 + A2A3) puts the input pole in the right half-plane.
     - medium
     - The model uses (gm1 + s Cgs1)(1 - A2(s)A3(s)) + gm2 + s Cin with signed gains, A2 positive and A3 negative, each with its own pole.
     - ``tests/test_model.py``: at A3 = 0 the input is 1/(gm1 + gm2), in the equations and in the compiled model. ``model`` row ``model_agreement``: 1.5 % at tt, 1.3 % at ff_cold.
   * - DR10
     - The replica holds a full M1-M3 loop that no bench probed.
     - medium
     - ``apptia_open`` brings out the replica's g1 and vy. The replica carries a quarter of the sink's drain and a quarter of the pa_stage1 input, and an eighth of the photodiode as its dummy input.
     - ``loop`` row ``phase_margin_replica``: 62.7 deg at tt, 54.6 deg at ff_cold.
   * - DR11
     - The noise budget left out the Miller part of the input capacitance and the noise of nodes x and y.
     - medium
     - Noise budgeted with the real input capacitance and the x and y terms, R3 at 283 Ohm. The drawn core's devices are renamed in its extracted netlist, so contributions are printed by block.
     - ``noise`` 2.59 uA at tt, 2.70 uA at ss_hot, with contributions printed by block.
   * - DR12
     - The locked configuration is of kind models, whose checks hold no DRC, LVS or extraction.
     - medium
     - Each drawn leaf gets a configuration of kind analog of its own.
     - ``signoff/cgff_core.toml`` and ``signoff/pa_stage1.toml``: DRC clean, LVS matched, extracted. Their bandwidth rows are open (``doc/attempts``).
   * - DR13
     - With M2's gate at vdd, at 1.32 V the input rises to x and M2 loses saturation, and no locked corner combines 1.32 V with 85 C.
     - high
     - vg2 first came from a copy of M2 stacked 0.29 V under a copy of M3's level. It now comes from a divider between vdd and that copy (DR17), and the input follows the supply at about 0.64 V/V, which keeps M2's headroom at 1.32 V.
     - ``apptia_levels`` row ``headroom_m2`` at 0 C and 85 C on every corner: 63.3 mV at ff and 0 C, 9.3 mV at ff, 85 C, 1.32 V.
   * - DR14
     - The start-up run passes even without a start-up circuit, because the supply ramp's displacement current starts the multiplier.
     - high
     - A second run holds the multiplier at zero current with the supply at its final value, and both runs are judged.
     - ``startup`` prints both runs. With the start-up device removed the held run gives -200 dBOhm (no step) at ss_cold and takes 25 us to start at tt (``signoff sim`` on a patched copy), and the planted fault is caught.
   * - DR15
     - Jitter measured at the mid level hides the spread at the real decision threshold when the output has an offset.
     - medium
     - Jitter is measured at outp - outn = 0, the threshold of the bit decisions.
     - Measurement test with a known offset and finite edges. ``eye`` jitter 6.8 ps at tt, 16.4 ps at ss_cold.
   * - DR16
     - A model far below the transistors passes an agreement row that has only a maximum.
     - medium
     - bw_error_pct will be the absolute difference over the extracted bandwidth, tested with the model above and below.
     - Not built yet: the rule stands with the model on the pending list.
   * - DR17
     - The booster's current was what R3's drop allowed, and the post-amplifier's what its starved tails allowed: M3 ran from 0.24 to 1.30 mA, A2A3 from -3.4 to -7.9, and the lane's supply current from 4.6 to 9.5 mA over the four corners.
     - high
     - vg2 from a divider between vdd and xq puts ``in`` near 0.23 V at 1.08 V and bounds the R3 drop at 1.32 V. The multiplier's resistor is rsil, so the current is nearly flat over temperature. The post-amplifier pairs run at 40 uA/um, so every tail is saturated.
     - ``apptia_levels`` row ``booster_gain`` (3.6 to 8.5 at every corner, 0 and 85 C): |A2A3| from 4.4 (ss, 85 C) to 6.9 (ff, 0 C), I3 from 0.58 to 1.23 mA, every headroom row met at 0 C and 85 C (least 8.5 mV).
   * - DR18
     - The eye's settled swing was taken at the last bit of the longest run, where the next edge already pulls it: 98 % against 73 % at ss_cold.
     - high
     - The settled levels come from bits whose neighbours on both sides equal them.
     - Measurement test ``test_late_sample_does_not_shrink_the_swing``. ``eye`` opening 80.8 % at ss_hot, 87.1 % at ss_cold, 94.5 % at tt, extracted.
   * - DR19
     - The noise row integrates only to 5 GHz, while the decision circuit sees the whole band: 2.77 uA at tt and 3.18 uA at ff_cold over the whole band.
     - high
     - The locked row keeps its band. ``in_whole_rms_ua`` integrates the output noise swept to 40 GHz over the same transimpedance, with a stretch row of 3 uA.
     - ``noise`` row ``noise_whole_band`` (stretch): 3.35 uA at tt, 3.65 uA at ff_cold (missed at every corner but ss_cold, stretch).
   * - DR20
     - Without its start-up device the held multiplier leaves the zero state by leakage in 34 us at tt, so the start-up row caught the fault only at ss_cold.
     - high
     - A row on the time the multiplier's current takes to reach 90 % of its final value, at most 2 us.
     - ``startup`` row ``startup_time``: 0.27 us at worst (ss_cold). With the device removed the held run takes 25 us at tt and counts as the whole 100 us at ss_cold, and the fault is caught. The planted fault ``no_startup`` now aims at this row.
   * - DR21
     - With the loop closed in the dark, mean less 3 sigma of the sink current was 14 uA at tt and -7.6 uA at ff_cold.
     - high
     - The sink stands at 240 uA (the replica's at 60 uA).
     - ``offset`` row ``sink_dark_range``, 30 samples at every corner: mean less 3 sigma 42.9 uA at worst (ss_cold).
   * - DR22
     - The post-amplifier tails missed saturation by 41 and 43 mV at tt and 85 C, but their rows ran at 27 C only.
     - medium
     - Every headroom row runs at 0 C and 85 C at each corner.
     - ``apptia_levels`` rows ``headroom_vo`` and ``headroom_o1``: 22.8 and 26.1 mV at ss, 85 C.
   * - DR23
     - The DC loop OTA's P1 and P2 sat at 0.200 V against a Vdsat of 0.205 V at tt, N1 and N2 at 0.123 V against 0.141 V.
     - medium
     - PDC at L = 16 um and NDC at L = 32 um give them room.
     - ``apptia_levels`` rows ``headroom_ota_p`` and ``headroom_ota_n``: 37.3 and 8.5 mV at ss, 0 C.
   * - DR24
     - vo follows the supply through R1 while ref was filtered to ground, so a supply ripple became differential signal.
     - high
     - The replica's filter returns to a node that follows vdd through an R and C like vo's.
     - ``psrr`` row ``supply_rejection`` (0.5 V/V): 0.93 V/V at tt, 1.27 V/V at ff_cold, open with three attempts.
   * - DR25
     - At ss, 85 C and 1 mA of photocurrent the 16-finger sink needs 0.69 V of gate, and the OTA's output cascode PC2 kept 5 mV of Vds past its Vdsat there.
     - medium
     - A 20-finger sink.
     - ``apptia_levels`` row ``headroom_ctl_1ma``: 44.8 mV at ss, 85 C.
   * - DR26
     - At ff, 85 C and 1.08 V the first revised plan left both tails out of saturation (vo near 0.74 V), a crossing that no locked corner names.
     - medium
     - The temperature-flat bias lowers the drops at 85 C.
     - ``make crossings``, corner ff_hot_low: the stage 1 tail 0.8 mV short at 85 C and the stage 2 tail 5.1 mV past its Vdsat, listed.
   * - DR27
     - The tails ran at a larger Vds than their diodes and carried about 20 % more than the mirror ratio, and the cell comments gave stale currents and densities.
     - low
     - Comments rewritten from the operating point. The power row holds with the real currents.
     - ``eye`` row ``power`` at tt: 9.26 mW.
   * - DR28
     - Peaking had no budget, and 55 deg of booster margin at ff_cold with larger cross capacitors came near 1.5 dB.
     - medium
     - Stage 2's cross capacitors went from 4.5 to 3.5 times Cgd, and the integrator to 16.9 pF for the low-frequency side.
     - ``ac`` row ``peaking``: 1.26 dB at ff_cold. At ff, 1.32 V with high-value passives (a crossing) 1.21 dB.
   * - DR29
     - The supply-tracking node was claimed to match vo's time constant without a figure.
     - low
     - Its capacitor was chosen by sweeping it from 6 to 12 um at tt, ss_hot and ff_cold (8.5 um best).
     - ``psrr`` at every corner: 0.93 V/V at tt, 1.27 V/V at ff_cold (swept again after DR40, 8.5 um still best).
   * - DR30
     - M4 at gm/ID 13 adds to the noise, and the plan gave no noise budget.
     - low
     - Noise is printed by block at every corner.
     - ``noise`` row ``noise``: 2.59 uA at tt and 2.55 uA at ff_cold.
   * - DR31
     - The divider was said to sit 0.58 of the way up, which holds only from x; from xq it is 0.64.
     - low
     - Wording corrected.
     - None needed.
   * - DR32
     - The model's agreement figure was read as a signed difference, so a model at 3.5 GHz against the lane's 4.4 GHz would read -20 % and pass a lone maximum.
     - high
     - ``bw_error_pct`` is the absolute difference over the lane's bandwidth.
     - ``tests/test_model.py``: a model 10 % above and 10 % below the lane both give 10 %. ``model`` row ``model_agreement``: 1.5 % at tt, 1.3 % at ff_cold.
   * - DR33
     - Cin taken as the rest of the input susceptance soaks up the booster fit's error, and a bandwidth row cannot see peaking: at a fixed natural frequency 1.3 and 1.7 dB of peaking differ by 2.7 % in bandwidth.
     - medium
     - Cgs1 (lifted by the booster) and Cin are fitted together to the input admittance, and a row holds the model's peaking to the lane's. The extracted lane is run against the model at both ends of the photodiode sweep.
     - ``model`` row ``model_peaking`` (within 0.5 dB): -0.45 dB at ff_cold, -0.22 dB at tt. ``make model-runs``: bandwidth within 2.4 % at 200 and 500 fF, peaking within 0.46 dB (``doc/model_runs.md``).
   * - DR34
     - Nothing compared the model's DC loop with the lane's, and a loop of the wrong sign would show only in a long PRBS run.
     - medium
     - The OTA's Gm is extracted with its sign against outp - outn and refused when it would not cancel. A row holds the model's low cutoff to the lane's. go_ota is extracted from ctl's admittance.
     - ``model`` row ``model_low_cutoff`` (at most 20 %): 2.4 % at ss_hot. ``tests/test_model.py``: an OTA of the wrong sign fails the extraction.
   * - DR35
     - The array left each photodiode's cathode on the board, so every aggressor's signal current returned through the shared ground bond wire. A common cathode through 1 nH rings near 5 GHz and reaches the victim through its 220 fF.
     - high
     - ``pd_bias`` beside each lane feeds its cathode from the lane's vdd through 100 ohm and decouples it to the lane's own vss with 25 pF, so the return stays on chip. The datasheet asks for each cathode on its own lane's ``pdk``.
     - ``crosstalk_ac`` in ``signoff/apptia_quad.toml``: coupling 51 to 58 dB under the victim's transimpedance at every corner, against 4 dB under (tt) with the cathodes on the board. ``crosstalk_eye``: 0 bit errors, 88.4 % at ss_hot.
   * - DR36
     - The return paths were stated backwards (most of the signal current flows from vdd through R1 and M1), and no on-die decoupling was given, so the bounce on four lanes sharing one pad pair was unbounded.
     - medium
     - The bench's supply network gives its values (51 pF of pad decoupling, 1 nH and 0.1 ohm wires, 0.14 ohm rail segments), the plan's text is corrected, and the bench prints the victim's supply and ground bounce.
     - ``crosstalk_eye``: the victim's supply moves 3.1 mV pp at most and its ground 8.3 mV pp against the board (ff_cold).
   * - DR37
     - Three uncorrelated aggressors over two PRBS7 periods hit their worst alignment only by chance.
     - medium
     - None in the benches. With the cathodes decoupled on chip, the largest coupling from any aggressor is 6.2 dBOhm (ss_hot, schematic), so three aggressors of 400 uA pp in the worst alignment move the victim's output by at most 3 x 0.4 mA x 2.0 ohm = 2.4 mV, about 3 % of its 72 mV swing.
     - ``crosstalk_ac`` at every corner, and the bound worked from it here.
   * - DR38
     - An array judged on schematics passes a lane whose drawn eye was 18 points lower (80 % against 62 % at ss_hot, before DR40).
     - medium
     - ``quad/apptia_quad_drawn.toml`` runs the same benches with cgff_core and pa_stage1 extracted in every lane and load, outside CI, because a corner takes 11 minutes alone and over 30 with four corners at once.
     - ``make quad-drawn``, recorded in ``doc/quad.md``: 0 bit errors at every corner, 77.9 % at ss_hot and 84.9 % at ss_cold.
   * - DR39
     - pa_stage1 is driven from one side (inn on the replica's filtered level), so its cross capacitors added capacitance at vo and outn. Removing them raised the schematic lane from 5.00 to 5.24 GHz at ss_hot, and the cell's comment claimed the opposite.
     - high
     - Stage 1 has no cross capacitors. The next-stage copy kept 25 fF in ``benches/lane_load.sp`` until DR50.
     - ``ac`` at every corner: 5.02 GHz at ss_hot extracted, into the next-stage copy as it ships (DR50). Without cross capacitors in the next-stage copy as well the schematic lane fell to 4.70 GHz (``doc/failure_notes.md``).
   * - DR40
     - Gain sat in R1, where it cost the most bandwidth (0.19 GHz for R1 10 % lower against 0.05 to 0.07 GHz for a stage's loads), and the lane stopped at 4.42 GHz at ss_hot extracted.
     - high
     - R1 272 Ohm, I1 a fifth higher with M1 in 18 fingers and M4 in 54 units, stage 1 at three quarters, stage 2 at 2.4 mA with 291 Ohm loads. R2 at 1.1 kohm trims the booster at ff_cold.
     - ``ac`` row ``bandwidth``: 5.35, 5.02, 6.39 and 7.55 GHz (ss_cold, ss_hot, tt, ff_cold), 57.4 dBOhm at ss_hot. ``loop`` at ff_cold: 52.0 deg. ``doc/attempts/bandwidth.md``, attempts 4 to 6.
   * - DR41
     - The lower R1 turns the same output offset into more input current, and with M4 at four replicas' worth the dark sink kept 8.5 uA at ss_cold (mean less 3 sigma).
     - medium
     - M4 at 54 units, two short of four replicas.
     - ``offset`` row ``sink_dark_range``: 42.9 uA at ss_cold, extracted.
   * - DR42
     - With the gain moved, the model peaked 0.61 dB over the lane at tt and 0.72 dB at ff_cold, because M1's drain current departs from gm1 + s C1 near 4 GHz.
     - medium
     - The vo section is fitted to vo per unit of the modelled drive.
     - ``model`` row ``model_peaking``: -0.24 dB at tt, -0.45 dB at ff_cold.
   * - DR43
     - Single vias and narrow straps carried 0.7 to 1.2 mA against the kit's 0.4 mA a via (pa_stage1's load drops, cgff_core's M3 source) and the core's vss rail about 2.8 mA against 3.2 mA at ff_cold.
     - high
     - Both cells redrawn with every strap and via array sized for its branch's current at ff_cold, with the current beside it.
     - ``layout/cgff_core.py`` prints every strap with its current and limit and stops when one is over, so ``make layout`` (run by ``make test``) fails on an undersized strap. ``layout/pa_stage1.py`` sizes each strap and via array from its current. DRC and LVS in ``signoff run signoff/cgff_core.toml`` and ``signoff/pa_stage1.toml``.
   * - DR44
     - M1's 8.9 um and M4's 31 um gate bars were contacted at one end (about 100 Ohm for M1, +0.7 dB of peaking at ff_cold in a block run), which a capacitance-only extraction never sees.
     - high
     - Every finger of M1 to M3 is contacted beside its drain under a Metal1 strap. Mp2's and M4's bars, first contacted at both ends only, are contacted beside every drain and joined in Metal2.
     - Extraction is capacitance only, so ``layout/cgff_core.py`` prints each gate's resistance with gm Rg (0.02 for M4, 2.4 with its bar fed at its ends). That 88 Ohm, put in series with M4's gate by hand, took the schematic ``noise`` at ff_cold from 2.52 to 3.16 uA.
   * - DR45
     - One ptap row under M4, no guard ring around M1 to M3, and no tap within 12.6 um of the pa_stage1 pair.
     - medium
     - A ptap ring around M1 to M3, 2 um from their gate straps, and taps 0.5 um from each end of the pa_stage1 pair.
     - DRC and LVS in ``signoff run signoff/cgff_core.toml`` and ``signoff/pa_stage1.toml``. ``core_block`` 5.94 GHz at ss_hot drawn.
   * - DR46
     - pa_stage1's shorted dummies carried the tail's diffusion a second time (58 um2 and 740 um) in the extracted netlist.
     - medium
     - Poly-only dummies tied to the pair's taps.
     - ``signoff run signoff/pa_stage1.toml``: the tail's extracted capacitance is 54.5 fF against 71.5 fF.
   * - DR47
     - Wiring added 33 fF at ``in`` (4 fF of it to vo), 10 fF at vo and at x, and 5.5 fF at each stage 1 output, and the drawings cost 11.7 % at ss_hot.
     - high
     - Drain metal only at the end that meets its bar, g1 and vy brought out between R3 and M1, stage 1's rails in Metal2 with each input beside the output that moves with it.
     - Extracted wiring: ``in`` 21.0, vo 3.7, x 7.9, stage 1 outputs 3.1 and 3.2 fF. The drawings cost 7.4 % at ss_hot (``doc/architecture.md``, section Bandwidth).
   * - DR48
     - README's dark-sink row quoted mean plus 3 sigma as mean less 3 sigma, and the datasheet labelled its slow and fast power as schematic ``power`` runs while the figures were the extracted eye's.
     - medium
     - README quotes the bound end of every 3-sigma row, and the datasheet's power row names the extracted ``eye`` at every corner.
     - ``offset`` row ``sink_dark_range`` and ``eye`` ``power_mw`` in ``signoff run signoff/apptia.toml``.
   * - DR49
     - The next-stage copy kept 25 fF cross capacitors when stage 1, which it copies, shrank to 13.6 um a side. Against the new pair's 6 fF Cgd they left its differential input about -4 fF, a load lighter than any real stage, and the lane read 5.17 GHz at ss_hot.
     - high
     - 18 fF at first, three times the new Cgd, and none since DR50.
     - ``ac`` row ``bandwidth``: 5.02 GHz at ss_hot, extracted, into the copy as it ships.
   * - DR50
     - The next-stage copy kept 18 fF cross capacitors that pa_stage1 lacks. Into the copy as shipped the lane gave 4.78 GHz at ss_hot.
     - high
     - Plain copy, lane mended (attempt 6).
     - ``ac`` row ``bandwidth``: 5.02 GHz at ss_hot, extracted.
   * - DR51
     - The datasheet let 0.5 mA rows stand for 1 mA, quoted the closed loop's sink for the open loop, and put the array's coupling below its band.
     - medium
     - Documents corrected.
     - ``ac`` at 1 mA, by hand: 4.95 GHz ss_hot, 1.56 dB ff_cold.
