# DISTAL

DISTAL is one channel of a calibrated digital delay-locked clock generator for the PHY of a wide stacked-memory interface, in SKY130 at 1.8 V from -40 to 125 °C. It takes a 200 to 400 MHz reference and returns a copy shifted by word/256 of a period. A master line of coarse cells and a fine line locks its delay to one reference period against a replica path. The logic finds the band, checks that the lock is at one period and not two, measures how many fine steps make a coarse cell, maps the 8-bit phase word to a coarse tap and a fine code, and forms the reset edge as the set edge plus half a period. An RS latch combines the two edges into a 50% clock that drives a 1 pF clock spine.

The technique is the calibrated delay-locked line with phase-to-time mapping and RS-latch duty correction of the published design (RTL-based Clock Recovery Architecture with All-Digital Duty-Cycle Correction, ISSCC paper 14.1, its Figures 14.1.4 and 14.1.5), carried from 0.13 µm and 1.2 V to SKY130. The analog part is hand-written SPICE on the kit's `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`. The logic is SystemVerilog, and an edge-by-edge model in Python stands in for the analog part when the logic runs under Icarus.

```
ck_ref -> rx -> ck_in -+-> coarse line: 64 coarse_cell with band loads, taps t0..t63 (t0 = ck_in)
                       |     +-> tap_mux (master code) -> fine_line -> pd.d   <- code_reg
                       |     +-> tap_mux (tap 0)       -> fine_line -> pd.clk -> early   (all heavy with cal)
                       |     +-> tap_mux (set code)    -> fine_line -> set   -+  <- code_reg
                       |     +-> tap_mux (reset code)  -> fine_line -> reset -+-> rs_combiner -> out_buffer -> ck_out (1 pF)
                       +-> div4 -> ck_ctl -> distal_logic (SystemVerilog) -> band, codes, enables, cal, status
```
## Results

Every figure below is from the schematic (no block is drawn yet) on the converged simulator options. Unless a figure names another run, it comes from the CI run of this release: `.ci/run` in a clean clone of commit dff98ee (the commit after it changes only this README) with an empty HOME and CI=true, which ended SIGNOFF OPEN with exit 0 (29 of 34 specification items met, the rest and the total-power goal on the pending list). It gave the same figures as the CI run of commit 0410bc5. The transistor rows gave the same figures as the run of commit f418bf2, whose lock plot is committed. Rows that are not met, or whose bench is not built or does not run in CI, stand on the pending list (`signoff/pending`) with their reasons.

### Rows

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench |
|---|---|---|---|---|---|
| range_low (MHz) | at most 200 | 124.1 | 92.9 | 173.9 | line |
| range_high (MHz) | at least 400 | 779.6 | 605.8 | 1021.2 | line |
| band_overlap (%) | at least 10 | 45.5 | 41.6 | 52.3 | line |
| cold_lock (reference cycles) | at most 1,200 | 1,004 | 984 | 1,112 | model, a word drawn for each cold start |
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop |
| start_error_ps (lock_start_error) | at least 100 | 152.8 | 151.6 | 150.2 | loop, settling run |
| quarter_error_ps (quarter_shift) | at most 50 | 1.07 | 6.40 | 2.99 | loop, transistor run |
| period_jitter_pp_ps (period_jitter), noiseless | at most 50 | 20.46 | 26.95 | 12.65 | loop, transistor run, with the one-step fine change |
| power_mw (power) | at most 8 at tt | 6.77 | | | loop, transistor run |
| edge_errors (output_edges, project row) | 0 | 0 | 0 | 0 | loop, transistor run |
| least_pulse_pct (least_pulse, project row) | at least 35 | 48.73 | 47.75 | 48.79 | loop, transistor run |
| rise_fall_ps (coarse_rise_fall, project row) | at most 3 | 0.10 | 1.03 | 0.50 | coarse |
| rise_fall_ps (tap_mux_rise_fall, project row) | at most 20 | 3.55 | 0.11 | 6.49 | tap_mux |
| race_count (code_reg_race, project row) | 0 | 0 | 0 | 0 | code_reg |
| glitch_count (tap_change_glitch, project row) | 0 | 0 | 0 | 0 | code_reg |
| fine_select_glitch (fine_select_glitch, project row) | 0 | 0 | 0 | 0 | code_reg |
| rise_less_fall_ps (out_buffer_rise_fall, project row) | -10 to 10 | -2.82 | 7.51 | -7.69 | out_buffer |
| offset_ps (detector_offset, project row) | -5 to 5 | -1.26 | -1.19 | -0.19 | detector |
| aperture_ps (detector_aperture, project row) | at most 5 | 1.28 | 1.06 | 1.08 | detector |

cold_lock and start_error_ps come from the model (the RTL in Icarus around the edge model fitted at that corner), and every other row from transistors on the schematic. The flow rows come from the routed logic with extracted parasitics. The CI run of commit dff98ee gave every figure of the table, and also logic failures = 0 of 53 cases with locked_halved as a listed miss, reset_unknown_outputs = 0, the logic fault caught, 345 unit tests passed, and SIGNOFF OPEN with 29 of 34 specification items met and the total-power goal (8.76 mW) open.

period_jitter holds at every corner with the transistor run's one-step fine code change from 7 to 8 and back inside its window (20.46, 26.95 and 12.65 ps), where it gave 168.0, 208.2 and 157.4 ps before the holding register's second rank on the fine selects. The figure is now about two fine steps: one period lengthened by a step and a later one shortened by a step, which any one-step change in lock gives. The bench prints the change window's figure alone as remap_jitter_pp_ps, and it is the row's figure at every corner; the word-0 and word-64 windows gave about 2 ps in the earlier runs of `doc/notes/loop.md`.

### Power by block at tt and 400 MHz

Each block type has its own supply source in the loop bench's transistor run, over the five word-0 cycles.

| Block | Power (mW) |
|---|---|
| coarse line | 2.972 |
| output buffer and 1 pF spine | 1.661 |
| four fine lines | 1.497 |
| four tap muxes | 0.330 |
| three holding registers | 0.117 |
| combiner | 0.084 |
| receiver | 0.067 |
| detector | 0.031 |
| div4 | 0.012 |
| total | 6.770 |

The four fine lines took 2.25 mW at 32 cells. In lock the logic holds m_load and ch_load low, so the holding registers draw only their clocking and leakage. With both loads held high through the run, as the bench did before, every register wrote on every edge and they took 0.975 mW, 7.63 mW in all (the 400 MHz run of a sweep on commit c6e9a7d, `doc/notes/loop.md`). The power row leaves 1.23 mW for the logic, which the flow bench puts at 4.68 mW (Logic, below). At ff the same run draws 8.60 mW, of which the coarse line 4.50 mW; the specification holds power at tt only.

### Line, coarse cell, tap mux and holding register

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band 0, n = 60 to n = 20 at fine 0 (MHz) | 259.3, 779.6 | 201.4, 605.8 | 339.8, 1021.2 |
| band 1 (MHz) | 124.1, 372.2 | 92.9, 278.6 | 173.9, 521.4 |
| coarse cell, band 0 and band 1 (ps), line bench | 64.33, 134.19 | 83.30, 179.57 | 48.84, 95.59 |
| coarse cell, band 0 and band 1 (ps), coarse bench | 64.27, 134.16 | 83.23, 179.52 | 48.82, 95.58 |
| H, least and greatest over both bands, both ends and input duty 40 and 60% (%) | 39.4, 60.9 | 40.4, 63.6 | 38.0, 59.1 |
| tap mux, rising tap, tap 0 (ps) | 380.0 | 505.5 | 297.0 |
| code_reg: shortest mux output pulse over the tap changes (ps), partial writes | 963, 0 | 563, 0 | 871, 0 |
| detector clk low time, 40% and 60% input (ps) | 1483, 982 | 1516, 1013 | 1460, 959 |
| output buffer and spine (uW), buffer rise (ps) | 1,661, 317.4 | 1,513, 408.4 | 1,819, 243.5 |
| loop: transistor run's remap window jitter (ps), least pulse over the walk (%) | 20.46, 49.61 | 26.95, 49.85 | 12.65, 49.53 |
| loop: master from the replica edge at the lock codes (ps), transistor run's time points | 3.2, 19,757 | 6.4, 19,757 | 1.6, 21,375 |

The plot `doc/plots/lock_transient_tt_027C_1v80.png` is the settling run at tt (the CI run's loop bench at tt, copied from its run folder), the RTL in Icarus around the edge model fitted at that corner (model), with the transistor run's master error at the lock codes as a line (schematic). A transistor lock transient waits for a finished whole-loop run.

### Cost of CI

The whole `.ci/run` of commit 0410bc5, on a clean clone with an empty HOME, took 151.9 CPU-minutes (9,033 s user and 83 s system, `/usr/bin/time`) and 37.5 minutes on 8 cores with four signoff jobs, against the budget of 180 CPU-minutes. The same run of commit dff98ee took 207.5 CPU-minutes (12,333 s user and 102 s system) and 50.7 minutes, over that budget, although its loop decks took the same time points as before: ngspice's own elapsed times were longer on every deck compared, by 17 to 20% on the loop bench's transistor runs (2,098, 2,089 and 2,318 s at tt, ss and ff) and by 21 to 38% on the detector bench (390 to 438 s a corner), so the machine ran slower than in the earlier runs; the cause has not been traced further. Its largest process, a loop deck, peaked at 5.10 GiB (5,347,408 kB in the run of commit 0410bc5, 5,347,768 kB in that of dff98ee), which is above the 5 GB a deck that `.ci/run` assumes when it sets the job count. On a machine with 2 cores the same work would take about 76 minutes, or about 104 at the speed of the later run. The breakdown below is from the run of commit f418bf2 (147.0 CPU-minutes), before the flow bench. The loop bench's transistor runs are the largest item: 1,798, 1,741 and 1,945 s at tt, ss and ff (19,757, 19,757 and 21,375 time points), 91.4 minutes of the 147. The loop deck holds 6,606 transistors (each holding register 647, of which 184 are the fine select rank), the line deck 2,879 and the detector deck 1,987. The fit's two decks, which the model and loop benches each run at every corner, took 148 to 174 s a run, the detector bench 317 to 323 s a corner, the line bench 223 to 301 s and the holding register's bench 81 to 179 s (ngspice's own elapsed times). The flow bench, added since, takes about 15.6 CPU-minutes more (Logic, below). The previous release's CI run (commit 3dba0e6, before the rank) took 163.0 CPU-minutes on the same machine, with transistor runs of 1,837, 1,791 and 2,044 s for nearly the same time points; the rest of the difference has not been traced. The step limit of every changed deck was rechecked against its own figures (`doc/notes/convergence.md`), the loop deck at twice its limit only, and the convergence deck not at all.

### Logic

The logic is 4,086 generic cells (`make rtl`, `synth -noabc`), against about 1,500 in the plan's budget (pending row logic_size). It was 2,656 before its rework for the stock flow, which replaced every long ripple with carry-save pairs made binary five bits a cycle and carry trees, since the flow maps each ripple bit to a full adder cell of about 1 ns at the slow corner (`doc/notes/logic.md`).

The flow bench ran as `signoff sim signoff/distal.toml flow` on commit dbf5d03, outside a CI run, routed with extracted parasitics. The routed logic holds 3,899 cells (fill, tap and antenna cells aside), of which 524 are flip-flops and 10 clock gates. The bench took 15.6 CPU-minutes (914 s user and 20 s system, `/usr/bin/time`, on the commit before) and 8.6 minutes on two threads, and its largest process used 822 MiB.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | logic_routed, 0 |
| setup_slack_slow_ns | 0.1751 | logic_setup_slow, at least 0 |
| setup_slack_fast_ns | 4.5637 | logic_setup_fast, at least 0 |
| hold_slack_slow_ns | 0.1932 | logic_hold_slow, at least 0 |
| hold_slack_fast_ns | 0.0836 | logic_hold_fast, at least 0 |
| derate_pct | 5.0 | logic_derate, at least 5 |
| clock_period_ns | 10.0 | logic_period, at most 10 |
| power_mw at tt | 1.986 | logic_power, stretch |
| clock network, flip-flops, combinational power (mW) | 1.103, 0.669, 0.214 | |

The logic's 1.99 mW and the transistor blocks' 6.77 mW make 8.76 mW at tt, against the goal power_total_mw of 8 mW, which stays pending after three recorded attempts (4.68 mW before the rework). Clock gates of the kit's cell stop the mapper, the calibration, the register block, K, the saved codes, the held period, the channel codes and the line enables while they idle, and the mapper runs only when P moves by a quarter fine step or more, the word or K changes, or a walk goes on. The clock tree of the roughly 120 flip-flops that track on every logic cycle still takes about 0.9 mW (`doc/notes/flow.md`, Results and power attempts).

The logic bench runs 53 cases. The halved period (locked_halved) is a listed miss: a loop at 2T dithers as one at T does, so only the periodic harmonic check sees it, and locked stays high with the channel wrong for about 200 logic cycles until that check sets lost.

### Runs outside CI

These runs are all on the schematic.

- The fine line's cell count came from a scratch deck of two tap muxes and two 20-cell lines (all light, all heavy) into pd, run at the three corners and the four crossings (`doc/notes/line_blocks.md`, commit 68d1710). The rising step is 10.31, 14.82 and 7.28 ps at tt, ss and ff, and 11.91 ps at ss with 1.71 V and -40 C, where the 20-cell span of 238.2 ps leaves 8.5 ps over 1.2 times band 1's 191.4 ps cell. That crossing sets the count, and the signed-off corners alone would need 16 cells.
- The holding register's bench with the fine select rank ran at tt, ss and ff and at the four crossings (`signoff sim signoff/distal.toml code_reg` and `signoff sim benches/crossings.toml code_reg`, commit c6e9a7d): no select glitch, no tap glitch and no race at any of them, shortest mux pulse 541 ps (ss at 1.71 V and -40 C), table in `doc/notes/line_blocks.md`. The tap mux, line and detector benches ran at the four crossings (`signoff sim benches/crossings.toml tap_mux line detector`, commit 8dc5efe): every row holds but the tap mux's rise less fall at ss and -40 C, 30.1 ps against 20 (pending row tap_mux_crossing), table in `doc/notes/crossings.md`. The output buffer bench ran at every crossing (commit 2e59531); its largest rise less fall there is +7.85 ps at ss and -40 C.
- `make loop-sweep JOBS=3` ran whole on commit 8dc5efe, and every loop row held at every frequency (more figures in `doc/notes/loop.md`):

| Frequency (MHz) | 200 | 250 | 300 | 350 | 400 |
|---|---|---|---|---|---|
| band, preset codes | 1, (36, 1) | 1, (28, 8) | 0, (49, 4) | 0, (40, 14) | 0, (36, 4) |
| quarter_error_ps | 1.41 | 3.11 | 4.76 | 0.49 | 1.07 |
| period_jitter_pp_ps, with the one-step change | 20.22 | 20.20 | 18.36 | 18.39 | 20.46 |
| power_mw | 5.31 | 5.78 | 5.98 | 6.44 | 6.77 |
| edge_errors | 0 | 0 | 0 | 0 | 0 |
| least_pulse_pct | 48.63 | 45.83 | 49.63 | 48.90 | 48.73 |
| transistor run: time points, CPU s | 45,081, 4,134 | 36,181, 3,362 | 28,187, 2,674 | 24,280, 2,186 | 19,757, 1,760 |

- The loop bench's transistor deck was rerun at 10 ps from the sweep's 300 MHz fit and settling record (scratch script, `doc/notes/convergence.md`): the master moved by 8.1 ps and the quarter error by 2.1 ps against the 2 ps rule, and the run saved only 8% of its time points, so the deck keeps 5 ps. Its halving to 2.5 ps was not rerun on these cells.
- Two mismatch samples of the channel path at tt (kit mismatch switch, seeds 1 and 2, scratch deck of 2,476 transistors on the cells of commit 1bdb913 without the holding registers, `doc/notes/mismatch.md`) gave 48.62 and 49.86% duty against 50.16% nominal, with the set and reset paths parted by -25.9 and -16.4 ps, against 50.93 and 49.10% (+15.9 and -20.5 ps) on the 32-cell line.
- The settle bench has not run on the 20-cell line. On the previous release's cells it met row model_agreement at tt (0.47%), ss (7.55%) and ff (1.03%) in 2.7 to 3.9 CPU-hours a corner (`doc/notes/settle.md`), and the locked limits mark that row out of reach of CI with those records.
- `make loop-whole` now runs up to 480 reference periods, long enough to show lock, but at about 2 ns of simulated time a minute that is 7 to 10 CPU-hours at tt, longer than a working session here, and no run has been made (pending row whole_loop).

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (read `signoff help`). `signoff run signoff/distal.toml` runs the benches of that configuration at the typical, slow and fast corners of `signoff/distal.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. While rows stand on the pending list (`signoff/pending`) the run ends in SIGNOFF OPEN, and no release is cut.

The settle bench takes longer than CI allows, so it stays in `benches/long.toml`, a configuration outside `signoff/` that includes the same locked limits, with the convergence bench. Its row stands on the pending list with that reason, and `make long BENCH=settle CORNER=...` runs it at one corner.

## Set-up and use

The EDA tools (ngspice 45, Icarus Verilog 13, Yosys, `signoff`) and the SKY130 kit under `$PDK_ROOT` come with the machine. The Python packages come from PyPI:

```
make loop      # installs the Python packages, then the loop bench at tt_027C_1v80
make test      # installs them, builds the logic, runs the unit tests, then signoff run signoff/distal.toml
```

| Target | What it runs | Where |
|---|---|---|
| `make setup` | the Python packages of `requirements.txt`, and pip itself where the machine lacks it | first step of `make loop`, `make check` and `make test` |
| `make loop CORNER=...` | the loop bench at one corner, with its settling plot | outside CI, also part of `make test` |
| `make loop-sweep` | the loop bench at tt over 200, 250, 300, 350 and 400 MHz | outside CI |
| `make loop-whole` | the whole closed loop on transistors as one deck, about 7 to 10 CPU-hours at tt | outside CI |
| `make long BENCH=settle CORNER=...` | a bench of `benches/long.toml` (settle, convergence) at one corner | outside CI |
| `make convergence` | the master path's offset and fine step under four simulator settings | outside CI |
| `make flow` | the flow bench: the logic through the stock OpenROAD flow, its timing at the slow and fast corners and its power at tt | outside CI, also part of `make test` |
| `make crossings` | the coarse, tap mux, holding register, line, detector and output buffer benches at the crossings of the specification's ranges | outside CI |
| `make test` | logic build and synthesis, unit tests, `signoff run` | CI |

`.ci/run` sets the number of signoff jobs from the machine: one a core, as far as the available memory holds 5 GiB a job. The loop deck with the fine select rank peaks at 5.10 GiB (CI runs of commits f418bf2 and 0410bc5), a little over that; every other deck of CI stays under 2.3 GiB (the line deck, 2.2 GiB in the crossings run) and CI holds three loop decks, so four jobs on this machine's 23 GiB left room, but on a machine whose free memory is a close multiple of 5 GiB the jobs could run short. `.ci/run` has not been changed to 6 GiB a job, since its CI run was made with 5.

## Ports

The top level is the subcircuit `distal` in `spice/distal.sp`, and its logic is `distal_logic` in `rtl/distal_logic.sv`.

`distal` ties its one supply to `distal_core`, which has the same ports but a supply for each block type (`vdd_rx`, `vdd_div`, `vdd_line`, `vdd_mux`, `vdd_fine`, `vdd_reg`, `vdd_pd`, `vdd_comb`, `vdd_buf`) in place of `vdd`, so that the loop bench reads the power of each.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ck_ref | in | reference clock, 200 to 400 MHz, from the controller |
| rst_n | in | power-on reset, active low, also forces every holding register to tap 0 and fine 0; must stay low over at least two ck_ref edges, because div4 clears on its clock |
| ck_out | out | shifted 50% clock into the 1 pF clock spine |
| ck_ctl | out | logic clock, ck_ref divided by 4 |
| early | out | detector decision, master edge before the replica edge |
| b0 | in | band 1, the switched load of every coarse cell |
| en0 to en7 | in | runs coarse cells 8g+1 to 8g+8 |
| m_c0..5, m_f0..4 | in | master tap and fine code, binary (the holding register decodes the one-hot tap selects and the thermometer fine selects after its latches) |
| s_c0..5, s_f0..4 | in | set path tap and fine code, binary |
| r_c0..5, r_f0..4 | in | reset path tap and fine code, binary |
| m_load, ch_load | in | load enables of the master and channel holding registers, raised only after the codes have held for a logic cycle |
| cal | in | replica fine line all heavy, for the calibration |
| ck_en | in | output enable from the logic; while low, ck_out is held low and set pulses are blocked, so the combiner draws no fight current when set and reset coincide. Low from reset until the channel's first load of mapped codes, then high until the next reset or disable |

## Registers

Register access is synchronous to ck_ctl through reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0] and reg_rdata[7:0]. Read data appears one cycle after the read.

| Addr | Register | Reset | Contents |
|---|---|---|---|
| 0 | CTRL | 0x00 | [0] enable, [1] restart (clears itself), [2] manual, [3] hold |
| 1 | PHASE | 0x00 | phase word w, the shift in 1/256 of a period |
| 2 | STATUS | state 0 | [0] locked, [1] lost (sticky, write 1 to clear), [2] cal_fail, [7:4] state |
| 3 | BAND | 0 | band in use, 0 or 1 |
| 4 | COARSE | 0 | master coarse code |
| 5 | FINE | 0 | master fine code, 0 to 20 (a write above 20 is taken as 20) |
| 6, 7 | KCAL | 7.0 | fine steps per coarse cell, 6.6 fixed point (low byte, then high nibble) |
| 8 | LOCKCNT | 16 | decisions in the lock window before locked is set |

In manual mode BAND to KCAL take writes and set the loop's codes directly. The states are 0 reset, 1 wait, 2 band search, 3 harmonic check, 4 acquire, 5 track, 6 calibrate and 7 error.

## Operation

After reset and an enable write the logic waits 16 logic cycles and then searches the bands from the lightest. In each band the master starts at n = 20 with fine 0 and steps up in strides of 4, then back one at a time to the first UP to DOWN change after an UP. DOWN readings before the first UP are passed over, because below T - H the detector reads toward the stable point at zero delay. A band with no change by n = 59 hands over to the next heavier one, and no band at all is an error. In acquisition a carry request at n = 59, the window's top, is a range fault that hands over to band 1 in the same way (or ends in the error state in band 1), so the master can never stall at the top of the line.

The harmonic check probes the master at P/2 - 2K and at P/2 + 2K fine steps, where P = n K + F is the lock delay in fine steps. A lock at 2T reads UP then DOWN, which a lock at T can never read, whatever the master path's high time H between two cells and T - 2 cells. The check runs before lock and every 256 logic cycles in tracking, and during a probe the P average, the remap, the lock window, the run length and the range check are frozen, so the channel and the loss rule never see it.

The counter acquires in steps of 4 fine codes until the first reversal and then tracks one code at a time after four equal decisions, so the master dithers by one step. A master code goes out only after m_load has been low for a whole cycle, m_load is then high for one cycle, and the first decision from that code reaches the counter four logic cycles after the code went out, because the register loads on the path's next edge, the line settles and the decision passes a two-flop synchroniser. Each fine line has 20 cells, so a fine code runs from 0 to 20, and a fine code that leaves that range carries into the coarse code by round(K), never by the span.

The calibration raises `cal`, which delays the replica by the 20 heavy cells of its fine line, relocks the master by successive approximation at (n2, F2) and takes K = (20 + F1 - F2) / (n2 - n1) to 6 fractional bits, averaged over 16 decisions. The master then returns to (n1, F1). K is resolved to about one fine step over n2 - n1 cells, so F1 is taken high in the range and the relock spans as many cells as the short range allows. In band 0 the master moves down two coarse cells before the search for F1, and the relock takes n2 = n1 + 4. In band 1 it moves down a cell wherever its fine code plus round(K) still fits the range, and the relock takes n2 = n1 + round((F1 + 13) / K), which aims F2 at 7. In either band a fine code at the top of the range moves the master up a cell instead, and if F1 sits above the top after a move down, the master moves back up a cell and searches again, once. The successive approximation skips any trial above 20. A relock that leaves the fine range, or a K below 2, sets cal_fail, and the band's nominal K is kept (7.0 in band 0 and 14.7 in band 1, 2.1 times more, the coarse bench's band ratio at tt). K is measured only by this calibration, which follows each band search, and is held while the loop tracks the period; a restart measures it again. The quarter_error figures assume that the calibration was made at the operating temperature: in a transistor run of the whole top level on the schematic, made outside the project's benches, with K calibrated at -40 °C and the chip then at 125 °C (ss, 1.71 V, 200 MHz), the quarter shift reaches the specification's 50 ps limit.

Entering tracking clears the period average P. Locked is set after LOCKCNT decisions within two fine steps of the position where tracking began, counted from the first reversal of the decisions in tracking, since acquisition can end up to four steps past lock, and only once the channel has been mapped from a P measured in tracking and the calibrated K and loaded. A run of 32 equal decisions while locked clears locked and slews the master four codes a fresh decision until the first reversal, after which it tracks and locks again; this catches a large change of the reference period. Lost is set when the decisions show no reversal for 512 decisions while locked, when the coarse code leaves 16 to 63, or when the harmonic check finds 2T, and the loop restarts from the band search unless hold or manual is set. A release from manual mode runs the harmonic check and acquires from the preset codes with the preset K, without a band search or calibration.

ck_en enables the RS-latch combiner. It is low from reset and while CTRL.enable is low. It rises as ch_load falls after the channel's first load of codes mapped from a P measured in tracking, which is the load before locked first rises, so every holding register has seen path edges under that load. If that mapping changes no code, ck_en rises in the next cycle. It then stays high until a reset or a disable, so ck_out stays low until the channel has been mapped.

The set path takes u = w P / 256 with the coarse tap floor(u/K) and the fine code round(u - kK), held at 20 for a K above that. The reset path starts from the set path's realised delay kK + f, adds the unrounded P/2 and rounds only its own fine code, so the two paths share one rounding. P is kept as the sums of n and F over the last block of 16 decisions. The mapper (`rtl/phase_map.sv`) multiplies them out by K and computes the codes over 40 logic cycles on a sum word and a carry word, two multiplier bits or one quotient bit a cycle, and the channel takes every result. It runs only after the word, K or P may have moved, or while a walk is under way, and its clock stops in between. A word write walks the channel in steps of at most 32 fine codes. Each change is loaded by ch_load a cycle after the codes settle. The line enables cover every tap that a holding register may still select until one cycle after ch_load, so a path never loses its edges while its register waits to load.
## Runs

Every timing deck runs with the default truncation tolerance, device bypass off and 1e12 ohm from every node to ground, so that the operating point is found at ff_n40C_1v89, where nodes that only off transistors reach have next to no conductance. The step limit is 5 ps unless a deck's own convergence check allows more, and each deck's check is one row of the table in `doc/notes/convergence.md`: halving the limit must move every figure by less than a tenth of its margin, and by less than 2 ps where the figure is an offset between two long paths.

The edge model is fitted from two block decks, which the model, loop and settle benches run at their own corner, since benches share no results (`doc/notes/model.md`).

- `benches/fit_coarse.sp` is a 25-cell coarse chain in each band, every tap loaded by the next cell and four unselected mux inputs. It gives the cell delay of each band and the growth of the high time a cell.
- `benches/fit_path.sp` is the master and replica paths, each from its own receiver through the tap mux and fine line into pd. Ten reference cycles put the master at mux positions 0, 21, 42 and 63 from input duty 40 and 60%, and a second run takes every fine cell heavy. It gives the master-to-replica offset as the difference of the two paths, the mux's excess for a coarse edge, the fine step, the high time and the detector's flip point, aperture and decision delay.

No bench reruns the line deck or another bench's deck. The benches of `signoff/distal.toml` are:

- `coarse` (`benches/coarse.sp`): a chain of 22 coarse cells, each tap loaded by four unselected mux inputs and the next cell, band 0 at 400 MHz and band 1 at 200 MHz. It prints the delay a cell, the band ratio, the switched capacitance a cell and the magnitude of the rise less fall delay a cell, which is the project's row coarse_rise_fall (at most 3 ps), since a larger one narrows or widens the high pulse down the line.
- `tap_mux` (`benches/tap_mux.sp`): a band-0 coarse cell with the real tap load drives taps 0, 21, 42 and 63 of a tap mux in turn at 400 MHz, into the fine line's first cells. It prints the rising delay at each tap and the magnitude of rise less fall, the project's row tap_mux_rise_fall (at most 20 ps), since the falling tap sets the high time that the detector and the harmonic check see.
- `code_reg` (`benches/code_reg.sp`, `benches/code_reg_post.py`): a holding register driving a real tap mux at 400 MHz with load high, its code toggling between taps 7 and 56 (every coarse bit flips) once a period, each change 25 ps later against the clock edge than the last, from 425 ps before it to 1200 ps after it. The post counts writes that leave no tap or two taps selected, the project's row code_reg_race (0), and fails on a gap in the sweep or a missing read. The register is clocked by its mux's own output, as in the paths, and after the sweep it drives tap changes of 24 to 19 and back (both taps low), 24 to 31 and back (an eighth of the period and a cell) and 31 to 32 and back (a carry that flips every bit). The post counts the mux output's high or low times shorter than 15% of the period and its rising edges moved by more than a quarter period, the project's row tap_change_glitch (0). The fine code steps with those cases through 7, 8, 7, 15, 16, 15 and 7, carries of four and five bits both ways and one bit, and the post counts every extra crossing of a thermometer select and every select that reads neither its old nor its new level between two changes, the project's row fine_select_glitch (0).
- `line` (`benches/line.sp`, `benches/line_post.py`): the receiver, div4, the whole master line, the master and replica paths into pd and two first-level mux inputs on every tap for the channel. Each band runs from input duty 40 and 60%, the master passes one pulse at n = 20 and the same pulse again at n = 60 (fine 0), and the bench prints the range of each band, the overlap of the two, the master path's high time at both ends of each band and the rise-fall difference a cell.
- `detector` (`benches/detector.sp`, `benches/detector_post.py`): d and clk each through a receiver, a tap mux at tap 0 and a fine line into pd, every fine cell heavy as during calibration, where clk's low time is shortest. d walks from -8 to +6 ps in 1 ps steps and back to -6 ps at 400 MHz, from input duty 40 and 60%, and the bench prints the flip point and the aperture, the project's rows detector_offset and detector_aperture (at most 5 ps each). These rows keep their own deck. The fit's path deck brackets the flip point only between the skews its cycles happen to give pd: in the fit of the sweep's 400 MHz run at tt (commit 8dc5efe, schematic) it lay between -1.44 and -0.71 ps over both input duties, but between -1.44 and +1.33 ps at 60% input alone, so that deck does not measure the flip point to 1 ps at each duty, and its aperture is the bracket's width rather than a walk of d both ways.
- `out_buffer` (`benches/out_buffer.sp`): the combiner, driven by set and reset at 400 MHz through inverters of the fine line's output size, into the output buffer and 1 pF. It prints the buffer's rise less fall delay, the project's row out_buffer_rise_fall (-10 to 10 ps), and, with set and reset together, the combiner's power with ck_en high and low and the peak of ck_out with ck_en low.
- `model` (`benches/model.py`): the two block decks, the fit, and twelve cold starts of the RTL in Icarus around the fitted model, at 200, 236, 300 and 400 MHz from three seeded start states each, each state with a phase word written before the enable. It prints the worst count, row cold_lock.
- `loop` (`benches/loop.py`): the block decks and the fit, then the two-run form below.
- `logic` (`tests/logic`): the RTL's loops closed around the edge model in 53 cases, and the Icarus reset test. A case that fails for a known reason stays in the bench as a listed miss, printed with its reason and not counted (locked_halved at present, since only the periodic harmonic check sees a halved period).
- `flow` (`benches/flow.py`): the logic through the machine's stock OpenROAD-flow-scripts on sky130hd (`flow/config.mk`, `flow/distal.sdc`), in the bench's own folder. The flow repairs setup at ss_100C_1v60 and hold at ff_n40C_1v95. OpenROAD then reads the final database and the flow's extracted parasitics at each of the two corners, one corner a session, with the 5% derate, and prints the worst setup and hold slack of each and the clock period and derate as the SDC was loaded. Routing violations are the count of the flow's last detailed routing. The power is OpenSTA's at tt_025C_1v80 with the activity of the routed netlist over 1,000 logic cycles from the rise of locked, in a cold start under Icarus around a behavioural master path (`flow/tracking_tb.sv`), and that run must repeat the RTL's lock cycle, codes and output signature exactly (`doc/notes/flow.md`). A missing report or an unparsed line fails the bench.

The loop bench runs the specification's two-run form at each corner, since the whole loop as one deck takes about 7 to 10 CPU-hours a corner:

1. The settling run. The logic in Icarus (cocotb) closes the loop around the fitted edge model (`benches/loop_settling.py`, `benches/closed_loop.py`). It is preset in manual mode about 150 ps early of lock, released, and must lock and hold lock for 16 logic cycles. It then writes word 64 and records every channel code that the logic applies.
2. The transistor run (`benches/loop_locked.sp`). Every analog block on transistors, with no logic. The master is held at the settling run's lock codes, and the channel follows the recorded codes from word 0 to word 64 with ch_load pulses as the logic gives them, from a data file whose last row holds the last codes to the end of the run. m_load and ch_load are high for the first three periods, while the registers take their first codes, and then low, as the logic holds them while the codes do not change; ch_load rises again with each code change.

The figure `locked` is 1 when the settling run locks and holds lock, and the transistor run shows the right count and a correction of the right sign: the master path is one period behind the replica within one fine step and 5 ps, and the detector's decisions push toward lock. `start_error_ps` is from the settling run. The quarter error, the period jitter and the power are from the transistor run, over five whole cycles at word 0 and five at word 64 from six periods after the last step of the walk, and the power over the word-0 cycles. `edge_errors` counts the output edges missing or extra against the reference over the whole transistor run, word walk included.

After the second window the transistor run changes the channel's codes as a remap does in lock. The set path moves to fine 7 or 8 at its tap and the reset path to the last fine code below a coarse step (ceil(K) - 1), and once both have settled the set path steps from 7 to 8 (or 8 to 7) and back, each change loaded as the logic loads it. With the step back the reset path crosses to fine 0 at the next tap, which is nearly the same delay. The period jitter takes a third window over the two one-step changes, and the bench prints it alone as `remap_jitter_pp_ps`. `least_pulse_pct` is the least ck_out high or low time over the whole transistor run from the first rising edge of ck_out, as a share of the period, and the bench prints it also over the walk and over the code changes (`walk_least_pulse_pct`, `remap_least_pulse_pct`). The transistor run starts from 0 V with the supply ramped up over 100 ps and no operating point, since at some codes (350 MHz at tt) ngspice finds none for this deck; rst_n then sets every register before the first reference edge.

The settle bench (`benches/settle.py`, `benches/settle.sp`, in `benches/long.toml`) steps the reference period by 5% under the master loop on transistors with the RTL in d_cosim, and under the RTL around the fitted model, and compares the resettle times. Its deck holds the master level with the channel's first-level mux inputs as tap loads. It runs outside CI (`doc/notes/settle.md`).

## Changes from the plan

- The coarse cell has one switched load, so two bands, in place of the plan's three loads. Bands 0 and 1 cover 200 to 400 MHz at every corner, and the other two held most of each cell's plate area and more than half of the line bench's time. Band 1's load (79 fF) is sized so that 200 MHz at ff locks in band 1 by n = 55 and 400 MHz at ss locks in band 0 above n = 22. The logic drives one band bit, and band 1's nominal K is 2.1 times band 0's, the coarse bench's ratio at tt. Two bands do not save power at a given frequency, because the faster band-0 cell needs more cells for a period (`doc/notes/line_blocks.md`).
- The edge model is fitted from a coarse chain and the tap mux and fine line paths into the detector, not from the whole line, so that every bench fits CI's budget of CPU time.
- Every holding register (`code_reg`) resets to tap 0 and fine 0. It is clocked by its own path's output, so a power-up code that selects no tap would never clock in a better one. The logic's path codes reset to the same values, so the first code it drives after a reset or a manual write is always loaded (logic bench case manual_from_reset).
- Every holding register holds the binary code and decodes the one-hot selects after its latches, so a half-written code still selects exactly one tap. Every path, the master included, loads only while its load enable is high, and the logic raises m_load and ch_load only after the codes have held for a full logic cycle. The master register once loaded on every edge while the logic changed its one-hot code, and at ss a change inside a window of about 175 ps left no tap selected, which stopped the path for good (`doc/notes/edge_blocks.md`).
- Loss of lock is a run of 512 decisions without a reversal, not a distance of 8 steps from the locked code, so normal tracking of a 5% period step does not restart the clock.
- The coarse cell runs at about 64 ps a cell in band 0 at tt (coarse bench), against a plan of 31 to 40 ps, and spreads 1.7 to 1 over the corners rather than 3 to 1. The search window is therefore 20 to 59, so that 400 MHz at ss still falls in band 0.
- An unused band capacitor has its plate tied to the cell node through a minimum pfet, so it holds no charge and never floats below ground. The first loop's plates on an off nfet pumped below ground for about eight cycles and lost pulses.
- The coarse cell is two identical NAND2 stages, and the band capacitor is split in halves on the two stage outputs. Every edge then passes one stack pull-down and one pfet pull-up on equal loads, so the n/p ratio cancels at every corner. The previous cell, an enable NAND2 driving an inverter with the whole band load on the NAND2's output, narrowed a high pulse by 25 to 36 ps a cell in the heavier bands of the four-band design at ss and lost the edge in band 1 (`doc/notes/line_blocks.md`).
- ck_ref must run over at least two edges while rst_n is low, because div4 clears its flip-flops on its clock. A shorter reset left a runt ck_ctl pulse as rst_n rose.
- The harmonic check probes twice, at P/2 - 2K and P/2 + 2K, because the master path's high time runs from about 0.4 to 0.7 T over the bands and input duties, which a single probe at n/3 cannot tell from 2T.
- The phase mapping runs over 40 logic cycles in its own block, because the first loop's single-cycle mapping was a 442-gate path. Its sums and remainders stay in carry-save form and turn binary five bits a cycle, because the flow maps every ripple bit to a full adder cell of about 1 ns at the slow corner.
- The fine line's base delay is about 2.0 ns at tt (99 ps a cell) and 2.7 ns at ss (scratch deck of the mux and fine line), about a period at 400 MHz. The replica path cancels it, but every path holds two edges in flight at once, so a new channel code reaches ck_out up to about 4.5 periods after the logic changes it (ss, loop bench of the four-band design): half a period to ch_load, up to a period to the register's capture on its path's edge, and the edges already inside the path.
- The lock count starts at the first reversal in tracking, not at the start of tracking, so that a short LOCKCNT does not declare lock while the master still slews from the end of acquisition (logic bench case preset_release on the fitted tt line).
- The period mean's serial product waits while a harmonic check runs, so P holds through the probes (logic bench case periodic_check on the fitted tt line).
- Each fine line has 20 unit cells, one select a cell, in place of 32 cells in binary groups. Twenty is the fewest whose span is at least 1.2 times band 1's coarse cell at every corner and crossing (ss at 1.71 V and -40 C sets it, with 8.5 ps to spare), and the four lines took 2.25 mW of 7.79 mW at 32 cells. The holding register decodes the 5-bit code into the 20 thermometer selects after its latches, so the line stays one cell arrayed, and an edge caught by a code change lands between the old and the new delay (`doc/notes/line_blocks.md`).
- Each holding register is clocked by its own tap mux (the mux's `tick` output) rather than by the fine line's output, and it holds the mux output high from just after the selected tap has risen until the new select has settled, timed from a copy of its slowest select path. Only rising edges are used downstream, so a tap change can no longer pulse the path. The walk's tap changes once pulsed the reset mux for 246 ps and left ck_out high for 12.4% of the period in one cycle (`doc/notes/tap_changes.md`).
- Each holding register latches its 20 fine selects again in a second rank, closed while the register writes and opened when the write ends, so each select moves once, from its old level to its new one. Without it the five fine bits settled at different moments (a 1 is written faster than a 0), the decoded code passed through a third code (7 to 8 through 15 for 100 to 260 ps), and a one-step fine change in lock gave 168 ps of period jitter at tt against 50 (`doc/notes/line_blocks.md`). The rank adds 184 transistors a register.
- The RS-latch combiner has an enable, `ck_en`, which the logic raises with the channel's first load of mapped codes. Until then ck_out is held low and set pulses are blocked, so the combiner no longer fights itself while set and reset both sit at tap 0 after reset.
- The output buffer's third stage is smaller (5.6 and 11.2 um) and its last pfet 73 um, so that its rise less fall stays within 10 ps over the corners and crossings, where the previous taper reached +20 ps at ss and -40 C.
- The loop bench's transistor run starts from 0 V with the supplies ramped over 100 ps and the reset after them, because at some codes (350 MHz at tt) ngspice found no operating point for the deck. The top level `distal` ties one supply to `distal_core`, which carries a supply for each block type, so the run reads the power of each.

## Design notes

- `doc/design_review.rst` holds the review of the plan, the review of the first loop and the review of the logic and model work, with the test or run that covers each finding.
- `doc/notes/` holds a short note for each design failure met, with its cause and fix, and the simulator study (`convergence.md`).

## Files

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `master.sp`, `channel.sp` and `distal.sp`, which include no leaf file |
| `rtl/` | `distal_logic` (top), `distal_ctrl` and `phase_map` |
| `flow/` | the flow's configuration and SDC, the OpenROAD scripts of the flow bench and its tracking testbench |
| `benches/` | deck files, the loop, model and settle benches, the cocotb glue around the edge model (`closed_loop.py`), the d_cosim register sequences, `simulator.inc` (the step limit) and the configurations outside CI (`long.toml`, `crossings.toml`) |
| `model/` | the edge-by-edge model (`edge.py`) and its fit to the line and detector decks (`fit.py`) |
| `measurement/` | crossings, periods, skews and power from ngspice output, the wrdata reader, the ngspice runner and the flow's report readers |
| `tests/` | unit tests (pytest), the logic testbench (`tests/logic`, cocotb under Icarus), test inputs (`tests/cases`) and the logic fault (`tests/faults`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
