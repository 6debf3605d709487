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
