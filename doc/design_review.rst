Design review
=============

The plan was reviewed before design began, from the requirements and the plan alone. Concrete cases were worked through it (headroom, range, start-up and stability at the worst corner, the logic's sequences, the run time of the longest bench), and only faults that a failing case shows were kept. A second reading of the plan added cases 12 to 14. Nothing in either reading was simulated. Every fix below is in the design, and no limit of the specification was eased.

"Pending" in the last column means that the test or run named there is not built yet and stands on the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Power undercounted. Four 32-cell fine lines at about 30 fF a cell give 5.0 mW alone, a binary 64:1 tree switches all 63 nodes, and the total reaches 8.4 to 12.6 mW against 8 mW.
     - blocker
     - Budget by switched capacitance. One-hot first mux level, the unselected buffer of each fine cell held quiet, coarse cells beyond the last tap in use stopped, and a replica that passes one edge in four held in reserve.
     - Row ``power`` of the loop run at tt.
   * - 2
     - Band coverage. The window 32 to 59 plus one coarse step spans 1.875, two binary loads cannot give geometric bands, and with band 0 at 46 ps no band is accepted at ff and 200 MHz while a line bench ending at n = 63 still passes.
     - blocker
     - Three thermometer loads spaced 1.6, band 0 between 31 and 40 ps at tt, sized from the measured spread.
     - Rows ``range_low``, ``range_high``, ``band_overlap`` (line bench, pending).
   * - 3
     - Lock at twice the period. At ss and 400 MHz with a heavy band 0, band 1 reads DOWN at 2T and is accepted, and ck_out stops while locked stays 1.
     - major
     - Harmonic check at n/3 before lock and every 256 logic cycles.
     - Logic bench cases for the harmonic check (pending, with the band search).
   * - 4
     - Cold start over budget. At ff and 200 MHz a one-step search, hysteresis and a two-way relock take 1,500 to 1,800 reference cycles against 1,200.
     - blocker
     - Search in strides of 4 then back by one, acquisition in steps of 4, calibration relock by successive approximation.
     - Row ``cold_lock`` (model bench, pending).
   * - 5
     - Carry by the span reverses the delay. At tt, K = 3.9, a carry from (n, 31) to (n+1, 0) moves the delay by -299 ps, so an UP decision makes the master earlier.
     - major
     - Carry by K, the band's nominal K before calibration and the calibrated K after.
     - Logic bench case for a 5% period decrease across coarse boundaries; row ``model_agreement`` (settle bench, pending).
   * - 6
     - Duty budget missed terms (separate rounding, stale P, an asymmetric NAND latch, unequal detector loads), 89 to 127 ps at ss against 75 ps.
     - major
     - One rounding for the reset path, P averaged over 16 decisions and remapped at 0.75 of a step, a symmetric latch, equal end buffers on all four fine lines.
     - Row ``duty`` (channel bench, pending).
   * - 7
     - Quarter shift at ss reaches 52 ps against 50 ps.
     - major
     - Typical fine step of 9 to 11 ps, K to 6 fractional bits.
     - Row ``quarter_shift`` of the loop run.
   * - 8
     - A word write of half a period puts set and reset pulses in one cycle, so the latch can go metastable or drive a runt onto the spine.
     - major
     - The channel walks to a new word in steps of at most 32 codes, one load each.
     - Logic bench case for a write from 0 to 128.
   * - 9
     - Loop run time. About 4,000 devices take about 22 s a reference cycle, so 270 cycles need about 100 minutes a corner.
     - major
     - A short loop run from preset codes with a low LOCKCNT, a separate settle run on the master loop, and the cost of a time point measured on the first deck.
     - The loop run's cost in the README.
   * - 10
     - Jitter seen only at word 0, where the set path is tap 0 and never moves.
     - major
     - Period jitter over the locked cycles at words 0 and 64, hysteresis of 4 decisions in tracking.
     - Row ``period_jitter`` of the loop run.
   * - 11
     - KCAL too narrow. K reaches about 24 at ff and 200 MHz and does not fit 8 bits with fractional bits.
     - minor
     - K as 6.6 fixed point across two registers.
     - Logic bench register case with K = 24.
   * - 12
     - Loss of lock on normal tracking. Lost at 8 steps from the locked value is 80 ps at tt, while a 5% period step is 125 ps (12.5 steps at tt, 19 at ff), so the sequencer restarts instead of resettling, and at ff and 200 MHz a small drift does the same.
     - major
     - Lost is set when the decisions show no reversal for 512 decisions while locked (longer than the slowest resettle from a 5% step), or when n leaves 16 to 63. The counter follows the step and stays locked.
     - Logic bench case for a 5% period decrease while locked; row ``model_agreement`` (settle bench, pending).
   * - 13
     - The line bench counts range that the search never accepts. Ending a band at n = 59 with full fine hides a gap near 236 MHz at ss, where neither band 0 nor band 1 locks.
     - major
     - The line bench ends each band at the delay of n = 60 with fine 0 and computes f_low_mhz and overlap_pct from it. The rule stands in the line bench's description.
     - Rows ``range_low`` and ``band_overlap`` (line bench, pending).
   * - 14
     - Set and reset rounded separately. At ss, K = 3.6, P = 128, word 10 spaces the edges by 64.8 steps instead of 64, and the duty error reaches 86 ps against 75 ps.
     - major
     - The reset target is the set path's realised delay kK + f plus the unrounded P/2, and only the reset fine code is rounded.
     - Logic bench mapping case (K = 3.6, n = 35, F = 2, word 10); row ``duty`` (channel bench, pending).

Review of the first loop
------------------------

The first loop was read as built, its CI run was repeated on a clean clone, and the waveforms of its transistor runs were measured. A reviewer with no part in the plan then worked cases through the revised plan by hand. The table keeps each finding with its failing case, the fix in the design, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Simulator accuracy. With trtol=15 and a 25 ps step limit the master path at (28, 27) came out 54 ps short of its converged offset against the replica (master path of about 5.6 ns), and the fine step 6% long, so every fitted line and the two-run lock were off by about one coarse cell. An unfinished whole-loop run that seemed to step past lock was in fact right, and the two-run form was wrong.
     - blocker
     - Options chosen by a convergence check: a 5 ps step limit with the default truncation tolerance. Halving both moves the fine step by 0.02 ps and the offset at fixed codes by 3.1 ps, over the 2 ps aimed at (pending ``simulator_options``). Every figure was measured again on these options.
     - The recorded run of ``make convergence`` at tt in the simulator notes; ``make loop-whole`` at tt, which has not finished a run on the converged options (pending).
   * - 2
     - Coarse window. At 72, 94 and 55 ps a cell in band 0 (tt, ss, ff), 400 MHz locks near n = 30 at tt and n = 24 at ss, below the window of 32 to 59.
     - blocker
     - Window 20 to 59, with the band search scanning upward from n = 20 at fine 0. The coarse cell is kept.
     - Rows ``range_low``, ``range_high`` and ``band_overlap`` (line bench, outside CI); cold-start cases of the logic bench at 200, 236, 300 and 400 MHz on each corner's line.
   * - 3
     - Harmonic check at n/3. The master path's high time is 0.54 to 0.75 T at a 50% input and up to 0.85 T at 60%, so a true lock at ss probed at n = 7 reads UP and is taken for 2T, and every restart repeats it.
     - blocker
     - Two probes, at P/2 - 2K and P/2 + 2K fine steps. Only UP then DOWN is 2T, and a lock at T can never read that pair. The line bench prints H at both ends of each band at input duty 40 and 60%, and the model carries it.
     - Logic bench cases with H at 0.25 T and 0.85 T, each with a lock at T and at 2T.
   * - 4
     - Line enables. The enables followed the new codes at once while the channel's registers load only on a path edge with ch_load high. With word 124 at tt the reset path holds tap 33, a write of 0 stopped group 4 first, and ck_out stopped while locked stayed 1.
     - blocker
     - The enables cover the union of the driven codes and the codes a register may still hold, until one cycle after ch_load.
     - Logic bench case for word 124 then 0; the loop bench's count of missing and extra output edges (row ``output_edges`` of the project's configuration).
   * - 5
     - The periodic probe disturbed the output. At tt the probe took n below the floor of 16, and the P average fell from 234.7 to about 184 steps, which put the reset edge 270 ps early for about 50 of every 256 logic cycles.
     - major
     - The P average, the remap, the lock window, the run length and the range check are frozen while a probe runs.
     - Logic bench case: channel codes and lost unchanged through a periodic check.
   * - 6
     - Band capacitor switch. The unused plate on an off nfet floated and pumped below ground for about eight cycles, stretching the first edges to 140 to 230 ps a cell and losing pulses.
     - major
     - No floating plate and no switch that loads one edge more than the other (see the line notes for the switch chosen).
     - Line bench, with the rise-fall difference a cell printed for each band, and the coarse bench in CI (row ``coarse_rise_fall``). The cell that first carried this switch narrowed a high pulse by 25 ps a cell in band 1 at ss and the line lost its edge at 40% input, from the n/p imbalance under the band load and not the switch. The coarse cell is now two mirrored stages with the band load split between them, within 0.9 ps a cell in every band at tt, ss and ff (line runs of this release). The line deck has not been run at the crossings yet.
   * - 7
     - Single-cycle mapping. 4,227 generic cells and a path of 442 gates from the word to the channel codes cannot meet 10 ns at the slow corner.
     - major
     - The product and both divisions run sequentially in a mapper of their own, one quotient bit a cycle.
     - Mapper unit test against a reference of the same equations; logic bench mapping cases; the flow rows (pending). The whole logic is 2,685 generic cells, over the plan's 1,500 (pending).
   * - 8
     - Benches assembled as netlist text in Python.
     - major
     - Every one-run bench is a deck file named by ``deck =``. The command benches read deck files with parameters, and the loop's code walk comes from a data file.
     - The decks in ``benches/``.
   * - 9
     - The model package held the measurement code, the wrdata reader and the ngspice runner.
     - minor
     - The edge model alone is in ``model/``, and the rest is in ``measurement/``.
     - The tree.
   * - 10
     - The committed lock transient was the settling run around a fitted line, labelled as if it were transistors.
     - minor
     - The plot says that it is the settling run around the fitted model. The transistor lock transient waits for a finished whole-loop run (pending).
     - README plots.

Review of the logic and model work
----------------------------------

The design was read as it stood after the logic, model and corners work, with a clean-clone CI run of 70 minutes and 196 CPU-minutes on 8 cores. Three reviewers with no part in the design worked cases on small decks of their own, on the edge model with the logic in Icarus, and on the cost of every bench. Findings 1, 2, 5 and 6 were reproduced in simulation. Findings 4, 9 and 10 are mended with the benches that fit CI. The others are mended by the circuit and logic repairs that follow, so the tests named for them are pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The master holding register writes on every master edge (m_load tied high) while the logic changes the code on ck_ctl. A select bit rises through two 0.42 um nfets in series and falls through 1.26 um pfets, so at ss a change from tap 3 to tap 4 landing 131 to 331 ps before the write pulse leaves no tap selected. The path output then stays low and only rst_n recovers the loop.
     - blocker
     - A handshake for the master path like the channel's, or a binary register with the one-hot select decoded after it, and write devices sized for equal set-up in both polarities.
     - The code_reg bench in CI: the register drives a real tap mux while 66 code changes between taps 7 and 56 (every coarse bit flips) sweep from -425 to +1200 ps around the path edge in both directions, and the project row code_reg_race counts writes that leave no tap or two. The register now holds the binary code and decodes the selects after its latches, with 0.84 um write nfets (set-up of a 1 and a 0 within 12 ps at ss), and the master loads through m_load as the channel does. The old register gave 7 under the same sweep at ss (schematic, scratch copy outside the project). The loop bench's edge count.
   * - 2
     - With the replica path's low time near 200 ps (ss, 60% input, 400 MHz) the detector's 0.42 um precharge devices leave the last deciding side at 1.19 to 1.26 V, so the next decision repeats the last one over more than 60 ps of skew. At a 360 ps low time the dead band is 16.6 ps, more than a fine step.
     - blocker
     - Equalise the latch nodes while clk is low and widen the precharge devices about three times, with the d-side dummy widened to match.
     - The detector bench in CI, driven through the real tap mux and fine line at input duty 40 and 60%, with the project rows detector_offset and detector_aperture. pd now has 1.26 um precharge on its latch outputs, 0.84 um on x1, x2 and the tail, an equalising pfet across the latch outputs and a d-side dummy of the same pfet width. A scratch deck of pd alone (schematic, clk low times of 150 to 1,160 ps, not kept in the project) gave a dead band of at most 0.1 ps from 200 ps up at every corner, and 2.6 ps at ss and 150 ps, which stays open.
   * - 3
     - A falling tap crosses the mux in 917 ps at ss against 327 ps for a rising one, because the first-level pfet and the four-high stacks were sized for rising taps. That stretch puts the master's high time at 92.3% of the period at ss and 60% input, leaves the harmonic check no margin and starves the detector.
     - major
     - A balanced mux, both edges within 20 ps at every corner and tap position, the fixed delay carried by the fit.
     - The tap mux bench in CI at taps 0, 21, 42 and 63, project row tap_mux_rise_fall (at most 20 ps): 5.2, 0.8 and 6.0 ps at tt, ss and ff on the balanced mux (schematic, CI run of 03d5e0f), against 458, 646 and 319 ps before. The line bench's high time at both ends of each band in CI. Scratch decks of the master path at ss and 60% input (schematic, not kept in the project) give 61.8% of the period at n = 20 and 62.2% at n = 30, against 93% for the harmonic check.
   * - 4
     - Bands 2 and 3 serve no specified frequency but hold 77% of each coarse cell's plate area, 8 of its 19 devices, bottom-plate load on both of its nodes in band 0, and 57% of the line bench's time. Band 3's cell is also longer than the fine span at tt and ss, so it could never calibrate.
     - major
     - Two bands. The cell keeps one switched load, sized so that 200 MHz at ff locks in band 1 by n = 55 and 400 MHz at ss locks in band 0 above n = 22. The logic's band code, band search and cases follow.
     - Coarse bench in both bands, rows range_low, range_high and band_overlap from the line bench in CI.
   * - 5
     - Locked rises while the mapping still uses a period average from search and acquisition at the nominal K. On the ss fit at 220 MHz the reset path stays up to 14% of T short of half a period for 40 cycles after locked rises.
     - major
     - Clear the period average on entering tracking and raise locked only after the channel has been mapped from a tracked period and the calibrated K.
     - Logic bench cases lock_channel_ss_220 and lock_channel_ff_370: at locked's rise the set and reset paths are within one fine step of word/256 and of the half period.
   * - 6
     - Released from manual at band 0, (60, 0), on the ff fit at 220 MHz the master sticks at (63, 31) for good with locked and lost low, because the carry is suppressed at 63 and acquisition ends only on a reversal.
     - major
     - A carry request at the window's top is a range fault that hands over to the next band.
     - Logic bench case top_handover: released at (60, 0) in band 0 on the ff line at 220 MHz, the loop hands over to band 1 and locks there within 1,200 reference cycles.
   * - 7
     - A 20% period step while locked leaves the master 561 to 703 ps off with locked high for 160 to 400 logic cycles, since tracking moves one step per four decisions and the slip rule needs 512.
     - major
     - A run of 32 equal decisions while locked clears locked and slews several codes a decision until the first reversal. Lost stays for a slip of 512.
     - Logic bench cases slew_longer_ss_290, slew_longer_ff_290, slew_shorter_ff_290, slew_shorter_ss_290, and period_step_longer and period_step_shorter for the 5% steps (locked falls and rises again, lost stays low). The 20% shorter step on the ss line failed while the old mux held the master path high for about 0.77 T (the slew ran toward 2T and the harmonic check set lost), and passes on the line refitted after the balanced mux.
   * - 8
     - Manual mode from reset never loads the channel. The logic resets the reset path to (17, 1) and code_reg to tap 0, and word 0 maps to (17, 1) again, so ch_load never toggles.
     - minor
     - Reset values of the logic and of the holding registers agree.
     - Logic bench case manual_from_reset: a preset at word 0 is mapped, ch_load rises and the reset path lands half a period from the set path.
   * - 9
     - CI cannot hold the remaining benches. The line deck of 7,225 transistors runs eight times a corner (110 to 125 minutes) and the model and settle benches rerun it, the kit's models take about 0.8 MB a transistor, and CI already took 196 CPU-minutes before the channel, fine and noise benches exist.
     - blocker
     - CI budgeted in CPU time, at most 180 CPU-minutes. The model is fitted from block decks (coarse chain, tap mux and fine line path, detector behind that path), no bench reruns another's deck, each deck holds only the circuit its figures need with every block loaded by its next stage, and each deck's step limit comes from a convergence check on its own figures.
     - The README's run table, with the CPU time and memory of every bench from the CI run, and CI's own time.
   * - 10
     - The detector bench had no tap mux and a 50% input, so it could not show finding 2, and only the line bench, outside CI, drove the line at the input duties the specification allows.
     - major
     - Every block bench drives its block through the real previous stage at input duty 40 and 60% where the duty matters.
     - The detector bench through the tap mux and fine line, and the line bench, both in CI.

Review of the repaired design
-----------------------------

The design was read as it stood after the circuit and logic repairs, with a clean-clone CI run of 48.5 minutes and 168 CPU-minutes on 8 cores, and the loop bench's transistor waveforms. Four reviewers with no part in the design worked cases on the channel path with mismatch, on the logic around the edge model with fresh seeds, on the added random jitter from device noise, and on the logic's stock flow and its power. Findings 5 to 7, 10, 11 and 13 are mended by the leaner channel path. Finding 8's decoder is in the holding register, and a second rank on its fine selects keeps its case within period_jitter. Findings 1 to 4 and 14 are mended by the logic's rework for the stock flow, except the halved period of finding 14 (a listed miss of the logic bench) and the power of finding 4 (the total-power goal stays pending). Findings 9 and 12 go with the drawn fine line and the noise bench, so their tests stay pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A lock at 2T in band 1 on the ss fit at 385 to 400 MHz passes every harmonic check, and a loop locked at 200 MHz whose period halves stays at 2T for 600 cycles with set and reset 0.003 T apart. The second probe's first fresh decision still comes from an edge that crossed the 4.2 ns fine line on the old code.
     - blocker
     - Judge each probe on the second fresh decision after its code goes out. The shorter fine line widens the margin.
     - Logic bench cases harmonic_ss_385_2t to harmonic_ss_400_2t and harmonic_halved_ss, which pass (model). On the 20-cell line the first fresh decision already catches them, so harmonic_ss_400_2t_long_line runs the 400 MHz preset with the fine line at 4.2 ns at code 0, which the first-decision rule passes at 2T from 4.1 ns and the second catches up to 7.0 ns (Logic notes, Probes, cold lock and the lock window).
   * - 2
     - Cold lock depends on the word, since locked waits for the channel's walk: word 255 written before enable at ff and 210 MHz takes 3,168 reference cycles, and word 192 exceeds 1,200 at 11 of 15 points. The model bench draws word 0 only.
     - major
     - Before the first lock the output is not in use, so the mapped codes are applied at once. The walk serves word writes while locked.
     - Model bench cold starts with a word drawn for each start state (row cold_lock met at 972, 952 and 1,076 reference cycles at tt, ss and ff, model, `signoff sim` outside CI), and logic bench case cold_start_word_255_ff_200 (1,074, model).
   * - 3
     - The logic misses 10 ns at the slow corner by 10 ns on the stock flow (ss_100C_1v60 with a 5% derate, TNS -704 ns over 182 of 404 flip-flops). The mapper's 21-bit trial subtract, walk clamp and walk-end add form one ripple of about 24 full adders (20.97 ns).
     - blocker
     - Split the subtract and the clamp over mapper cycles, register the line enables from the held codes, split the calibration divider's step, and aim at 8 ns unsized.
     - The flow bench (stock OpenROAD flow, routed with extracted parasitics, commit dbf5d03): no routing violation, setup slack +0.18 ns at the slow corner and +4.56 ns at the fast one, hold slack +0.19 and +0.08 ns, with the 5% derate at 10 ns. The mapper keeps its sums as carry-save pairs made binary five bits a cycle, the divisions and the walk clamp take their signs from carry trees, and the relock acts on the sign found a cycle before. The line enables stay registered from the next codes, because enables a cycle later would come up together with m_load and leave a newly selected group no logic cycle to start. The 8 ns aimed at on the unsized netlist is missed by 1.82 ns on the path from a decision to the master codes (logic notes).
   * - 4
     - The logic takes 3.48 mW at tt and 100 MHz with its data quiet (flip-flop clock pins 1.69 mW, clock tree 1.79 mW, OpenSTA on the routed netlist), which brings the whole IP to about 11.3 mW against 8. The flow's own 8.36 mW report is at its slow corner with a default activity.
     - blocker
     - Gate the clocks of the banks that idle in tracking and drop flip-flops the sequence does not need, to at most 0.5 mW with the activity of tracking.
     - The flow bench's power with the activity of a tracking run of the routed netlist (row logic_power): 1.99 mW at tt (commit dbf5d03) against 4.68 mW before, with nine clock gates of the kit's cell and the mapper idle while the master dithers. It misses 0.5 mW, and the IP's 8.76 mW misses the total-power goal after three recorded attempts (flow notes), so the goal stays pending with that figure.
   * - 5
     - Each fine line has 32 cells and spans 316, 455 and 223 ps at tt, ss and ff against a largest coarse step of 134, 180 and 96 ps. The four lines take 2.25 mW of the analog 7.79 mW, 69% of the added random jitter, most of every deck's transistors and 3.2 to 4.3 ns of base delay, and two mismatch samples at tt part set and reset by +15.9 and -20.5 ps.
     - major
     - The fewest cells whose span is at least 1.2 times the largest coarse step of the band in use at every corner and crossing, the 5-bit code kept. Calibration takes every cell heavy, so M is the cell count.
     - The span margin of 20 cells at every corner and crossing in the line notes (least +8.5 ps over 1.2 coarse cells, at ss and -40 C, scratch deck of commit 68d1710, schematic), the loop bench's power (6.77 mW at tt with the glitch-free tap changes and the fine select rank, CI run of commit f418bf2), and rows fine_step and fine_span, pending with the fine bench.
   * - 6
     - A holding register's bits settle at different moments, so a tap change from 19 to 24 passes its decoded select through other taps. The reset mux pulsed for 246 ps with both taps low, and ck_out was high for 354 ps (12.4% of the period) in one cycle of the loop bench's transistor run at tt. edge_errors counted nothing, since no edge was missing.
     - major
     - A code change switches the mux only between taps at the same level and never through a third tap.
     - The code_reg bench's count of mux pulses over its tap changes (project row tap_change_glitch): 0 at tt, ss, ff and ss at -40 C, against 5 on the previous register (schematic, commit 911a45b). The loop bench's least ck_out high or low time over the whole transistor run (project row least_pulse, at least 35%): 47.69% at tt with a remap across a coarse tap, 49.61% over the walk (commit 183facd); 48.73, 47.75 and 48.79% at tt, ss and ff with the fine select rank (CI run of commit f418bf2).
   * - 7
     - CI cannot hold what remains. The channel, fine, noise and flow benches, the layout configuration, three faults and the growth of every deck that holds a fine line project to 345 to 390 CPU-minutes against 180.
     - blocker
     - Shorter fine lines, their decoder in the register, each deck's step limit from its own check, the channel bench from preset codes over a few periods, faults aimed at the shortest bench.
     - The README's run table and CI's own time.
   * - 8
     - A thermometer decoder inside the fine line adds 300 to 450 transistors to each of the four lines and makes the drawn cell irregular logic.
     - major
     - Decode the thermometer in the holding register after its latches, next to the coarse decoder, so the line stays one cell arrayed.
     - The loop bench's transistor run with a one-step fine change from 7 to 8 and back inside its jitter window (row period_jitter): 168 ps at tt on the decoder alone (commit 183facd), since the decoded thermometer passed through a third code while the fine bits settled. With a second rank on the 20 selects, opened when the write ends, it gives 20.46, 26.95 and 12.65 ps at tt, ss and ff (CI run of commit f418bf2, schematic). The code_reg bench counts select crossings over fine carries (project row fine_select_glitch): 24, 22 and 26 without the rank, 0 at every corner and crossing with it (commit c6e9a7d, schematic).
   * - 9
     - The drawn fine line's step depends on wire balance: 0.3 fF more on the heavy branch than on the light one moves the step from 10.11 to 12.71 ps at tt, about 18.5 ps at ss.
     - major
     - Draw the light and heavy branches as mirror images, the load inverter being the only difference, and extract the first drawn cell before the benches switch to it.
     - Pending: the drawn fine line's own bench and the fine bench on the extracted line.
   * - 10
     - The loop bench's transistor deck has no operating point at 350 MHz at tt (gmin and source stepping fail, singular-matrix warnings at device body nodes of the replica fine line and the reset mux).
     - major
     - Find the cause, or start the deck without an operating point.
     - The loop bench's transistor run now starts from a supply ramp with no operating point. ``make loop-sweep`` ran whole on the 20-cell line with the fine select rank and met every loop row at 200, 250, 300, 350 and 400 MHz at tt (commit 8dc5efe, schematic; table in the loop notes).
   * - 11
     - The output buffer's balance moves with the corner: fall less rise is -19.4 ps at ss with 1.71 V and -40 C and +3.5 ps at ff, which alone takes 0.8 points of duty.
     - minor
     - Size the final stage for the middle of the corners and crossings.
     - The output buffer bench (project row out_buffer_rise_fall, at most 10 ps): -2.82, +7.51 and -7.69 ps at tt, ss and ff, +7.85 ps at ss and -40 C and -5.11 ps at ff and 125 C (commit 2e59531, schematic).
   * - 12
     - The added random jitter is about 1.25 ps rms on the worst path at ss (0.82 ps at tt), the fine line 69% of its variance, against a plan of 3.0 ps. A single bias point at mid-supply reads up to twice high and depends on the bandwidth chosen.
     - minor
     - Restate the budget from measured stages, and weight bias-point noise by the kick sensitivity of the dominant stage types.
     - Pending: the noise bench (row random_jitter).
   * - 13
     - After reset both channel paths sit at tap 0 and fine 0, so the combiner's pull-up and pull-down fight (0.18 mW) and ck_out makes runt pulses while the first mapping moves the reset edge.
     - minor
     - The combiner holds ck_out low, with no fight, until the logic's ck_en rises with the channel's first load of mapped codes.
     - The output buffer bench with ck_en low and set and reset coinciding (ck_out at most 0.21 mV, the combiner's 187 uW with ck_en high down to 47 uW of delay chains at tt, commit 2e59531, schematic), and the logic bench's case clock_enable.
   * - 14
     - locked lags a large period change: a 20% shorter period leaves it high for 28 to 35 logic cycles with set and reset 0.37 T apart, a halved period for 132 to 194 cycles, and a restart or band handover maps the channel from band-search codes.
     - minor
     - Clear locked when the decisions leave the lock window, and freeze P outside tracking after the first lock.
     - Logic bench cases locked_step_20, locked_restart and locked_handover, which pass (locked falls 9 logic cycles after a 20% step). locked_halved is a listed miss: a loop at 2T dithers as one at T does, so locked stays high with the channel wrong until the periodic harmonic check, 200 logic cycles.
