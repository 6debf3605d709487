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

We relock at n2 = n1 + round((F1 + 16) / K) with the K in use, so that F2 lands near mid-range for a K within about 25% of nominal.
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
We decoded the states once, moved every coarse step through one adder, wrote the constant comparisons as bit tests, built the enables from a thermometer per group code, and let the calibration's relock count share the period multiplier's adder.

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

We brought the logic from 3,903 to 2,674 generic cells with no change at any output, cycle for cycle.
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
P resets to zero, so the channel stays at (0, 0) until the first block of decisions after a preset has been mapped, which takes up to 16 + 35 + 35 cycles.
The bench's settle_channel now waits 80 stable cycles, because with the old 60 it returned before the first mapping in mapping, word_write_phases, word_walk and manual_from_reset.

The channel takes every mapper result, so the applied P, K and ideal delay and the remap rule have gone.
P is held as the sums of n and F over the last block of 16 decisions, and the mapper multiplies them out by K in ten cycles of its own adder before w P / 256, so a mapping takes 35 cycles.
The walk starts from the last published set delay, which lets the logic restart the mapper at any cycle.
With P frozen through a probe and the word unchanged, every result there repeats the codes in place, so nothing needs suppressing during a check.

## Lock and tracking entry

Entering tracking clears the block of P, and locked waits until a mapping whose inputs held a P of tracking, the word as it stands and no walk step left has been applied and ch_load has fallen.
The first P of tracking restarts the mapper, so locked comes about 56 cycles after tracking starts.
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

We left K's division in distal_ctrl.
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

## Fine line of 19 cells

Fine codes now run from 0 to FineMax (19), and cal takes the 19 replica cells heavy, so M = 19.
The step, its carry by round(K), the probes, the mapper and a FINE write all hold codes inside 0 to 19, and the successive approximation skips any trial above 19.
The relock aims F2 at 7 rather than mid-range, because the nominal K (7.0 and 14.7) sits at the top of each band's spread and F2 = F1 + 19 - (n2 - n1) K comes out high when the true K is lower.
A sweep of lock positions through these rules (a script outside the project) keeps F1 and F2 inside the range for a true K of 5.5 to 7.5 in band 0 and 12 to 14.5 in band 1. At 15 in band 1 about one lock in ten relocks out of range and sets cal_fail, which keeps the nominal 14.7.

- The first version took the approximation's end from its own bit count, which then stood at 0, so each 16-decision mean lasted one cycle. K came out at 9.31 against 6.27 at tt in band 0. The end of the search now loads the count of the mean.
- K resolves to about one fine step over n2 - n1 cells, because F1 and F2 each lie somewhere inside a step. With M = 19 a relock in band 1 spans one or two cells, against two or three on the 32-cell line. On the ff line at 200 MHz the calibration started at fine 4 of n = 52 and relocked over one cell, and K came out at 14.000 against the line's 13.272 (5.5%, cold_start_ff_200 failed). Before the search the master now moves down a cell whenever its fine code plus round(K) is at most 19, so F1 is as high as the range allows and the relock spans as many cells as it can. The same case then relocked from (51, 15) over two cells and gave 13.500 (1.7%).
- That move trusts round(K), so a true K at or above it can leave F1 at the top code, where the mean of F1 steps out of the range and set cal_fail. On an ideal line with a band-1 cell of 15.5 fine steps at 5,152 ps the calibration failed that way and kept 14.7. A mean of F1 that steps above the range after the move now moves the master back up and searches again, once. The case calibration_retry runs that line and gets K = 15.000 against 15.498 without cal_fail.
- A band-1 lock whose fine code has no second representation inside 0 to 19 (about 19 - K to 2K - 19) still relocks over one cell, and its K can be off by up to a step in 13, about 8%. tt at 236 MHz is such a lock and came out 0.8% low.

Calibrations of the logic bench's cold starts (model: the RTL of commit 67a0223 in Icarus around copies of the fitted lines cut to 19 cells, with the replica's all-heavy delay taken as fine_ps[19] and the fine line's base delay scaled by 19/32, copies that are not committed). K is from `python3 tests/logic/run.py`, and the codes of the two relocks from a copy of the cold-start case that reads them inside the logic.

| Line, MHz | Band | (n1, F1) | (n2, F2) | K | Line's K | Error |
|---|---|---|---|---|---|---|
| tt, 200 | 1 | (36, 17) | (38, 9) | 13.000 | 13.105 | -0.8% |
| tt, 236 | 1 | (31, 7) | (32, 13) | 13.000 | 13.105 | -0.8% |
| tt, 300 | 0 | (50, 13) | (54, 7) | 6.250 | 6.269 | -0.3% |
| tt, 400 | 0 | (38, 7) | (41, 7) | 6.328 | 6.269 | 0.9% |
| ss, 200 | 1 | (27, 11) | (29, 5) | 12.000 | 12.165 | -1.4% |
| ss, 236, 300, 400 | 0 | (50, 7), (39, 7), (29, 7) | n1 + 3, F2 = 9 | 5.656 | 5.611 | 0.8% |
| ff, 200, 236 | 1 | (51, 15), (43, 17) | n1 + 2, F2 = 7 and 9 | 13.500 | 13.272 | 1.7% |
| ff, 300 | 1 | (34, 11) | (36, 3) | 13.500 | 13.272 | 1.7% |
| ff, 400 | 0 | (50, 7) | (53, 7) | 6.656 | 6.782 | -1.9% |

cold_start_ss_300 is no longer a listed miss. On the 32-cell line it gave K = 5.328 (5.2% low), and here 5.656 (0.8% high), with n2 - n1 = 3 in both. It passes because its two lock points now fall at nearly the same place inside their steps, not because the resolution improved: over three band-0 cells it is still up to a step in 17, about 6%.

The logic is 2,631 generic cells (`make rtl`, `synth -noabc`, commit 67a0223), against 2,376 before. The comparisons with FineMax, the skipping approximation and the calibration's start rule and retry take most of the difference, and ck_en two flip-flops and a few gates.
