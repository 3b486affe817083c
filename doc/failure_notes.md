# Failure notes

Each note gives what failed, why, and what fixed it. Its figures come from the run that found the failure: a block deck run by hand in ngspice at the corner named (tt where none is), or `signoff sim signoff/apptia.toml BENCH --corner CORNER` for the lane benches (`ac`, `dcloop`, `offset`, `startup`).

## Noise integration stopped short of 5 GHz

The first noise bench swept `.noise` with `dec 20 1k 5g`. ngspice ends a decade sweep at the last grid point below the stop frequency (4.47 GHz here), so the integral to 5 GHz could not be formed and the measurement refused to print. The bench now sweeps to 5.2 GHz, whose last grid point is 5.01 GHz, and the measurement integrates to 5 GHz. ngspice's per-device totals then cover the same band.

## Beta multiplier pair in nMOS

The first multiplier had its weak-inversion pair on the nMOS side. An nMOS in weak inversion here has a gm/gds near 30, so the branch current moved about 30% with drain voltage. The pair moved to pMOS (gm/gds above 400 in weak inversion) over an nMOS mirror at L = 4 um in strong inversion.

## Start-up detector on the multiplier's own gates

A start-up detector watching the multiplier's gate nodes still conducted at ff, 1.32 V. It now watches the vbp and vbn diode nodes, which are both dead only when every line is dead.

## Held-dead start-up test kicked alive by uic

Holding the multiplier dead with `.ic` and `uic` also started the rppd and cap_cmim internal nodes at 0 V, and the resulting transient started the multiplier by itself. The held case uses `.ic` without `uic`, so the dead state is a consistent operating point.

## Multiplier restarts by leakage at 85 C

The zero-current state of a weak-inversion multiplier with K = 8 has loop gain, so at fast and 85 C junction leakage restarts it with no start-up device at all. A leak transistor on the multiplier node to hold it dead cost 9% of the current at that corner and still failed, so it was removed. A missing start-up device is therefore detectable at tt and the cold corners only, in the held case.

## DC loop OTA out of headroom

A current-mirror OTA left its pair 0.06 V of drain voltage at ss_hot with the outputs at 0.82 V. The OTA became a folded cascode. Its plain nMOS output mirror gave a gain of only 85 to 180 and 2 mV of systematic offset, so the mirror became a wide-swing cascode (gain 240 to 1260, 0.5 mV).

## DC loop crossover too high

A pair deep in weak inversion gave 3.6 to 3.9 uS and a crossover near 0.5 MHz. The pair went to W/L = 1/4 (gm/ID 22) and the integrator to 7 pF. Mirror devices at L = 16 um cost 4 degrees of margin, and the pair's gate capacitance pulled the sense filter to 3.7 MHz, so the mirror went to L = 12 um and the filter capacitor to 0.51 pF.

## Post-amplifier tails in triode

At the first vbt density of 25 uA/um the tails had a Vdsat of 0.22 V and sat in triode even at tt. The line runs at 3 uA/um now (Vdsat near 0.13 V). The tails carried 15 to 20% less than the mirror ratio because their Vds is lower than the diode's, so their finger counts were set from simulation.

## MOS dummies for neutralisation

Half-width MOS dummies as the Cgd neutralisation capacitors added junction capacitance and lowered the two-stage bandwidth from 5.01 to 4.89 GHz. Small cap_cmim took their place (5.15 GHz).

## Booster loop read as T = -1

The first probe runs of the booster loop gave a loop gain of -1 at every frequency. The photodiode source still carried its AC drive during the probe runs. Only the probe sources carry AC in the loop bench.

## Negative input resistance near 1 MHz

With unfiltered xr and vg2 levels, R2's signal current pulled vg2 along and the input showed a negative resistance near 1 MHz (A2 of -4). The level generator drives both lines through 20 kOhm into local decaps in the core.

## Loop-gain step in the GHz range

A 0.6 pF decap on xr left R2 without an AC ground below about 1 GHz, which moved the loop-gain step up into the signal band. The xr decap in the core is 9.6 pF, which moves the step below 10 MHz.

## M4 out of saturation at ss_hot

At the first vbn density of 25 uA/um, M4's Vdsat reached 0.24 V at ss_hot and its margin was -36 mV. The vbn line runs at 16 uA/um and `in` is held at 0.27 V there.

## M2 out of saturation at high supply

With vg2 following the supply, M2 lost 150 mV of margin at ff. vg2 is now stacked on a copy of M3's level less 0.29 V, so `in` sits under x at every corner.

## Replica booster margin

The replica's loop had 57 degrees at tt with its output unloaded. A quarter of the pa_stage1 input now loads its output, the wire estimates are smaller and R2 is 1.35 kOhm in both cells (61.8 degrees at tt).

## Lane stuck with `in` near 0 V

With wrong xr and vg2 levels, the core found a second operating point with `in` near 0 V and M1 off. The start-up bench covers a cold start, but this state is worth keeping in mind when the level generator changes.

## Dark offset larger than the standing sink

With 80 uA of standing sink current, the closed-loop dark offset reached 47 mV in 30 mismatch samples at tt, because the lane's dark offset is about 57 uA of input current (sigma), three times the 18 uA first estimated, and the sink cannot go below zero. The standing current is 160 uA (the replica's 40 uA), which brings the dark offset to 5.3 mV (3 sigma). The extra 80 uA flows through M1, so M4 gave up four units to keep vo where pa_stage1 needs it.

## Post-amplifier too slow

Two stages at 1.5 mA each gave 5.0 GHz for 10.7 dB, and the lane 5.3 GHz at tt. Shunt feedback resistors across stage 2 traded gain for bandwidth like a smaller load, because a stage gain near 1.9 is too low to form complex poles. An active feedback pair reached 8.3 GHz at 9.2 dB but pulled the output common mode to 0.74 V. What paid was cross capacitors larger than Cgd (3.6 and 4.5 times), which give each stage a negative Miller input capacitance, with 4 mA for the two stages: 6.6 GHz at 11.2 dB, and 6.1 GHz for the lane at tt. At 5.7 times Cgd the stage-2 capacitors peaked 2.5 dB at fast with high-value capacitors, so they stay at 4.5 times.

## Post-amplifier sized at tt alone

Sizing for tt alone gave 7.4 GHz at 9.2 dB but only 6.5 dB at ss_hot, because stage 1 runs starved there. The stages are now sized with the slow corners, at a cost of 0.7 GHz at tt.

## Low-frequency peaking from the DC loop

The transimpedance rose 1.8 dB above its 100 MHz value near 1.3 MHz at tt (2.4 dB at ff_cold). The DC loop's sensitivity peaked there, because the OTA's mirror pole near 4 MHz and the 5 MHz sense filter added 80 degrees of lag within a decade of the 0.33 MHz crossover. The integrator is 14 pF (crossover 0.2 MHz) and the sense filter sits at 8 MHz, which leaves 0.9 dB at tt and 1.2 dB at ff_cold. The measurement now counts peaking on both sides of 100 MHz.

## Start-up bench sampled before the loop settled

The first start-up bench pulsed at 40 us, but the DC loop slews its 14 pF integrator from 0 V and had not settled at ss_cold by then (93 mV of output offset). The pulse comes at 100 us.

## Noise totals left the spectrum with one row

Asking `.noise` for its per-device totals (a summary count) leaves the spectrum plot with a single row, so the measurement refused the spectrum. The bench runs `.noise` twice, once for the spectrum and once for the totals.

## Start-up measures lost after reset

The second start-up run read the multiplier current as a single operating-point value and its measure failed, because `reset` drops the `save` list, and its results were compared with vectors of the first run's plot, which the second plot cannot see. Each run now repeats its `save` and prints its own figures under the same names, so both are judged.

## Closed eye printed no figure

With the DC loop's inputs swapped the output sat on one side, and the eye measurement refused to print because there was no zero crossing for the jitter. That made a dead lane a missing figure rather than a failed one. A closed eye now prints its bit errors, opening and swing, and leaves out only the jitter.

## Wire loads counted twice

The parent `apptia_open` carried wire loads on `in` (4 fF) and `vo` (5 fF) that cgff_core already carries for the same runs, and on the bias lines that bias_gen carries. The parent now holds only the runs that no leaf holds.

## Booster starved at low supply

R3 returned to vdd while `in` was held 0.29 V under a copy of x, so the R3 drop was whatever the supply left over: 75 mV at ss_cold and 330 mV at ff_cold, and M3 ran from 0.24 to 1.30 mA. vg2 now comes from a divider between vdd and xq, which puts `in` near 0.23 V at 1.08 V and lets it follow the supply toward 1.32 V only as far as M2's headroom allows. M3 runs from 0.62 to 1.24 mA over the four corners (`signoff sim signoff/apptia_levels.toml op`). M4 moved to half its current density, so that its Vdsat fits under the lower `in`.

## Post-amplifier tails out of saturation

At 1.08 V a stage's load drop, its pair's Vgs and its tail's Vdsat must fit under the level in front of it, and pairs at 75 uA/um needed 0.77 V of Vgs at ss, 0 C. The pairs first went to 25 uA/um with 0.22 V drops, which saturated every tail but cost a GHz at tt, because each stage then loaded the one in front with a pair three times as wide. The pairs now run at 40 uA/um with 0.16 to 0.3 V drops, after the bias stopped growing with temperature (next note).

## Drops that grew toward 85 C

The beta multiplier's current was n Vt ln 8 over an rppd, so every I R drop on an rppd load grew by 19 % from 27 C to 85 C, and ss_hot had 80 mV less headroom than ss_cold. The multiplier's resistor is now rsil, whose +3100 ppm/K cancels Vt's slope, and its current is ten times larger so that the rsil stays a few hundred squares. The headroom margins at ss, 85 C rose from 32 to 52 mV at vo and from 24 to 42 mV at stage 1's output (`op`), which paid for the denser pairs.

## Reference filter on ground

The replica's 5 MHz filter returned to ground, so above 5 MHz ref stood still while vo followed the supply through R1, and the post-amplifier turned a supply ripple into 3.5 V/V of differential signal (`psrr` at tt). Returned to vdd it moved the peak to 4 GHz at the same size. It now returns to a node that follows vdd through an R and C like vo's, which leaves 0.8 V/V at tt near 6 GHz. The row stays open (doc/attempts/supply_rejection.md).

## Dark sink below zero

With 160 uA of standing sink, mean less 3 sigma of the dark sink current over 30 samples was -13 uA at tt and -29 uA at ff_cold, so some dies would keep their open-loop offset in the dark. The sink stands at 240 uA and the replica's at 60 uA.

## DC loop out of reach at 1 mA

At ss, 85 C and 1 mA of photocurrent, a 16-finger sink needs about 0.69 V of gate with `in` at 0.23 V, and the OTA's output cascode PC2 kept only 5 mV of Vds past its Vdsat there. The sink has 20 fingers now (45 mV).

## MIM larger than the kit allows

The 80 by 80 um decap on xr was a single MIM larger than the 5625 um2 the kit allows (rule MIM.g), which the drawing of the core showed. The DC loop's integrator had the same fault. Both are two halves now.

## Low-frequency peaking back at ff_cold

Once the lane's gain rose by 1.5 dB at ff_cold, the DC loop's crossover rose with it and the peaking near 1 MHz reached 1.51 dB. The integrator is 16.9 pF.

## Replica margin at ff_cold

With a quarter of the photodiode as its dummy input, the replica's booster loop had 49.4 deg at ff_cold. An eighth gives 52 deg, and the replica carries only DC.

## Drawn pa_stage1 lost 15 %

The first drawing of the resized stage gave 5.49 GHz at ss_hot in its own bench against 6.44 GHz on the schematic, and the lane lost 6 to 7 % at every corner. The two outputs and the two inputs ran side by side on one metal, which put 1.1 fF between each pair of them, and that coupling counts twice for a differential signal. The outputs and inputs now run on different metals across the pair's contacts (5.60 GHz). Most of what is left is the kit's source and drain strips.

## Eye runs slowed by the extracted netlist

The extracted netlist has a device for every finger. With 2 um fingers in pa_stage1's tail (328 of them, and again in the load copy) and in M4, one eye run at ss_cold had not finished after 11 minutes, against 25 s on the schematic. The tails now use 8 um fingers and M4 4 um fingers, with their diodes to match, and the same run takes under 3 minutes.

## Device probes lost in the extracted core

The `op` and `pa_stage` benches read device currents and Vdsat by instance name, which the extracted netlists do not keep. They run in a configuration of their own on the schematics (`signoff/apptia_levels.toml`), since capacitance moves no DC level. The noise contributions are now by block, as the core's devices have new names.

## Eye swing taken at a late sample

The settled swing was read at the last bit of the longest run at the chosen phase, where the next edge already pulls it, which gave 98 % against 73 % at ss_cold on the first lane. The settled levels now come from bits whose neighbours on both sides equal them.

## Missing start-up caught by an error, not a figure

With the start-up device removed, the held run at ss_cold never started, and the start-up measurement stopped with an error. signoff counts a row that gives no value as a failure, but not as the catch of a planted fault, so `no_startup` went uncaught in the first whole run. A bias still dead at the end of the run now reports the whole run (100 us) as its start-up time, which fails the 2 us row with a figure.

## Post-amplifier bench out of step with the lane

`pa_stage` stood in for the core with a level that grew with absolute temperature, a 300 Ohm R1, a 20 kOhm and 1.6 pF replica filter and 0.5 pF sense capacitors, none of which the lane has any more. It now takes a flat 0.24 V drop, R1 of 325 Ohm, the replica's 8 kOhm and 3.9 pF and the sense filter's 0.18 pF. The post-amplifier gain at ss_hot moved from 8.8 to 9.0 dB (`signoff sim signoff/apptia_levels.toml pa_stage`).

## Model with one pole a block

The first model had one pole for A2, A3, the vo node and each stage, and Cin as the rest of the input's susceptance. Its bandwidth met the lane's within 2.5 % at every corner (`signoff sim signoff/apptia.toml model`), but its PRBS7 eye, worked out by a short script that convolved the pattern with the ac files of that run, opened 79 % at tt and 75 % at ff_cold, against 91 % and 98 % for the lane's own ac worked out the same way. The lane lifts 0.5 to 0.8 dB between 2 and 4 GHz, which no single pole gives, and M1's gate-source capacitance, lifted by the booster, damps the input more than a fixed Cin does, so the model peaked 2.1 dB at ff_cold against 1.3 dB. The model now carries Cgs1 times (1 - A2A3) at the input, a capacitive part C1 of M1's drain current, and a zero and pole pair for the vo node and each stage. Its own PRBS7 eye opens 91 % at tt and 92 % at ff_cold (`make model-runs`).

## Post-amplifier deck with an ideal reference

The pa deck first held pa_stage1's ref input with a voltage source. ref is no AC ground at GHz, since its filter capacitor returns to strk, which hangs from vdd and vss through a few hundred ohms, and ref carries part of the stage's signal. The core and pa decks together gave 5.43 GHz at tt against the lane's 5.77 GHz. The replica now drives ref in the pa deck, and the two decks' product meets the lane's transimpedance within 0.4 % up to 8 GHz.

## Compiled model wrong around its DC loop

Two forms of the Verilog-A model compiled without a message and gave a wrong ac response: one with vo, o1 and o2 as internal nodes (16 nodes in all), where the sense filter's ddt() acted as if it read outp, and one with the coefficient t2 * t2 / t1 written inside a ddt() contribution, where the vo section lost most of its s^2 term. The errors were a few percent near the passband, enough to pass a bandwidth check. We did not find the cause inside OpenVAF or ngspice. The model keeps vo, o1 and o2 as variables and works every ddt() coefficient out first, and a test compares its ac with the equations from 1 kHz to 40 GHz within 0.1 %, so a form that miscompiles fails CI.

## Transistor runs outside signoff without the kit's models

The long-run script's first ac of the extracted lane ran ngspice with no start-up file, so the PSP and r3_cmc models were never loaded and the deck failed on every device line. The script now points ngspice at the start-up file that signoff wrote for the model bench's run.

## Array closed by its photodiodes' return

The first four-lane array left each photodiode's cathode on a bias on the board. Every aggressor's signal current then returned through the one ground bond wire, the chip's ground moved 46 to 68 mV pp against the board, and the bounce reached the victim's input through its own 220 fF (`signoff sim signoff/apptia_quad.toml crosstalk_eye`, schematic): 20 bit errors at tt, 65 at ff_cold, 99 ps of jitter at every corner. `pd_bias` beside each lane now decouples its cathode to the lane's own ground, and the victim keeps 0 bit errors and 77.9 % at worst (extracted, `make quad-drawn`).

## Four-lane operating point

At reltol 1e-4 the operating point of four lanes did not converge, and ngspice's transient fallback left the DC loops unsettled (inputs near 0.7 V at ss_cold). The crosstalk benches run at the default reltol, where source stepping converges, and their posts fail when the log shows the fallback. The single-lane eye gives the same figures at both settings (85.8 % and 14.4 ps at ss_cold).

## Extracted array too slow for CI

With cgff_core and pa_stage1 extracted in four lanes and four loads, one corner of the crosstalk eye took 16 minutes alone and over 30 with the four corners at once, where signoff stopped two of them. ngspice's KLU solver brought a corner to 11 minutes with the same figures. CI runs the array on the schematics, and the extracted array runs outside it (`make quad-drawn`).

## Model fitted up to 10 GHz

The first fits ran over 1 to 10 GHz. Above the lane's band the vo node and stage 1 fall faster than one pole, so the fits leaned on that fall, and the model came out 9.95 % slow at ss_cold (`signoff sim signoff/apptia.toml model`), at the edge of the row. Every fit now runs over 1 to 6 GHz, the band that sets the lane's bandwidth.

## Stage 2 with no pole pair

The first zero-and-pole-pair fit of stage 2 found a negative s^2 coefficient at ss_cold and ss_hot, where the stage is close to one pole, and the bench stopped there ("stage 2 shows no stable pole pair"). Each section is now written with time constants, 1 + s t1 + s^2 t2^2, and a fit whose s^2 term comes out negative is refitted with t2 = 0, a single pole with its zero. The Verilog-A section takes t2 = 0 without a special case.


## Cross capacitors on a stage driven from one side

pa_stage1 carried 25 fF cross capacitors, and its comment said they cancelled the pair's Miller capacitance and that the lane lost 0.6 GHz without them. That holds for a stage driven from both sides, as the next-stage copy is. In the lane, inn sits on the replica's filtered level, so the capacitor from inp to outp sees almost no swing across it and the one from inn only loads outn. The 0.6 GHz came from removing them from the next-stage copy as well. Removing them from the lane's stage 1 alone raised the schematic lane from 5.00 to 5.24 GHz at ss_hot, and removing them from both lowered it to 4.70 GHz (`signoff sim signoff/apptia.toml ac --schematic`). Stage 1 now has none. The next-stage copy kept its own for a while, which made it lighter than the cell it copies (below).

## Dark sink squeezed by a lower R1

With R1 15 % lower and M4 at 56 units (four replicas' worth), the dark sink kept 8.5 uA at ss, 0 C (mean less 3 sigma of 30 samples, `signoff sim signoff/apptia.toml offset --schematic`), against 41 uA before. A lower R1 turns the same output offset into more input current, so the sink's spread grew. M4 went back to 54 units, which lifts the sink's mean by about 40 uA, and the row reads 49 uA on the schematics and 68.6 uA with the drawn cells (whose every finger draws its own mismatch).

## Shorted dummies carried the tail's diffusion twice

pa_stage1's pair had a shorted transistor at each end as its dummy, every terminal on the tail. The extraction handed each dummy the tail node's whole diffusion a second time (58 um2 and 740 um in the first drawing), and the simulation added it to the tail. The dummies are now poly lines on field oxide tied to the pair's taps, and the tail's extracted capacitance fell from 71.5 to 54.5 fF (`signoff run signoff/pa_stage1.toml`).

## Stage 1 rails on their pin layers

The redrawn pa_stage1 first ran each signal rail on its pin layer (Metal3 or Metal5), which took a via stack at every drain and gate contact. The stack pads added more capacitance than the higher metal saved. The rails now run in Metal2 and climb to the pin layer once, at their end, which gained 0.04 GHz in `pa1_block`. Output rails moved to 0.9 um from the active raised the coupling from each output to its input to about 1.1 fF, so they stay at 1.25 um.

## Guard ring against the core's gate straps

With the ptap ring 1 um from the gate straps of M1 to M3, g1 and x picked up about 1 fF each. The ring now keeps 2 um, which gave back 0.4 % in `core_block`.

## Shortened drain metal under the minimum enclosure

cgff_core's drain strips were cut back to the end that meets their bar, to keep them from facing the source strips along every finger. The first cut left 0.02 to 0.04 um of Metal1 beyond the last contact, which DRC flags (M1.c1). The strips now end 0.05 um past it. The diffusion beyond the contacts drops an estimated 1 to 4 mV at ff_cold, which the capacitance-only extraction does not simulate, against margins of 25 mV and more on those devices. M2 keeps every drain contact, because its margin is 9 mV at ff, 85 C.

## Model peaking with the vo section fitted to the impedance

After the gain moved to stage 2, the model peaked 0.61 dB over the lane at tt and 0.72 dB at ff_cold (row `model_peaking`, `signoff run signoff/apptia.toml`). M1's drain current falls slightly in magnitude toward 4 GHz, where gm1 + s C1 rises, and the error added up with those of A2 and A3 near the lane's peak. The vo section is now fitted to vo per unit of the modelled drive, so it takes up that part of M1's current, and the peaking error is 0.47 dB at worst (ff_cold), inside the row's 0.5 dB with little room.

## Next-stage copy over-neutralised

The next-stage copy was pa_stage1 with 25 fF cross capacitors, sized when its pair was 18 um a side. When stage 1 shrank to 13.6 um, its Cgd fell to about 6 fF and the same capacitors left the copy's differential input about -4 fF at a gain of 1.8, a load lighter than any real stage. The lane read 5.17 GHz at ss_hot with it. The capacitors went to 18 fF, and the lane read 5.09 GHz (`signoff run signoff/apptia.toml`).

## Next-stage copy lighter than the cell it copies

The outputs must drive a transistor copy of the post-amplifier's input stage, and pa_stage1 ships with no cross capacitors. The copy in `benches/lane_load.sp` still wrapped it with two 18 fF capacitors from each input to its in-phase output, which cancelled most of its pair's Miller capacitance. Every lane bench, the model's decks and the array's used that copy, so the bandwidth row was judged into a load lighter than the one the specification names. With the plain copy the extracted lane read 4.78 GHz at ss_hot, 4 % under the row (`signoff sim signoff/apptia.toml ac --corner ss_hot`). The copy is now the cell as it ships, and the post-amplifier was mended (`doc/attempts/bandwidth.md`, attempt 6): stage 2 at a tenth more current with 41 fF cross capacitors, a lower stage 1 load and the stage 1 pair in fewer, wider fingers. The lane read 5.04 GHz at ss_hot with 57.4 dBOhm after the mend (`signoff run signoff/apptia.toml`).

At ss, 85 C the lane's outputs sit near 0.77 V, about 80 mV under the core's vo, so the copy's tail is 35 mV short of saturation and it runs at 89 % of stage 1's current (an operating point of the extracted `ac` deck at ss_hot). It was 91 % before the mend. A limiting amplifier built from pa_stage1 would need its inputs shifted up or its tail redrawn, and the item is listed in `signoff/pending`.

## Wider M1 fingers moved the booster's current

M1 in eight 4.95 um fingers instead of eighteen of 2.2 um gave the lane 0.1 GHz at ss_hot, because the extracted netlist carries less per-finger capacitance. The wider fingers also take 20 mV less Vgs1, which R3 turns into more booster current, and more of it at the slow corner with low-value resistors than at the fast one with high-value resistors. x rose at the one and fell at the other, and the crossings' listed headroom misses for Mp2 and M2 could not both be held within a tenth by R3 (`signoff sim crossings/levels_crossings.toml op`). M1 stays in eighteen fingers.

## Pair straps sized for the old finger count

layout/pa_stage1.py sized the pair's drain vias for a quarter of a side's current and gave each source strip one via, which held for eight 1.7 um fingers a side (0.22 mA a strip at ff_cold). When the pair went to four 3.4 um fingers a side the inner strips came to 0.46 mA, over the kit's 0.40 mA a via and 0.36 mA for 0.16 um of Metal1, and DRC and LVS, which check no current, passed. Each source strip now takes two vias to the tail bus, and each drain's Metal1 widens to 0.46 um for the last 0.9 um of the active and on to a two-via drop onto its rail, where the strip carries 0.34 mA at most in its narrow part. The script sizes both from the finger count and prints the currents (`make layout`).

## Model bench lost an echo to an ngspice note

The model bench stopped at tt with "core.sp printed no vo_v": ngspice's note on dynamic gmin stepping went to stderr, which shared the log with stdout, and landed inside the echoed line. The block decks now write stdout and stderr to separate files, read the echoes from stdout alone and search both for errors.

## Extracted array at ss_hot

`make quad-drawn` gave no eye figure at ss_hot after the redraw: the operating point of four extracted lanes converged only by ngspice's transient fallback, and the post refuses such a run. With the next-stage copy as it ships and the post-amplifier's present sizes the same run converges at every corner. The cause of the earlier fallback was not found.

## M4's gate fed at the ends of its bar

M4's 54 fingers hung on one poly bar, contacted only at its two ends, because its source strips cross the bar in Metal1 on their way to the vss rail. The bar made 88 Ohm of effective gate resistance, gm Rg 2.4 at ff_cold, and its thermal noise reaches the input as M4's own does, gm squared times 4kTRg. The extraction is capacitance only and never saw it. The `noise` deck of `signoff sim signoff/apptia.toml noise --corner C --schematic`, rerun by hand with 88 Ohm in series with M4's gate, gave 3.02 uA at tt, 2.74 at ss_cold, 2.98 at ss_hot and 3.16 at ff_cold against 2.56, 2.42, 2.70 and 2.52 without it, over the 3 uA limit at tt and ff_cold. Mp2's bar (25.6 Ohm) added 0.05 uA at ff_cold the same way. Both bars are now contacted beside every drain, where the drain metal is trimmed away, and the contacts are joined in Metal2 over the source strips: 0.7 Ohm for M4 and 2.8 Ohm for Mp2, gm Rg 0.02 each (`make layout`). Mp2's source plate moved 0.1 um up to clear the new contacts.
