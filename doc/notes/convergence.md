# Simulator options

The first loop ran its timing decks with trtol=15 and a 25 ps step limit. A whole-loop run that wrote its waveforms every 20 ns showed the master path about 50 ps longer than the two-run form had predicted, and the cause was the simulator, not the loop.

## Study

The master line ran at a fixed code (band 0, master at tap 28 and fine 27, the channel's two tap muxes on every tap, two fine lines at codes 0 and 16 into a detector) at tt_027C_1v80 and 400 MHz for 14 reference cycles, once for each setting below, all with `method=trap klu bypass=1`. The circuit is the first loop's line deck at that code, with the first loop's coarse cell. The offset is the master path's edge less the replica path's edge in the last cycle, and the fine step is a sixteenth of the skew between the two fine lines.

| trtol | Step limit | Other | Offset (ps) | Fine step (ps) | Time points |
|---|---|---|---|---|---|
| 15 | 25 ps | | -181.5 | 10.61 | 1,592 |
| 7 | 25 ps | no bypass | -189.5, scattered by 4 ps | 9.69 to 9.86 | 2,034 |
| 7 | 10 ps | | -227.5 | 10.04 | 3,702 |
| 7 | 10 ps | no bypass | -227.3 | 10.04 | 3,702 |
| 7 | 10 ps | reltol=1e-4 | -230.1 | 10.05 | 5,999 |
| 1 | 10 ps | | -228.4 | 10.06 | 4,541 |
| 7 | 5 ps | | -234.2 | 10.07 | 7,221 |
| 1 | 5 ps | | -234.2 | 10.07 | 7,221 |
| 7 | 2.5 ps | | -237.0 | 10.05 | 14,260 |

- The step limit sets the error, and the truncation tolerance hardly matters. At 5 ps the steps are all at the limit, so trtol=7 and trtol=1 give the same points.
- The error falls roughly with the square of the step limit, about 54 ps at 25 ps over this path of about 5.6 ns.
- Halving the limit from 5 ps to 2.5 ps moved the offset by 2.8 ps, a little over the 2 ps aimed for, and the fine step by 0.02 ps. Halving it again doubles the cost of every timing deck once more.

## Choice

Every timing deck runs with a 5 ps step limit (`benches/simulator.inc`) and the default truncation tolerance (`[spice] options` of the configuration). The offset is then within about 3 ps of the 2.5 ps result, a third of a fine step, where the first loop's options were 54 ps off.

These runs were made with scratch copies of the first loop's line deck. `make convergence` runs the same measurement from the deck `benches/convergence.sp` with the present coarse cell, under the first loop's options (variant 1), 10 ps (2), the chosen options (3) and the chosen options halved (4).

## Recorded run

`make convergence JOBS=1` at tt_027C_1v80 on this release (`signoff sim signoff/distal.toml convergence --corner tt_027C_1v80 --at variant=1,2,3,4`, schematic, present coarse cell). Each figure is the mean of the deck's three cycles, which agree within 0.02 ps.

| Variant | trtol | Step limit | Offset at (28, 27) (ps) | Fine step (ps) | Analysis (s) |
|---|---|---|---|---|---|
| 1, first loop | 15 | 25 ps | -17.2 | 10.80 | 265 |
| 2 | 7 | 10 ps | -62.8 | 10.04 | 528 |
| 3, chosen | 7 | 5 ps | -69.2 | 10.06 | 1,004 |
| 4, chosen halved | 3.5 | 2.5 ps | -72.3 | 10.05 | 1,984 |

Halving the chosen options moves the offset by 3.1 ps and the fine step by 0.02 ps. The fine step meets the 2 ps aim; the offset misses it by 1.1 ps, as in the study above, so the row simulator_options stays pending. The moves shrink by about half for each halving (45.5, 6.4 and 3.1 ps), which puts the 5 ps result about 6 ps short of the converged offset, 0.6 of a fine step. The loop corrects a constant offset by itself; the figures it moves are the preset's predicted error and the model's agreement with the transistors.
A first start of this run ran every variant twice, since the deck's control section held a run of its own besides the batch run of the .tran card; that run was stopped and the control section now holds only the accounting.

## Device bypass

ngspice's device bypass (`bypass=1`) skips a device's evaluation when its terminal voltages have hardly moved. At ff_n40C_1v89 it let the operating point of a coarse-cell chain settle on a false solution, with the taps near 1.1 V and 20 mA drawn in each cell, where `bypass=0` gives the true one (taps at 0 V, 0.25 nA). The line deck at that corner met the same fault on this release, with ck_in at 0.82 V and every tap at 0.42 V at time zero after dynamic gmin stepping had failed. A `.nodeset` of ck_in and every tap at 0 V left the line deck's solution as it was.

On a 24-cell chain at tt the transient with `bypass=0` took the same 18,980 time points as with `bypass=1` and 18% longer, and the tap crossings agreed within 0.02 ps. Every configuration now runs with `bypass=0`. The study and the recorded run above were made with `bypass=1`.

## Bypass and the order of convergence

The recorded run's moves shrank by about half for each halving, as if the error were first order in the step, although the trapezoidal rule is second order. A smaller deck at tt_027C_1v80 (rx, 30 coarse cells of this release in band 0, the master path at tap 28 and fine 27 and the replica path at tap 0 and fine 0, about 2,850 transistors, a scratch deck not kept in the project) shows that bypass made it so. Offsets are means over two cycles, which agree within 0.03 ps.

| Step limit | Offset, `bypass=0` (ps) | Move on halving (ps) | Offset, `bypass=1` (ps) | Time points |
|---|---|---|---|---|
| 10 ps | -138.04 | | -138.34 | 1,218 |
| 5 ps | -145.47 | 7.42 | -145.40 | 2,367 |
| 2.5 ps | -147.28 | 1.82 | -148.41 | 4,666 |
| 1.25 ps | -147.76 | 0.48 | -148.56 | 9,265 |
| 0.625 ps | -147.89 | 0.12 | -148.30 | 18,464 |

- With `bypass=0` each halving cuts the move to a quarter (order 1.9 to 2.0), and halving the 5 ps limit with trtol from 7 to 3.5 moves the offset by 1.82 ps, inside the 2 ps aim. The 5 ps result is then about 2.5 ps from the extrapolated -147.93 ps.
- With `bypass=1` the moves are 7.05, 3.01, 0.16 and -0.26 ps. The error that bypass adds is 0.07 ps at 5 ps but 1.1 ps at 2.5 ps, and it does not shrink with the step. The 3.0 ps move from 5 to 2.5 ps matches the recorded run's 3.1 ps.
- trtol of 1 or 3.5 and reltol of 1e-4 change neither the time points nor the offset at 5 ps and 2.5 ps. Gear integration is also second order, with 3.3 to 3.7 times the error at the same step. Cubic instead of linear interpolation of the crossings moves them by 0.012 ps at 5 ps.
- The single path delay (about 5.8 ns) moves by 3.75 ps on halving from 5 ps. The decks' figures are differences of edges that share most of their path, so the offset is the figure that the aim applies to.

## Recorded run with bypass off

The convergence bench ran again on this release, with the mirrored coarse cell and `bypass=0` as every configuration now runs (`signoff sim signoff/distal.toml convergence --corner tt_027C_1v80 --at variant=3,4 -j 1`, schematic). Each figure is the mean of the deck's three cycles, which agree within 0.01 ps.

| Variant | trtol | Step limit | Offset at (28, 27) (ps) | Fine step (ps) | Time points | Analysis (s) |
|---|---|---|---|---|---|---|
| 3, chosen | 7 | 5 ps | -96.81 | 10.063 | 7,805 | 1,175 |
| 4, chosen halved | 3.5 | 2.5 ps | -98.58 | 10.067 | 15,404 | 2,047 |

Halving the chosen options moves the offset by 1.77 ps and the fine step by 0.004 ps, both inside the 2 ps aim, so the run justifies the 5 ps step limit with bypass off. The offset differs from the earlier runs' because the coarse cell changed. The runs shared the machine with a CI run, so the analysis times are longer than on an idle machine.

## Cost

At 5 ps a timing deck takes about 4.5 times the time points of the first loop's options. A master-line deck of about 2,500 transistors takes about 0.1 s a time point on this machine, and a channel deck about twice that. Every SKY130 device instance holds its own copy of the kit's model cards, about 1.5 MB, so a line deck takes about 5.5 GB and the whole channel more. Several of these at once ran the machine out of memory, and the kernel stopped the largest runs.

## Step limit of each deck

With two bands every deck of the sign-off configuration was checked on its own figures: each ran at its chosen step limit and at half of it at tt_027C_1v80 (schematic), and every figure must move by less than a tenth of its margin, and by less than 2 ps where it is an offset between two long paths.

| Deck | Chosen limit | Figure | At the limit | At half | Move | Allowed |
|---|---|---|---|---|---|---|
| coarse (`benches/coarse.sp`) | 5 ps | cell band 0 / band 1 (ps) | 64.271 / 134.158 | 64.190 / 134.131 | 0.08 / 0.03 | 0.47 |
| | | rise-fall a cell, band 0 / band 1 (ps) | 0.016 / 0.098 | 0.009 / 0.099 | 0.007 / 0.001 | 0.29 |
| line (`benches/line.sp`) | 5 ps | f_low_mhz / f_high_mhz | 124.22 / 780.30 | 124.25 / 781.32 | 0.03 / 1.02 | 7.6 / 38 |
| | | overlap_pct | 45.66 | 45.55 | 0.12 | 3.6 |
| | | band 0 delay at n = 20 / n = 60 (ps) | 1281.6 / 3854.6 | 1279.9 / 3849.5 | 1.7 / 5.1 | 10 |
| detector (`benches/detector.sp`) | 10 ps | offset_ps / aperture_ps, fine 0 | -1.196 / 1.126 | -1.292 / 1.053 | 0.10 / 0.07 | 0.37 |
| fit, coarse chain (`benches/fit_coarse.sp`) | 2.5 ps | tap 59 in band 0 (ps) | 3796.22 | 3794.82 | 1.41 | 2 |
| fit, paths (`benches/fit_path.sp`) | 10 ps | master less replica at (band 0, 59, 31) (ps) | 4089.53 | 4089.41 | 0.13 | 2 |
| | | master less replica at (band 1, 36, 18) (ps) | 5005.62 | 5006.12 | 0.50 | 2 |
| | | fine step (ps) | 10.00 | 10.04 | 0.04 | 1.5 |
| | | detector offset / aperture (ps) | 0.98 / 0.55 | 1.20 / 0.18 | 0.23 / 0.37 | 0.40 / 0.45 |
| | | high time base (ps) | 158.46 | 157.26 | 1.20 | 12.8 |
| loop, transistor run (`benches/loop_locked.sp`) | 5 ps | quarter_error_ps | 1.991 | 1.197 | 0.79 | 4.8 |
| | | period_jitter_pp_ps | 2.122 | 2.099 | 0.02 | 4.8 |
| | | power_mw | 7.329 | 7.320 | 0.009 | 0.067 |
| | | edge_errors | 0 | 0 | 0 | 0 |
| | | master less replica at the lock codes (ps) | 0.67 | -2.26 | 2.93 | see below |
| tap mux (`benches/tap_mux.sp`), at ff_n40C_1v89 | 5 ps | rise_fall_ps / rising delay (ps) | 6.005 / 282.90 | 6.044 / 282.88 | 0.04 / 0.02 | 1.4 |
| code_reg (`benches/code_reg.sp`), 132-change version at ss_125C_1v71 | 200 ps | race_count / sweep steps | 0 / 132 | 0 / 132 | 0 | 0 |
| out_buffer (`benches/out_buffer.sp`), at ss_n40C_1v71 and ff_n40C_1v89 | 5 ps | rise_less_fall_ps | 7.855 / -7.693 | 7.934 / -7.617 | 0.079 / 0.076 | 0.21 |

The tap mux and code_reg rows were checked on the balanced mux and the binary register. The out_buffer row was checked on the rebalanced buffer at the two corners nearest its limit (scratch copies of the bench's deck, commit 2e59531), where its margin is 2.15 ps. The code_reg deck's check ran on a version with twice as many code changes (12.5 ps apart), the same circuit, sources and edges as the bench; its window_close_ps, which has no row, moved by one sweep step. The detector deck was checked again with the repaired pd at ss (offset -1.215 against -1.209 ps at 5 ps, aperture 1.115 against 1.071 ps). The line deck at 10 ps moved band 0's delay at n = 60 by 19.5 ps against the 10 ps that a range row with 60% margin tolerates, so it keeps 5 ps. The detector deck took the same decisions at 10 and 5 ps. The fit's rows come from its own check (both decks halved together move the master less replica at (0, 59, 31) by 1.54 ps). The loop rows are from one settling run's codes at tt on the provisional two-band cell, with the transistor run repeated at 2.5, 5, 10 and 20 ps (scratch copies of the bench's deck, schematic). At 10 ps the run took 13,890 time points against 15,916 at 5 ps and 31,390 at 2.5 ps, because the edges of the line, not the limit, set most steps, and the master's error moved by 5.1 ps, so the loop deck keeps 5 ps.

The master's error at the lock codes moves by 2.9 ps from 5 to 2.5 ps, over the 2 ps aim. It is not a figure of the bench. It enters only the figure `locked`, which asks it to lie within one fine step and 5 ps of the replica edge (15 ps at tt), and it stays inside that window at both limits. Halving again would double the bench's 22 CPU-minutes a corner.

## Step limits on the 20-cell line

The shorter fine line and the register's decoder changed the line, detector, fit path, register and loop decks. Each deck below ran at its limit and at half of it on the cells of commit a18dc2b (schematic). The figures at the limit are from the sign-off runs of `doc/notes/line_blocks.md`, and the halved runs are scratch copies of the decks with only the step limit changed, run by `signoff sim` of a scratch configuration.

| Deck | Corner | Chosen limit | Figure | At the limit | At half | Move | Allowed |
|---|---|---|---|---|---|---|---|
| fit, both decks (`fit_coarse.sp`, `fit_path.sp`) | tt_027C_1v80 | 2.5 ps, 10 ps | master less replica at (band 0, 59, 20) / (band 1, 36, 10) (ps) | 3985.46 / 4934.68 | 3984.90 / 4935.00 | 0.56 / 0.32 | 2 |
| | | | mean fine step (ps) | 10.229 | 10.249 | 0.02 | 1.5 |
| | | | detector offset / aperture (ps) | 1.04 / 0.58 | 0.94 / 0.58 | 0.10 / 0.00 | 0.40 / 0.45 |
| | | | high time base (ps) | -10.57 | -10.74 | 0.17 | 12.8 |
| line (`line.sp`) | tt_027C_1v80 | 5 ps | f_low_mhz / f_high_mhz | 124.10 / 779.54 | 124.13 / 780.57 | 0.03 / 1.03 | 7.6 / 38 |
| | | | overlap_pct | 45.53 | 45.41 | 0.11 | 3.6 |
| | | | band 0 delay at n = 20 / n = 60 (ps) | 1282.8 / 3857.0 | 1281.1 / 3852.0 | 1.7 / 5.0 | 10 |
| detector (`detector.sp`) | tt_027C_1v80 | 10 ps | offset_ps / aperture_ps | -1.250 / 1.046 | -1.237 / 1.031 | 0.013 / 0.015 | 0.37 |
| code_reg (`code_reg.sp`) | ss_125C_1v71 | 200 ps | race_count / sweep steps / window_close_ps | 0 / 66 / 1025 | 0 / 66 / 1025 | 0 | 0 |
| fine step, scratch deck of the cell count | ss_n40C_1v71 | 5 ps | span of 20 cells, rising (ps) | 238.16 | 238.18 | 0.02 | 0.85 |

- The register's partial writes, which have no row, went from 1 to 0 at half the limit.
- The convergence bench's own deck was not rerun. It holds the same line with 12 fewer cells in every path, so its paths are shorter by about 1.1 ns at tt and its integration error should shrink, but that has not been measured.
- The loop bench's transistor deck was rerun at twice its limit on the cells with the fine select rank: the transistor run of the frequency sweep at 300 MHz and tt (commit 8dc5efe, schematic), repeated from the same fit and settling record with only the step limit changed to 10 ps (a scratch script around the bench's own `locked_run`, not committed). At 10 ps the master moved from 4.7 to 12.8 ps from the replica edge (8.1 ps against the 2 ps rule) and quarter_error_ps from 4.76 to 2.67 ps (2.1 ps against 2 ps, since it is an offset between the set and reset paths); period_jitter_pp_ps went from 18.36 to 18.30 ps, power_mw from 5.977 to 5.980, least_pulse_pct from 49.63 to 49.61, and edge_errors stayed 0. The run took 25,885 time points and 2,188 s against 28,187 and 2,674 s, since the edges set most steps. So the loop deck keeps 5 ps, as on the two-band cell. The halving from 5 to 2.5 ps was not rerun on these cells (about 56,000 time points, about 1.5 CPU-hours); on the two-band cell it moved the master's error by 2.9 ps and the quarter error by 0.79 ps (table above).
- The line deck moves as it did with the 32-cell line, since its figures come from the coarse line at fine code 0.
