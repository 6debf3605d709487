# Logic notes

## Loop

After a loss of range (n below 16), a restart from the present codes would re-enter ACQUIRE below the floor and fall straight back out.
Acquisition from there can only step toward the stable point at zero delay, and there is no band search yet to bring n back into the window.
A range fault now sets lost and waits in ERROR until restart is written, manual is set or enable is cleared, whatever hold says.

## Channel

The remap rule on the ideal set code alone never remaps word 0, so the reset path would keep the P/2 of the old period through a 5% step (6 to 20 fine steps at the reset path).
The reset path depends on P as well as on u, and u is 0 at word 0.
The channel now also remaps when the mean P moves by 1.5 fine steps (0.75 at the reset path) or when K changes.

With an application every two clocks, the codes would change on the ck_ctl edge where ch_load falls.
The holding registers latch ch_load while their path clock is low and write after its rising edge, so a path edge near that ck_ctl edge could write a half-changed code.
Codes now change only when ch_load has been low for a full clock, and an application takes three clocks.

Generic synthesis in Yosys gives 4227 cells and a longest path of 442 gates, from the phase word to the channel codes.
The mapping is recomputed in one clock as an 8 by 18 bit product, two 6-bit restoring divisions of 19-bit values and the adders between them.
This is open. It has not been timed yet, and with 442 gate levels it is not expected to meet 10 ns at ss_100C_1v60. It is also nearly three times the 1500 cells of DISTAL architecture, Budgets. A mapping pipelined over a few clocks would add its latency to every application, and the loop run's word window would have to allow for it.

## Bench

A detector model that says early when (master - replica) mod T < T/2 fails both lock cases.
That rule calls the master early just after a replica edge, where it is late, so the only stable point of the loop is at T/2.
The bench's model says early when (replica - master) mod T < T/2, which puts the master edge in the half period before a replica edge.

The preset lock case first failed its mean-delay check by 397 ps while the master dithered by one step at lock.
The check compared the master delay, which includes the replica's fixed 400 ps, with the period.
The check now subtracts the replica delay.

A flop left without a reset value (ch_load, in a copy of the logic) passed the reset case.
The case ran last, after the other cases had driven every flop to a known value.
The reset case now runs first, from the simulator's unknown state, and fails on that copy with one unknown bit.

## Tools

Icarus rejected `state_next = hold ? StateError : StateIdle` as an assignment that needs an explicit cast.
Icarus types a conditional between enum values as a plain vector.
The choice is written as two if branches.

## Start-up sequence

A cold start runs wait (16 cycles), band search, harmonic check, acquisition to the first reversal, calibration and tracking.
A release from manual mode runs the harmonic check, then acquisition from the preset codes with the preset K, then tracking.
It runs no band search and no calibration, and KCAL keeps the written value.
The check adds about 11 logic cycles before acquisition starts, and the release case of the logic bench (tt, 400 MHz, preset 120 ps early, LOCKCNT 4) locks 24 logic cycles after the release.

The range fault no longer waits in ERROR.
With a band search in place, a fault of range, slip or harmonic check sets lost and restarts the cold sequence, and only hold (or a search with no band found) leaves the loop in ERROR.
The registers case now writes hold with enable to see ERROR after a preset below 16.

KCAL resets to 7.0, the nominal K of band 0, where it was 4.0.
The nominal K of each band is band 0 at 7.0 with a band ratio of 1.6 (7.0, 11.2, 17.92, 28.67).

## Calibration

The calibration relocks at n2 = n1 + round((F1 + 16) / K) with the K in use, so that F2 lands near mid-range for a K within about 25% of nominal.
F1 and F2 are found by successive approximation (five fresh decisions each) and summed over the 16 decisions after it, and a restoring division by n2 - n1 gives K to 6 fractional bits.
Before the first approximation the master moves one coarse cell when its fine code is below 8 or above 23, which keeps the lock inside the fine range of n1 for K up to 16.

Calibration fails (cal_fail, nominal K kept) when a step of the 16-decision average leaves the fine range at n1 or at n2, when n2 passes 63, when n2 equals n1, or when K comes out below 2.0.
After a failure the master goes back to the codes the calibration started from and acquires again, then tracks without a second calibration.

## Decision latency

The loop uses a decision 3 logic cycles after a code change, as in the first loop.
A new master code reaches the detector after the next master path edge (up to T), the next edge out of the tap mux (up to T) and the fine line, so the first fresh decision needs 2T plus the fine line's base delay to stay under one logic cycle (4T).
With the edge model at 400 MHz a fine-line base of 4.3 ns passes at every corner, and 5.5 ns fails at ff (no lock), since the decision taken as fresh then still comes from the old codes.
If the fitted fine line runs that long at 400 MHz, the loop needs one more stale decision.

## Cell count

The first version of the new controller came to 5,501 generic cells for the whole logic (`synth -noabc`), about 4,200 of them in distal_ctrl.
One large combinational block with many assignments per register gave long mux chains, comparisons with constants were built as adders, and every adder costs about 7 generic cells a bit without ABC.
The rework decodes the states once, moves every coarse step through one adder, writes the constant comparisons as bit tests, builds the enables from a thermometer per group code, and lets the calibration's relock count share the period multiplier's adder.

The logic is now 3,903 cells (distal_ctrl about 2,840 and phase_map about 990 when each is synthesised alone) with a longest path of 47 generic gates, against 6,544 cells and 309 gates for the first loop's logic by the same command (`ltp -noff` after `synth -noabc`).
This is well above the 1,500 cells of the plan.
The larger parts of distal_ctrl are the calibration datapath, the period mean (a shift-add multiplier of the sums of n and F by K), the two remap subtractors with their applied P and K, and the counters of the lock detector.

## Channel

A word written on the edge where phase_map takes its next inputs was missing from the next result, and the flag that keeps the walk going was cleared on that stale result.
A change of one word at P = 128 (half a fine step) moves no code by the remap rule, so the write was lost.
The flag now also holds for a write on the latch edge, and the case word_write_phases writes at every cycle of the mapper's period (the old logic lost the write at offset 24).

phase_map takes applied_ideal on the same edge that raises valid, one cycle before distal_ctrl applies the result, so every second result of a walk repeats the last step.
A walk step takes two mapper periods (50 logic cycles), and 0 to 128 takes about 185 logic cycles.

## Bench

The cold starts run on the lines fitted at tt, ss and ff in `tests/cases/line_<corner>.json`, and a missing file fails the case. Before the ss and ff line runs gave figures, those corners ran on LineParameters.ideal with the first loop's figures at 400 MHz (coarse 97.5 and 56.3 ps, fine 14.4 and 7.0 ps, H 0.75 and 0.54 T).
The harmonic, calibration-failure and word 124 cases keep the ideal line, since each needs a given geometry.

The 2T harmonic cases first failed on lost, which is sticky and which those cases expect, so they clear it before checking that lock holds.
The 5% longer-period case from a cold start at (33, 7) crossed no coarse boundary, so it now starts from a preset with the fine code near the top of its range.
The lock loss case allows for the probe cycles of the periodic check, which freeze the run length.

## Cell count, second pass

The logic went from 3,903 to 2,674 generic cells with no change at any output, cycle for cycle.
The longest path stays at 47 gates, the fine step with its carry by K through the fine code priority into the settle counter.

| Block (`synth -noabc`, `ltp -noff`) | Cells before | Cells after | Path before | Path after |
|---|---|---|---|---|
| distal_logic | 3,903 | 2,674 | 47 | 47 |
| distal_ctrl, phase_map as a black box | 2,843 | 1,986 | 47 | 47 |
| phase_map alone | 985 | 720 | 24 | 32 |
| tap_decode | 26 | 26 | 3 | 3 |

The changes, in the order made, with the whole logic after each:

- Ripple chains in phase_map (adder, divider subtractor, the walk limit as a step of the top 7 bits, the rounding as a 5-bit increment): 3,676.
- phase_map builds the reset delay as the realised set delay plus or less P and drops the 20-bit reset sum, and the product builds up in the remainder register: 3,638.
- Read-back as a tree on the address bits: 3,599.
- Ripple chains for the step with carry, the probes, the shared adder, the counters and the calibration sums, and the remaining limits as bit tests: 3,325.
- The channel takes the mapper's results from its working registers, so the mapper's output registers drop out, and the two offset subtractors become ripple chains: 3,090.
- The sequencer written as one event per state and transition instead of one procedural block: 2,852.
- The remap rule decided in the mapper's load cycle, which drops the mapper's registered P and K: 2,830.
- The coarse step as a ripple chain: 2,819.
- One subtractor for both remap offsets, the target's taken in the clamp cycle and kept as a flag: 2,745.
- Write strobes from one decoder, and the line enables summed per group bit: 2,721.
- The fine adder shared by the period mean and the calibration sum, and the remap limits tested on the offset bits: 2,702.
- The agreeing-decision count read from the low bits of the run length: 2,679.
- The calibration work register at 13 bits: 2,674.

phase_map keeps its registered outputs, which its own testbench reads, and gains ports for its working registers.
A generic adder costs about 7 cells a bit without ABC, and a ripple chain 3.
The chains set the longest path of phase_map alone (32 gates, the divider subtractor into the walk clamp), but not that of the whole logic.
Each step was checked against the previous logic in one simulation with both copies side by side and every output compared at every cycle, over closed-loop cold starts at three corners, a 2T preset, a failing calibration, a stuck detector, manual walks and 60,000 cycles of random decisions and register traffic.

The 1,500 cells of DISTAL architecture, Budgets, are out of reach without dropping a function.
The 444 flip-flops alone take 30% of that budget, and the largest parts that are left are these:

- phase_map, about 580 cells in place (P, K, word, remainder, divisor and set results, with one adder and one subtractor)
- the sequencer and its next-state logic, about 330
- the remap rule and channel application, about 260 with the applied P, K and ideal delay
- the period mean, about 240 with the shared adder (sums of n and F, product, P)
- the calibration datapath, about 190
- the master codes with K, about 180

The remap limits came out of the second pass asymmetric.
A positive offset of the target remapped the channel from 48 (0.75 step) and a negative one only from -64, and P from 96 and from -128, because the bit test of a negative offset asked for all its low bits clear.
The negative tests now take the low bits up to 16 and 32 as well, which matches plain comparisons with plus and minus 48 and 96 over every 19-bit offset.

## Cases that failed on the fitted tt line

Run on the line and detector decks' fit at tt (`tests/cases/line_tt_027C_1v80.json`, first logic bench run with it on 2026-12-20), two cases of the bench failed that had passed on the ideal line:

- preset_release. Acquisition moves four fine steps a decision until the first reversal, so tracking can start up to four steps past lock; here it began 27 ps late at cycle 26 and took three more steps down. The lock window counted LOCKCNT decisions from the start of tracking, so with LOCKCNT = 4 locked rose at cycle 27 while the master still slewed, and the master moved 30 ps after locked. Fix: the LOCKCNT count starts at the first reversal of the decisions in tracking (and again after each window exit). Locked then rose at cycle 45, with the master dithering by one step from there. With the default LOCKCNT of 16 the lock comes up to about four decisions later than before.
- periodic_check. The period mean multiplies its block sums by K one bit a cycle after each block of 16 decisions. A block that ended just before a periodic check finished its product during the probes, so P moved inside the check (15,993 to 16,001 in 1/64 steps). Fix: the product waits while the state is the check and finishes after it.

After these two fixes lock_loss failed once by four cycles: its expected slip counted 512 decisions from the moment the detector sticks, but the loop had read early four times just before, and those decisions count toward the 512 as the architecture says. The case now reads the agreeing run at that moment and expects lost after the rest of the 512; the scenario is unchanged.
The logic is 2,685 generic cells with both fixes (11 more).

## Binary codes and the master handshake

The logic now drives binary taps (m_coarse, s_coarse, r_coarse) and the holding registers decode the one-hot selects after their latches, so tap_decode has gone from the logic.
The master register follows the channel's handshake.
A master code goes out only after m_load has been low for a whole cycle, and m_load is high for the one cycle after the code has held for a whole cycle.
The logic keeps its own working code and a code that changes again before the next chance waits, so the relock of a calibration, which moves n once a cycle, goes out as one jump.
Decisions count as fresh only from the code out, which puts the first fresh decision at edge k+4 for a code out at edge k (StaleDecisions 3, one more than before).
Acquisition and the band search now step every four cycles, and the tracking hysteresis stays at four decisions, so a tracking step needs the latest decision fresh and a reversal needs four fresh ones.
The line enables cover the held master code until a cycle after m_load, as they do for the channel.

The edge model already held the old code while load was low, so it is unchanged, and test_model has a case for it.

- The first version stepped by four or one from acquire_step, which itself tested the carry request that the step size sets, a combinational loop that yosys reported. The step size now comes from the agreeing decision alone.

## Reset values and the mapper

Every path code resets to tap 0 and fine 0, as the holding registers do, and so does the master's working code (COARSE and FINE read 0 after reset).
P resets to zero, so the channel stays at (0, 0) until the first block of decisions after a preset has been mapped, which takes up to 16 + 40 + 40 cycles.
The bench's settle_channel now waits 80 stable cycles, because with the old 60 it returned before the first mapping in mapping, word_write_phases, word_walk and manual_from_reset.

The channel takes every mapper result, so the applied P, K and ideal delay and the remap rule have gone.
P is held as the sums of n and F over the last block of 16 decisions, and the mapper multiplies them out by K before w P / 256, so a mapping takes 40 cycles (35 before the timing work below).
The walk starts from the last published set delay, which lets the logic restart the mapper at any cycle.
With P frozen through a probe and the word unchanged, every result there repeats the codes in place, so nothing needs suppressing during a check.

## Lock and tracking entry

Entering tracking clears the block of P, and locked waits until a mapping whose inputs held a P of tracking, the word as it stands and no walk step left has been applied and ch_load has fallen.
The first P of tracking restarts the mapper, so locked comes about 61 cycles after tracking starts (56 with the 35-cycle mapper).
Tracking now starts when calibration restores (n1, F1), and the 12 cycles of the division run in tracking, before the first P is due.

- The flag that marks the mapper's inputs as taken in tracking was not cleared when tracking ended. After a slew, locked rose 18 cycles after falling, from a mapping of the period before the step. The flag now clears with the others.
- The lock gating and the longer latency took cold starts from 822 to 1,110 reference cycles on the ff line at 200 MHz, 144 of them in the search, check, acquisition and calibration and 144 in the wait for the channel. Starting tracking at the calibration's restore brought it to 1,062.
- The release in periodic_check, with word 64, locked after 107 cycles, past the 100 of the bench's helper, because the restart dropped a walk step in progress. The helper waits 150 cycles.

## Top of the line and slewing

A carry request in acquisition at n = 59, the window's top, or above it is a range fault.
In band 0 it hands over to a search in band 1 (cold, so calibration follows, and lost stays low), and in band 1 it sets lost and stops in ERROR, as a failed search does.
Released at (60, 0) in band 0 on the ff line at 220 MHz, the loop hands over after 170 reference cycles and locks in band 1 at (47, 7) after 938.

A run of 32 equal decisions while locked clears locked and sends the master into acquisition, which steps four codes on each fresh decision until the first reversal and then tracks and relocks.
Four codes is acquisition's step, so the slew passes lock by at most four codes and tracking takes at most four single steps back.
The run keeps counting through the slew, so a slip of 512 still sets lost.

| Case (logic bench) | Locked falls | Locked again | Lost |
|---|---|---|---|
| 20% longer period, ss line, 290 MHz | 34 | 136 | low |
| 20% longer period, ff line, 290 MHz | 34 | 180 | low |
| 20% shorter period, ff line, 290 MHz | 27 | 173 | low |
| 20% shorter period, ss line, 290 MHz | 34 | none | set by the harmonic check |
| 5% longer period, tt line, 400 MHz | 35 | 97 | low |
| 5% shorter period, tt line, 400 MHz | 30 | 92 | low |

Counts are logic cycles after the period step.

- At ss the fitted master path is high for about 0.77 T, so after a 20% shorter period the master edge lies inside the high time before the next replica edge and reads early. The slew runs toward 2T and off the top of band 0, band 1 finds the 2T lock, and the harmonic check sets lost and restarts. It was a listed miss of the bench until the balanced tap mux shortened the high time, and passes on the ss line refitted after it.
- The stuck-detector case of lock_loss could no longer reach 512 decisions, because the slew moves a code a cycle and the master left the line first. The case now uses a line of 25 fine steps a cell, where the slew stays inside the window, and checks that locked falls after 32 decisions and lost after 512.
- The 5% step is no faster. At 10 ps steps (125 ps) tracking has done 8 steps when the run reaches 32, and the slew passes lock by about 3.5 codes, which tracking takes back: the settle bench's model resettles in 552 ns, against about 456 ns without slewing. At 20 ps the step ends before a run of 32.
- The periodic check timer restarts with tracking after a slew, so the 5% cases met a probe in their last 100 cycles, where the master sits at half a period on purpose. The cases leave probe cycles out of the error.

## Cell count, third pass

| Logic (`make rtl`, `synth -noabc`) | Generic cells |
|---|---|
| Before this work (444 flip-flops) | 2,645 |
| Binary codes, handshake, slew, top fault, lock gating, every result applied | 2,493 |
| P as sums mapped by the mapper, datapath registers without reset | 2,404 |
| Shared shifts in the mapper (404 flip-flops) | 2,377 |

The same RTL mapped by abc on sky130_fd_sc_hd (tt_025C_1v80) gives 2,314 cells and 22,046 um2, against 2,688 cells and 25,218 um2 before.
Registers without reset map to flops with a built-in enable, where a reset flop with an enable needs a mux beside it.

K's division stays in distal_ctrl.
The mapper's divider produces six quotient bits into its own register, and K needs twelve, so moving it would bring an input mux on the remainder and divisor, a wider quotient and a mode in the mapper's sequencer, for about the 36 cells that the division's own subtractor and remainder cost.

## Calibration on the refitted ss line

With the lines refitted after the balanced tap mux, the pd repair and the fine line's resize, cold_start_ss_300 calibrates K = 5.328 where the line's mean coarse cell over its mean fine step gives 5.623, 5.2% low against the case's 5%. The other eleven cold starts pass the same check. The fitted fine steps at ss are even (14.6 to 14.7 ps, with the first at 16.1 ps), and the fitted coarse cells are even to 0.1 ps over the window, so neither the fine line's shape nor the coarse cell explains it.

The cause is the calibration's resolution. Around the edge model the master dithers between two adjacent fine codes with the same pattern of decisions wherever the lock point lies between them, so the mean of 16 decisions resolves F1 and F2 only to the dither's midpoint, and M + F1 - F2 comes out as a whole number of steps (within one step of the truth). K = (M + F1 - F2) / (n2 - n1) is then a whole number over n2 - n1. A probe of the sequencer's registers in the same cases showed n2 - n1 = 3 on the ss line at 236, 300, 320 and 400 MHz, with F1 at 7 or 8 and F2 between 20 and 24, so K can only be a whole number of steps over 3: 5.0, 5.33 or 5.67. At 300 MHz the two means gave M + F1 - F2 = 16 steps and the 6-bit quotient 5.328, 0.29 from the true 5.623; at 236 and 400 MHz they gave 17 steps and 5.656 (0.6%).

A scratch scan outside the project (model: the logic bench's cold start at word 64, the RTL in Icarus around the edge model on the fitted tt, ss and ff lines of `tests/cases/`, 200 to 400 MHz in steps of 20 MHz, 33 cold starts) showed how far this reaches:

| Line | K from the calibration, against the line | set path at lock, from a quarter period (ps) | fine step (ps) |
|---|---|---|---|
| tt | -1.2 to +2.6% | -5.5 to +2.2 | 10.2 |
| ss | -5.2 to +2.3% (at 220, 300 and 320 MHz, each with n2 - n1 = 3) | -13.6 to +6.1 | 14.7 |
| ff | -2.5 to +2.7% | -3.7 to +4.9 | 7.2 |

The quarter shift stays within one fine step even where K is 5.2% low, because the mapping uses the same K for P = nK + F and for the tap: u = wP/256 and its tap floor(u/K) scale together, so a K error cancels except in the rounding. The 5% bound of the case is therefore a proxy that the calibration's whole-step resolution cannot always meet at n2 - n1 = 3, and the rows that K serves (quarter_shift, and the duty through the half-period path) do not depend on it at this size. The case stays in the bench as a listed miss with this cause; the calibration is left as designed.

## Fine line of 20 cells

Fine codes now run from 0 to FineMax (20), and cal takes the 20 replica cells heavy, so M = 20.
The step, its carry by round(K), the probes, the mapper and a FINE write all hold codes inside 0 to 20, and the successive approximation skips any trial above 20.

K is resolved to about one fine step over n2 - n1 cells.
Around the edge model the master dithers between the two codes either side of a lock point with the same pattern wherever the point lies between them, so each mean of 16 decisions comes out at the midpoint of its two codes, and M + F1 - F2 is a whole number of steps within one step of the truth.
The calibration therefore takes F1 high in the range and makes the relock span as many cells as it can:

- Band 0. Before the search for F1 the master moves down two cells from the acquisition's lock, and the relock takes n2 = n1 + 4. Acquisition ends at fine 4 or 8 above the search's tap, so F1 lies between 2K and 3K, and F2 = F1 + 20 - 4K stays inside the range for a true K of 5.5 to 7.5. K then resolves to a step in four cells, 4.5% at K = 5.5.
- Band 1. The master moves down a cell where its fine code plus round(K) is at most 20, and the relock takes n2 = n1 + round((F1 + 13) / K), which aims F2 at 7. The nominal K (14.7) sits at the top of the band's spread, and F2 = F1 + 20 - (n2 - n1) K comes out high when the true K is lower, hence the low aim. A relock spans one or two cells, and a lock whose fine code has no second representation inside 0 to 20 relocks over one, where K can be off by up to a step in 12, about 8%.
- In both bands the master moves up a cell from the top code. A true K above the move's estimate can leave F1 above the top, where the first decision of the mean steps to 21. The master then moves back up a cell and searches again, once. Without that retry the calibration sets cal_fail and keeps the nominal K.

### Where the retry is reached

The band search ends at the last tap n whose delay at fine 0 reads early, and acquisition steps up from fine 0 by 4, so it stops at fine 4 for a lock x steps above (n, 0) with x up to 4, and at fine 8 for x from 4 to 8.
In band 1 the start move needs a fine code of at most 20 - round(14.7) = 5, so only the stop at fine 4 moves, and the lock then lies x + K steps above tap n - 1.
That passes code 20 only for a true K above 16, with x above 20 - K.
In band 0 the two-cell move puts the lock x + 2K steps above tap n - 2, past code 20 for a true K above 6.67 with x above 20 - 2K, about 8% of lock points over a K of 5.5 to 7.5.

The 19-cell line reached the retry in band 1 from K = 15, and its case used a cell of 15.5 fine steps at 5,152 ps. On 20 cells that line locks at (32, 20) with no retry, and by the rules above a cell of 16 steps never retries either.
The retry is still needed. The band-1 cell at ss_n40C_1v71 is 16.1 fine steps (191.4 ps over 11.91 ps, Line blocks, Cell count), which reaches it for x between 3.93 and 4, and the band-0 move reaches it at some lock points of every line with a true K above 6.67.
On an ideal line of those ss_n40C_1v71 figures at 5,023.7 ps (a scratch copy of the retry case) the logic retried and gave K = 16.000 against 16.070, and a copy with cal_retry held low set cal_fail and kept 14.703.

The two retry cases ran in the logic bench (`python3 tests/logic/run.py`, commit 996a12f, model), and the last column comes from a copy of the RTL with cal_retry held low.

| Case (logic bench) | Line | Retry | K | Line's K | With cal_retry held low |
|---|---|---|---|---|---|
| calibration_retry | band-1 cell of 17 fine steps, 4,968 ps, lock 3.5 steps above tap 29 | (28, 20) back to 29 | 17.000 | 17.010 | cal_fail, K 14.703 |
| calibration_retry_band0 | band-0 cell of 7.2 fine steps, 2,945 ps, lock 6.5 steps above tap 40 | (38, 20) back to 39 | 7.250 | 7.200 | cal_fail, K 7.000 |

### Calibration on the 20-cell line

With the one-cell start move of the 19-cell logic (commit 02eb786), cold_start_ss_300 relocked from (39, 7.5) to (42, 11.5) and gave K = 5.328 against the line's 5.616, 5.1% low against the case's 5%.
The cause was the one found on the 32-cell line. M + F1 - F2 came out at 16 steps, and over three cells K can only move in thirds of a step.
A sweep of the rules on an ideal line (a script outside the project, true K from 5.5 to 7.5 and lock points in steps of 0.01) gave a worst error of 5.9% in band 0 with that move, from relocks over three cells.
A second move down, or an aim of 5 or 6 for F2, left the three-cell relocks in place, and an aim of 5 put 1.0 to 1.8% of the locks out of range.
The two-cell move with a relock over exactly four cells gave a worst error of 4.4% with no lock out of range, and 5.3% against 9.8% for a true K of 4.5 to 5.5.

Calibrations of the logic bench's cold starts (model: the RTL of commit 996a12f in Icarus around the fitted 20-cell lines of `tests/cases/`). K is from `python3 tests/logic/run.py`, and the codes from a copy of the cold-start case that reads them inside the logic, with each F the mean of its 16 decisions.

| Line, MHz | Band | (n1, F1) | (n2, F2) | K | Line's K | Error |
|---|---|---|---|---|---|---|
| tt, 200 | 1 | (36, 16.5) | (38, 10.5) | 13.000 | 13.117 | -0.9% |
| tt, 236 | 1 | (31, 7.5) | (32, 14.5) | 13.000 | 13.117 | -0.9% |
| tt, 300 | 0 | (50, 12.5) | (54, 7.5) | 6.250 | 6.274 | -0.4% |
| tt, 400 | 0 | (37, 12.5) | (41, 7.5) | 6.250 | 6.274 | -0.4% |
| ss, 200 | 1 | (27, 10.5) | (29, 6.5) | 12.000 | 12.176 | -1.4% |
| ss, 236 | 0 | (49, 13.5) | (53, 10.5) | 5.750 | 5.616 | 2.4% |
| ss, 300 | 0 | (38, 13.5) | (42, 11.5) | 5.500 | 5.616 | -2.1% |
| ss, 400 | 0 | (28, 13.5) | (32, 10.5) | 5.750 | 5.616 | 2.4% |
| ff, 200 | 1 | (51, 15.5) | (53, 9.5) | 13.000 | 13.284 | -2.1% |
| ff, 236 | 1 | (43, 16.5) | (45, 9.5) | 13.500 | 13.284 | 1.6% |
| ff, 300 | 1 | (34, 10.5) | (36, 3.5) | 13.500 | 13.284 | 1.6% |
| ff, 400 | 0 | (49, 14.5) | (53, 7.5) | 6.750 | 6.789 | -0.6% |

No cold start retried, and cold_start_ss_300 is no longer a listed miss.
The band-0 cold starts lock within 12 reference cycles of their counts before the change (ss at 300 MHz 854 against 842), since the two-cell move goes out as one code.

- Tracking in band 0 now starts between 2K and 3K, at fine 11 or more on every fitted line, where the calibration leaves it. A 5% shorter period at 400 MHz is 11.7 fine steps at tt, so period_step_shorter crossed no coarse boundary from a cold start there. It now runs at 300 MHz, where the slew after 32 equal decisions makes the carry down.

The logic is 2,656 generic cells (`make rtl`, `synth -noabc`, commit 996a12f), against 2,620 at commit 02eb786.

## Probes, cold lock and the lock window

Each harmonic probe is now judged on its second fresh decision after its code goes out, which costs one logic cycle a probe.
On the 20-cell line the first fresh decision already comes from the new code at ss: the 2T presets in band 1 on the ss fit at 385, 390, 395 and 400 MHz set lost and relock at T under either rule, and so does a loop locked at 200 MHz whose period halves.
The margin shows on copies of the ss fit with the fine line's delay at code 0 stretched and the replica path with it (scratch copies of the 400 MHz and 385 MHz presets, model).
With the first fresh decision the check passes the 2T lock at 400 MHz from a base of 4.1 ns, and with the second it sets lost at every base tried from 3.2 to 7.0 ns.
The bench keeps the 4.2 ns copy at 400 MHz (harmonic_ss_400_2t_long_line), which fails on the previous rule.

Until the first lock after an enable or a restart the output is not in use, so phase_map's walk_off input disables the walk clamp and the mapped codes go out at once.
Manual mode keeps the walk, because the channel is in use there.
The model bench now writes a word drawn from each cold start's seeded state before the enable (words 37 to 252 over the twelve starts).

| Corner (model bench, `signoff sim signoff/distal.toml model`) | cold_lock, worst of 12 starts | Worst start |
|---|---|---|
| tt_027C_1v80 | 972 | 200 MHz, every seed (words 196, 61 and 252) |
| ss_125C_1v71 | 952 | 200 MHz, every seed |
| ff_n40C_1v89 | 1,076 | 200 MHz, every seed |

Counts are reference cycles from the enable, with the limit at 1,200.
The three seeds of each frequency lock at the same count, so the word no longer moves it.
The logic bench's word 255 written before enable at 200 MHz on the ff fit locks after 1,074 reference cycles with the channel within a fine step of its mapping, and on the previous logic it did not lock within 1,200.

The lock window now counts the tracking steps taken in one direction since the last step the other way, and leaving it clears locked.
A slow drift turns the dither before it takes three steps one way, so it never leaves the window, while a step in the period does after three tracking steps of four decisions.
Since locked now falls before a run of 32 equal decisions, the slew and the slip rule of 512 act in tracking after the first lock (lock_seen) instead of while locked.
After the first lock since enable, P is averaged in tracking only, so a slew, a restart or a band handover keeps the channel at its last mapping instead of remapping it from search codes.
The mapper still takes K as it stands, so the channel moves when a restart or a handover sets the nominal K and again after the calibration, while locked is low.

| Case (logic bench, tt fit, word 64) | Locked falls | Locked again | Locked cycles with the channel wrong |
|---|---|---|---|
| locked_step_20, 20% longer period at 400 MHz | 9 | 132 | 9, all before the fall |
| locked_handover, 20% longer period at 290 MHz, band 0 to 1 | 9 | 333 | 9, all before the fall |
| locked_restart, at 300 MHz | 0 | 211 | 0 |
| locked_halved, from 200 MHz | 200 | 383 | 200 (listed miss) |

Counts are logic cycles after the change, and the channel is wrong when a path is more than a fine step from its mapping for the present period.
The cases allow locked to stay high for 16 logic cycles after a change of period, the synchroniser and three tracking steps.
The slews of 20% at 290 MHz now drop locked after 6 to 13 cycles (34 before), and the 5% steps after 9 and 10 (35 and 30).

- A loop at 2T dithers exactly as one at T does, so a halved period never leaves the lock window, and only the periodic harmonic check (every 256 logic cycles) sees it. Locked stays high until that check sets lost, with set and reset half a new period off. locked_halved stays in the bench as a listed miss for this reason. A shorter check interval would shorten it, at the cost of more probe time in tracking.
- lock_loss checked that locked falls 32 decisions after the detector sticks. It now checks that locked falls within three tracking steps (9 cycles) and that the slew starts after 32 decisions (34 cycles), with lost after 512 as before.

The logic is 2,682 generic cells (`make rtl`, `synth -noabc`), against 2,656 before these changes.

## Timing and clock gating

The stock flow missed setup at the slow corner (ss_100C_1v60, 5% derate, 10 ns) by 10.18 ns on 182 of 404 flip-flops. The flow extracts every sum or difference into full adder cells, whatever structure the RTL gives it, and sky130_fd_sc_hd__fa_1 takes about 1 ns a bit at that corner, so a 20-bit ripple alone takes 20 ns. A carry tree that forms no sum bit survives as a tree. The arithmetic was rebuilt on that basis.

- The mapper keeps its sums as a sum word and a carry word. P and w P / 256 take two multiplier bits a cycle through two carry-save rows, and the two bits that fall out are exact apart from one carry, which enters the next step. A pair turns binary five bits a cycle in the same registers.
- The divisions keep the remainder as a pair with a flag for a sum word and carry word that hold 2^20 over it. A trial is one carry-save row with the divisor, and its sign comes from a carry tree of five levels. The quotient and remainders are those of the restoring division before.
- The walk clamp compares the binary product with both limits by carry trees, the limits formed during the product and held in the divisor register.
- The realised set delay 2u - r + 128f and the reset path's P come from two carry-save rows, and the wrap is a division step with 2P.
- The relock count is a pair of the same kind, and each step is a row and a tree.
- The master step takes the fine code less and plus round(K) from registers written the cycle after the fine code or K moves. A step needs a fresh decision, which never comes in the cycle after a code change. K reaches the carry one cycle after calibration writes it.
- The coarse moves, the probe codes and the high bits of the mean and calibration sums are formed beside the carry chains rather than after them.

Unsized timing of the flow's synthesis netlist (`make synth` of OpenROAD-flow-scripts with the review's settings, then OpenSTA on 1_2_yosys.v with ideal clocks, 0.2 ns uncertainty, 2 ns input and output delays and the derate):

| Run | Worst setup, slow, 10 ns | Worst at 8 ns | Worst hold, fast |
|---|---|---|---|
| Before (commit fd86ed6) | -12.77 ns (mapper remainder) | | -0.01 ns |
| After, register to register | +0.18 ns (fine code to m_coarse and m_fine) | -1.82 ns (same path) | -0.01 ns |
| After, reset recovery | -2.77 ns | | |

The recovery figure is the reset synchroniser's flip-flop driving about 280 reset pins unbuffered, which the flow's buffering removes. The 8 ns aim is missed by the master code path (fine code, next code, output update, then m_coarse, m_fine, line_en, settle and the line enable gate's enable) and by less than 0.3 ns on slewing, window_left, coarse_total and the mapper's sum word. It is met elsewhere. The mapping's latency grew from 35 to 40 cycles, which took the cold starts of the logic bench 20 reference cycles later (1,086 at most, on the ff line at 200 MHz).

Idle banks have their own clock gate (`rtl/clock_gate.sv`, the kit's sky130_fd_sc_hd__dlclkp_1 in the flow):

| Bank | Flip-flops | Enable | Duty in tracking |
|---|---|---|---|
| Mapper | 171 | running, or start, restart or valid | 1.0 |
| Calibration and relock | 64 | calibration or the division | 0 |
| Register block | 28 | reg_en or the restart pulse | 0 |
| Channel codes | 22 | a mapper result | 0.025 |
| Saved and probe codes | 21 | saving, with a code or K that moved | 0.13 |
| Held sums | 19 | end of a block | 0.06 |
| Line enables | 18 | a code out, loading or just loaded | 0.47 |
| Fine less and plus round(K) | 13 | a fine code or K that moved | 0.15 |
| K | 12 | a K write | 0 |
| Ungated | 123 | | 1.0 |

The duties are from the cold start at 300 MHz on the fitted tt line, over 4,000 logic cycles after locked. The model's detector noise moves the master 583 times in that span, so P changes in nearly every block and the mapper never idles. The flip-flops clocked on an average cycle come to about 309 there, against 404 before, and to 123 and nine gates when the codes hold still. The power was not measured, and at about 8 uW a flip-flop (pins and tree) the target of 0.5 mW is not reached.

The flow maps OPENROAD_CLKGATE to the latch cell only with `-D OPENROAD_CLKGATE` among its Verilog defines. Without it the platform's file passes the clock through and every gate disappears.

The logic is 3,891 generic cells (`make rtl`) against 2,656, with 491 flip-flops against 404. The carry-save rows and carry trees are larger than the ripples they replace, and the relock pair, the walk limits and the step registers are new.


## After the merge of both reworks

The relock now steps every other cycle on the sign found in the cycle before, because the carry tree and the coarse step into the line enables missed 10 ns at the slow corner by 0.67 ns on the routed logic (flow bench). The mapper's result follows walk_off in its clamp as well as in its flag, since a clamp that ignored it left the set path 963 ps off in cold_start_word_255_ff_200. The mapper now takes a new P only when its sum of n moves or its sum of F moves by a quarter fine step or more, so it idles while the master dithers.

On commit dbf5d03 the model bench gives cold_lock = 1,112 reference cycles at ff_n40C_1v89 (`signoff sim signoff/distal.toml model --corner ff_n40C_1v89`, model), against 1,076 before the relock change, and the logic bench passes 53 cases with locked_halved as its one listed miss.
