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

Every figure below is from the schematic (no block is drawn yet) on the converged simulator options, and the run that made it is named in the last column. Rows that are not met, or whose bench does not run in CI, stand on the pending list (`signoff/pending`) with their reasons.

The loop rows below are from `signoff run signoff/distal.toml` in a clean clone of commit f65ab51 (a CI run of this release, `.ci/run` with an empty HOME, SIGNOFF OPEN, exit 0, 74 minutes on 8 cores with three jobs), loop bench at 400 MHz: the line run and the transistor run on the schematic, the settling run in Icarus around the edge model fitted to that line run. The coarse bench, the logic bench and the fault passed in the same run. The CI run before it (commit d19e68f) had stopped the transistor run at ff at the bench's 60-minute bound, and the next one did not finish inside two hours: at ff_n40C_1v89 the deck's operating point failed every method and fell into ngspice's slow transient search. Every configuration now gives each node 1e12 ohm to ground, and the tt and ss loop figures moved by at most 0.1 ps from the run before (`doc/notes/loop.md`).

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 |
| start_error_ps (lock_start_error) | at least 100 | 151.9 | 156.5 | 152.6 |
| quarter_error_ps (quarter_shift) | at most 50 | 3.4 | 3.8 | 2.7 |
| period_jitter_pp_ps (period_jitter), noiseless | at most 50 | 2.1 | 2.5 | 1.7 |
| power_mw (power) | at most 8 at tt | 7.24 | 6.03 | 9.33 |
| edge_errors (output_edges, project row) | 0 | 0 | 0 | 0 |

| Loop bench step | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| line run: band, coarse step (ps), fine step (ps), K | 0, 76.3, 10.06, 7.58 | 0, 98.7, 14.46, 6.83 | 0, 57.9, 7.17, 8.08 |
| preset codes, predicted error (ps) | (29, 14), -152 | (20, 26), -157 | (40, 5), -153 |
| settling run: lock after release (logic cycles), channel applications, lock codes | 33, 4, (29, 30) | 30, 4, (21, 31) | 47, 5, (40, 27) |
| transistor run: master from the replica edge (ps) | 9.9 | 14.8 | 5.0 |
| transistor run: time points, seconds | 15,908, 3,007 | 15,891, 2,826 | 17,601, 3,274 |

The loop bench ran at tt at five reference frequencies (`signoff sim signoff/distal.toml loop --corner tt_027C_1v80 --at frequency_mhz=F`, each frequency as its own run, schematic, outside CI; `make loop-sweep` runs the same five in one command). The 400 MHz column is the CI run above. The other runs used a clean clone of the commit named in the table. The loop bench's line-run fix of commit 6ef1774 (`doc/notes/loop.md`) changes no figure at 200, 250 or 400 MHz, because at 200 and 250 MHz no path is longer than a period and at 400 MHz the settling run gave the same codes with and without it.

| Figure (tt_027C_1v80) | 200 MHz | 250 MHz | 300 MHz | 350 MHz | 400 MHz |
|---|---|---|---|---|---|
| commit of the run | f65ab51 | f65ab51 | 6ef1774 | 6ef1774 | f65ab51 |
| band, coarse step (ps), K | 1, 125.7, 12.48 | 0, 76.3, 7.58 | 0, 76.3, 7.58 | 0, 76.3, 7.58 | 0, 76.3, 7.58 |
| preset codes | (37, 20) | (50, 4) | (41, 6) | (35, 4) | (29, 14) |
| settling run: lock after release (logic cycles), channel applications | 37, 6 | 37, 6 | 37, 5 | 33, 5 | 33, 4 |
| lock codes | (38, 23) | (50, 19) | (41, 21) | (35, 20) | (29, 30) |
| locked | no figure | 1 | 1 | 1 | 1 |
| start_error_ps | no figure | 150.5 | 150.2 | 151.8 | 151.9 |
| quarter_error_ps | no figure | 1.2 | 2.1 | 1.5 | 3.4 |
| period_jitter_pp_ps, noiseless | no figure | 2.1 | 2.1 | 2.1 | 2.1 |
| power_mw | no figure | 5.83 | 6.48 | 6.93 | 7.24 |
| edge_errors | no figure | 0 | 0 | 0 | 0 |
| transistor run: master from the replica edge (ps) | no figure | -1.1 | -0.3 | 8.8 | 9.9 |
| transistor run: time points, seconds | no figure | 30,091, 6,318 | 23,141, 4,941 | 19,889, 4,324 | 15,908, 3,007 |

Every frequency whose run finished locked, in band 0 from 250 to 400 MHz. At 200 MHz the bench picked band 1, since band 0 cannot reach the period by n = 60, and its settling run locked; its transistor run (185 ns of simulated time) was stopped by the bench's own 120-minute bound on that run, beside three other transistor decks, so that column has no transistor figure (pending row loop_sweep_200). The power falls less than in proportion to the frequency. The energy a cycle is 23.3 pJ at 250 MHz, 21.6 pJ at 300 MHz, 19.8 pJ at 350 MHz and 18.1 pJ at 400 MHz, and the transistor run enables 7, 6, 5 and 4 groups of the coarse line at those frequencies, since the lock code and the channel's codes sit higher at longer periods. Failures met on the way, none of them in the circuit:

- 300 MHz, first run (commit f65ab51): the bench stopped after its line run, because the line run folded the replica path's delay into one period and the edge model refused it. Mended in commit 6ef1774 and rerun (the column above).
- 350 MHz, first run (commit f65ab51): stopped during its transistor run once the fold was found, since its line run had folded both path delays. Rerun on commit 6ef1774 (the column above).
- 200 MHz, first attempt: its line run was stopped by the kernel when the machine ran out of memory beside the CI run and two scratch decks. Rerun from the start (the column above), and stopped at the bound as above.

The previous release's CI run lost ck_out at ss and ff a few cycles after the last step of the word walk. The cause was the bench: past the last row of its data file ngspice's filesource drives every code to 0, and at ss and ff a holding register was still writing then, took a code with no tap, and its path stopped. With that mended, a run of the loop bench at ss (`signoff sim signoff/distal.toml loop --corner ss_125C_1v71`, schematic) gave a period jitter of 188 ps, because its second window began while the output was still taking the last code; the channel takes a new code up to about 4.5 periods after the change at ss, and the window now starts six periods after the last step (`doc/notes/loop.md`). Neither change touches the circuit.

Against the previous release's CI run at tt (previous coarse cell, bypass on), the quarter error moved from 2.1 to 3.4 ps, the period jitter stayed at 2.1 ps and the power rose from 6.89 to 7.24 mW, about the 13% more energy a cell of the mirrored coarse cell.

The plot `doc/plots/lock_transient_tt_027C_1v80.png` is the settling run of the CI run of commit f65ab51 at tt, the RTL in Icarus around the edge model fitted to that run's line run (model), with the transistor run's master error at the lock codes as a line (schematic). The two excursions of about 1 ns after the release are the harmonic check's probes at P/2 - 2K and P/2 + 2K. A transistor lock transient waits for a finished whole-loop run.

The logic bench in the same run gave failures = 0 and reset_unknown_outputs = 0 (30 cases).

The line bench ran at each corner on this release, each run made by `signoff sim benches/long.toml line --corner CORNER` (`benches/line.sp` with `benches/line_post.py`, schematic, converged options, device bypass off). The rows range_low (at most 200 MHz), range_high (at least 400 MHz) and band_overlap (at least 10%) hold at every corner by these runs, and stand on the pending list only because the bench runs outside CI.

| Figure (line bench, tt_027C_1v80, schematic) | Band 0 | Band 1 | Band 2 | Band 3 | Whole line |
|---|---|---|---|---|---|
| Locked range, n = 60 to n = 20 at fine 0 (MHz) | 218.8 to 657.1 | 132.7 to 398.4 | 81.8 to 245.8 | 50.8 to 152.6 | 50.8 to 657.1 |
| Coarse cell (ps) | 76.3 | 125.6 | 203.9 | 328.8 | |
| Rise-fall difference a cell (ps) | 0.10 | 0.22 | 0.02 | -0.06 | |
| H at n = 20 and n = 60, 40% input (% of the band's period) | 50.6, 44.5 | 46.4, 42.7 | 44.2, 41.8 | 42.8, 41.2 | |
| H at n = 20 and n = 60, 60% input (% of the band's period) | 70.7, 64.6 | 66.5, 62.7 | 64.2, 61.8 | 62.8, 61.2 | |
| Least overlap of adjacent bands (%) | | | | | 67.6 |
| Fine step, code 16 and all 32 cells heavy (ps) | | | | | 9.86, 10.02 |

| Figure (line bench, ss_125C_1v71, schematic) | Band 0 | Band 1 | Band 2 | Band 3 | Whole line |
|---|---|---|---|---|---|
| Locked range, n = 60 to n = 20 at fine 0 (MHz) | 169.7 to 507.7 | 101.2 to 303.7 | 60.1 to 180.5 | 36.1 to 108.7 | 36.1 to 507.7 |
| Coarse cell (ps) | 99.3 | 165.2 | 278.0 | 462.1 | |
| Rise-fall difference a cell (ps) | -0.84 | -0.57 | -0.68 | -0.86 | |
| H at n = 20 and n = 60, 40% input (% of the band's period) | 72.2, 52.3 | 59.2, 47.3 | 51.5, 44.4 | 47.1, 42.7 | |
| H at n = 20 and n = 60, 60% input (% of the band's period) | 92.3, 72.5 | 79.3, 67.4 | 71.6, 64.5 | 67.1, 62.8 | |
| Least overlap of adjacent bands (%) | | | | | 65.9 |
| Fine step, code 16 and all 32 cells heavy (ps) | | | | | 14.22, 14.40 |

| Figure (line bench, ff_n40C_1v89, schematic) | Band 0 | Band 1 | Band 2 | Band 3 | Whole line |
|---|---|---|---|---|---|
| Locked range, n = 60 to n = 20 at fine 0 (MHz) | 288.3 to 865.5 | 182.8 to 548.6 | 117.2 to 352.0 | 74.5 to 224.0 | 74.5 to 865.5 |
| Coarse cell (ps) | 57.7 | 91.0 | 142.2 | 223.8 | |
| Rise-fall difference a cell (ps) | 0.56 | 0.57 | 0.39 | 0.34 | |
| H at n = 20 and n = 60, 40% input (% of the band's period) | 31.5, 37.6 | 34.7, 38.5 | 36.9, 39.2 | 38.2, 39.6 | |
| H at n = 20 and n = 60, 60% input (% of the band's period) | 51.5, 57.7 | 54.8, 58.6 | 56.9, 59.3 | 58.2, 59.6 | |
| Least overlap of adjacent bands (%) | | | | | 71.2 |
| Fine step, code 16 and all 32 cells heavy (ps) | | | | | 6.97, 7.13 |

The rise-fall difference is the coarse cell's own, now within 0.9 ps a cell in every band at every corner. The previous coarse cell narrowed the high pulse by 25 to 36 ps a cell in bands 1 to 3 at ss and lost the edge in band 1 at 40% input, so its line run at ss gave no figure, and its run at ff gave none either because device bypass let the deck's operating point settle on a false solution (`doc/notes/line_blocks.md`, `doc/notes/convergence.md`). The coarse bench in CI keeps the rise-fall difference as the project's row coarse_rise_fall.

At ss the master path's high time at n = 20 is 92.3% of the period from a 60% input, which leaves a low time of about 190 ps at 400 MHz. The coarse cells add about 17 ps of it over 20 cells. A scratch deck of the master path alone at ss (receiver, 20 coarse cells, one tap mux, the fine line at code 0; schematic, not committed, `doc/notes/line_blocks.md`) puts 525 ps of the stretch in the tap mux, whose levels were sized for rising taps alone, 88 ps in the fine line and 24 ps in the receiver and coarse cells. At tt and ff the same deck gives the mux 375 and 263 ps, and the fine line narrows the pulse there. That is just past the harmonic check's range, which tells a lock at 2T from one at T for H up to T less two coarse cells (92.1% here). The band search finds the lock at T first in band 0, so the check only guards, but at this corner and input duty it has no margin left (pending row harmonic_check_high_time).

The detector bench gave an offset of -1.00, -1.50 and -0.50 ps and an aperture of 0.48, 0.77 and 0.51 ps at tt, ss and ff (`signoff sim benches/long.toml detector`, schematic, runs made with device bypass on, which moves no transient figure of note). Its figures at the crossings are in `doc/notes/crossings.md`.

The cold starts of the logic bench (RTL in Icarus around the edge model) lock within these reference cycles, against 1,200. Each line is fitted to the line run above and the detector run at its corner (`tests/cases/line_CORNER.json`, generated by `python3 -m model.fit` from the runs named in it). Logic bench of this release (`python3 tests/logic/run.py`; its cases draw no random input), all 30 cases passing:

| Line | 200 MHz | 236 MHz | 300 MHz | 400 MHz |
|---|---|---|---|---|
| tt, fitted (76.3 ps coarse in band 0, 10.03 ps fine) | 762, band 1 | 670, band 0 | 634, band 0 | 646, band 0 |
| ss, fitted (98.7 ps, 14.42 ps) | 670, band 0 | 646, band 0 | 634, band 0 | 602, band 0 |
| ff, fitted (57.9 ps, 7.15 ps) | 822, band 1 | 786, band 1 | 694, band 0 | 630, band 0 |

The row cold_lock needs these counts from the model bench, which refits the line at its corner and runs three seeded start states at each frequency. It runs outside CI and has not finished a run on this design. The resettle after a 5% step (row model_agreement) comes from the settle bench, which has not finished a run either.

The logic is 2,685 generic cells (`synth -noabc`, `make rtl`) with a longest path of 47 gates, against about 1,500 cells in the plan's budget. Mapped onto sky130_fd_sc_hd at tt_025C_1v80 by Yosys (`synth`, `dfflibmap` and `abc` with that Liberty, one Yosys run on this release outside make and CI) it is 2,888 cells and 25,457 um2, 445 of them flip-flops. The flow, which is not built yet, will time it at 10 ns.

The whole loop as one deck (`make loop-whole`) has not finished a run on the converged options. It simulates about 2 ns a minute at tt, so it needs three to four hours, and two runs of the previous release were stopped when the machine ran out of memory beside other runs. The first loop's diagnostic run locked at (31, 29) (`doc/notes/loop.md`).

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (read `signoff help`). `signoff run signoff/distal.toml` runs the benches of that configuration at the typical, slow and fast corners of `signoff/distal.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. While rows stand on the pending list (`signoff/pending`) the run ends in SIGNOFF OPEN, and no release is cut.

The benches that take longer than CI allows at the converged simulator options (line, detector, model and settle) are in `benches/long.toml`, a configuration outside `signoff/` that includes the same locked limits. Their rows stand on the pending list with that reason, and `make long BENCH=... CORNER=...` runs them one at a time.

## Set-up and use

The EDA tools (ngspice 45, Icarus Verilog 13, Yosys, `signoff`) and the SKY130 kit under `$PDK_ROOT` come with the machine. The Python packages come from PyPI:

```
make setup     # numpy, matplotlib, pytest, cocotb
make loop      # the loop bench at tt_027C_1v80, with doc/plots/lock_transient_tt_027C_1v80.png
make test      # builds the logic, runs the unit tests, then signoff run signoff/distal.toml
```

| Target | What it runs | Where |
|---|---|---|
| `make loop CORNER=...` | the loop bench at one corner | outside CI, also part of `make test` |
| `make loop-sweep` | the loop bench at tt over 200, 250, 300, 350 and 400 MHz | outside CI |
| `make loop-whole` | the whole closed loop on transistors as one deck, three to four hours | outside CI |
| `make long BENCH=line CORNER=...` | a bench of `benches/long.toml` (line, detector, model, settle) at one corner | outside CI |
| `make convergence` | the master path's offset and fine step under four simulator settings | outside CI |
| `make crossings` | the line and detector decks at the crossings of the specification's ranges | outside CI |
| `make test` | logic build and synthesis, unit tests, `signoff run` | CI |

## Ports

The top level is the subcircuit `distal` in `spice/distal.sp`, and its logic is `distal_logic` in `rtl/distal_logic.sv`.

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
| m_lo0..7, m_hi0..7, m_f0..4 | in | master tap (one-hot groups, tap 8i+j) and fine code |
| s_lo0..7, s_hi0..7, s_f0..4 | in | set path tap and fine code |
| r_lo0..7, r_hi0..7, r_f0..4 | in | reset path tap and fine code |
| m_load, ch_load | in | load enables of the master and channel holding registers |
| cal | in | replica fine line all heavy, for the calibration |

## Registers

Register access is synchronous to ck_ctl through reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0] and reg_rdata[7:0]. Read data appears one cycle after the read.

| Addr | Register | Reset | Contents |
|---|---|---|---|
| 0 | CTRL | 0x00 | [0] enable, [1] restart (clears itself), [2] manual, [3] hold |
| 1 | PHASE | 0x00 | phase word w, the shift in 1/256 of a period |
| 2 | STATUS | state 0 | [0] locked, [1] lost (sticky, write 1 to clear), [2] cal_fail, [7:4] state |
| 3 | BAND | 0 | band in use, 0 or 1 |
| 4 | COARSE | 32 | master coarse code |
| 5 | FINE | 16 | master fine code |
| 6, 7 | KCAL | 7.0 | fine steps per coarse cell, 6.6 fixed point (low byte, then high nibble) |
| 8 | LOCKCNT | 16 | decisions in the lock window before locked is set |

In manual mode BAND to KCAL take writes and set the loop's codes directly. The states are 0 reset, 1 wait, 2 band search, 3 harmonic check, 4 acquire, 5 track, 6 calibrate and 7 error.

## Operation

After reset and an enable write the logic waits 16 logic cycles and then searches the bands from the lightest. In each band the master starts at n = 20 with fine 0 and steps up in strides of 4, then back one at a time to the first UP to DOWN change after an UP. DOWN readings before the first UP are passed over, because below T - H the detector reads toward the stable point at zero delay. A band with no change by n = 59 hands over to the next heavier one, and no band at all is an error.

The harmonic check probes the master at P/2 - 2K and at P/2 + 2K fine steps, where P = n K + F is the lock delay in fine steps. A lock at 2T reads UP then DOWN, which a lock at T can never read, whatever the master path's high time H between two cells and T - 2 cells. The check runs before lock and every 256 logic cycles in tracking, and during a probe the P average, the remap, the lock window, the run length and the range check are frozen, so the channel and the loss rule never see it.

The counter acquires in steps of 4 fine codes until the first reversal and then tracks one code at a time after four equal decisions, so the master dithers by one step. A decision reaches the counter three logic cycles after a code change, because the line settles and then passes a two-flop synchroniser. A fine code that leaves 0 to 31 carries into the coarse code by round(K), never by the span.

The calibration raises `cal`, which delays the replica by the 32 heavy cells of its fine line, relocks the master by successive approximation at (n2, F2) and takes K = (32 + F1 - F2) / (n2 - n1) to 6 fractional bits, averaged over 16 decisions. The master then returns to (n1, F1). A relock that leaves the fine range, or a K below 2, sets cal_fail, and the band's nominal K is kept (7.0 in band 0 and 14.7 in band 1, 2.1 times more, the coarse bench's band ratio at tt).

Locked is set after LOCKCNT decisions within two fine steps of the position where tracking began, counted from the first reversal of the decisions in tracking, since acquisition can end up to four steps past lock. Lost is set when the decisions show no reversal for 512 decisions while locked, when the coarse code leaves 16 to 63, or when the harmonic check finds 2T, and the loop restarts from the band search unless hold or manual is set. A release from manual mode runs the harmonic check and acquires from the preset codes with the preset K, without a band search or calibration.

The set path takes u = w P / 256 with the coarse tap floor(u/K) and the fine code round(u - kK). The reset path starts from the set path's realised delay kK + f, adds the unrounded P/2 and rounds only its own fine code, so the two paths share one rounding. The mapper (`rtl/phase_map.sv`) computes this over 25 logic cycles with one adder and one subtractor, one quotient bit a cycle. A word write walks the channel in steps of at most 32 fine codes, and the channel is remapped when the ideal code moves by 0.75 of a step or P by 1.5 steps. Each change is loaded by ch_load a cycle after the codes settle. The line enables cover every tap that a holding register may still select until one cycle after ch_load, so a path never loses its edges while its register waits to load.
## Runs

Every timing deck runs with a 5 ps step limit, the default truncation tolerance and device bypass off, and every node has 1e12 ohm to ground so that the operating point is found at ff_n40C_1v89, where nodes that only off transistors reach have next to no conductance. The first loop's options (trtol=15, 25 ps) put the master path's offset 54 ps short of converged and the fine step 6% long. In this release's run of the convergence bench at tt (variants 3 and 4, schematic) halving the chosen step limit and trtol moved the offset by 1.77 ps and the fine step by 0.004 ps, inside the 2 ps aim. With bypass on, the previous release's run had moved the offset by 3.1 ps, because the error that bypass adds does not shrink with the step (`doc/notes/convergence.md`). Every figure of this release was measured on these options, apart from the detector runs, which ran with bypass on.

The loop bench (`benches/loop.py`) runs three simulations at each corner:

1. The line run (`benches/loop_line.sp`). The master coarse line with every tap loaded by the channel's muxes, the master and replica paths at tap 32 and two fine lines, on transistors for 8 reference cycles. It gives the tap delays, the master-to-replica offset, the replica delay, the fine step and the master path's high time, which set the edge model for the band that takes the period, the preset codes about 150 ps early of lock, and K.
2. The settling run. The logic in Icarus (cocotb) closes the loop around that edge model (`benches/loop_settling.py`, `benches/closed_loop.py`). It is preset in manual mode, released, and must lock and hold lock for 16 logic cycles. It then writes word 64 and records every channel code that the logic applies.
3. The transistor run (`benches/loop_locked.sp`). Every analog block on transistors, with no logic. The master is held at the settling run's lock codes, and the channel follows the recorded codes from word 0 to word 64 with ch_load pulses as the logic gives them, from a data file whose last row holds the last codes to the end of the run.

The figure `locked` is 1 when the settling run locks and holds lock, and the transistor run shows the right count and a correction of the right sign: the master path is one period behind the replica within one fine step and 5 ps, and the detector's decisions push toward lock. `start_error_ps` is from the settling run. The quarter error, the period jitter and the power are from the transistor run, over five whole cycles at word 0 and five at word 64 from six periods after the last step of the walk, and the power over the word-0 cycles. `edge_errors` counts the output edges missing or extra against the reference over the whole transistor run, word walk included. This is the specification's two-run form, since the whole loop as one deck takes three to four hours a corner on converged options.

The coarse bench (`benches/coarse.sp`) runs a chain of 26 coarse cells, each tap loaded by four unselected mux inputs and the next cell, in each band at its own period, and prints the delay a cell, the band ratios and the magnitude of the rise less fall delay a cell. That last figure is the project's row coarse_rise_fall (at most 3 ps), since a larger one narrows or widens the high pulse down the line.

The line, detector, model and settle benches rerun their decks themselves at their corner, because benches share no results.

- `line` (`benches/line.sp`, `benches/line_post.py`) runs each band at its own period from 40% and 60% input duty and gives the band edges at n = 20 and n = 60 with fine 0, the overlap of adjacent bands, the master path's high time at both ends of each band and the rise-fall difference a cell.
- `detector` (`benches/detector.sp`, `benches/detector_post.py`) sweeps d across clk at the detector in both directions and gives its offset and aperture.
- `model` (`benches/model.py`) fits the edge model (`model/fit.py`) from both decks and runs twelve cold starts of the RTL around it, at 200, 236, 300 and 400 MHz from three seeded start states each, and prints the worst count.
- `settle` (`benches/settle.py`, `benches/settle.sp`) steps the reference period by 5% under the master loop on transistors with the RTL in d_cosim, and under the RTL around the fitted model, and compares the resettle times.

The logic bench (`tests/logic`) closes the RTL's loops around the edge model in 30 cases, among them cold starts at four frequencies on each corner's line, the harmonic check with H at 0.25 T and 0.85 T at T and at 2T, word 124 then 0, a calibration that cannot succeed, 5% period steps each way and the reference stopping. It also runs the Icarus reset test.

## Changes from the plan

- Every holding register (`code_reg`) resets to tap 0 and fine 0. It is clocked by its own path's output, so a power-up code that selects no tap would never clock in a better one.
- The master holding register loads on every edge (m_load held high). The channel's registers load only while ch_load is high, and the logic raises ch_load a full cycle after it changes the codes, so a path edge never writes a half-changed code.
- Loss of lock is a run of 512 decisions without a reversal, not a distance of 8 steps from the locked code, so normal tracking of a 5% period step does not restart the clock.
- The coarse cell runs at about 77 ps a cell in band 0 at tt, against a plan of 31 to 40 ps, and spreads 1.7 to 1 over the corners rather than 3 to 1. The search window is therefore 20 to 59, so that 400 MHz at ss still falls in band 0.
- An unused band capacitor has its plate tied to the cell node through a minimum pfet, so it holds no charge and never floats below ground. The first loop's plates on an off nfet pumped below ground for about eight cycles and lost pulses.
- The coarse cell is two identical NAND2 stages, and the band capacitor is split in halves on the two stage outputs. Every edge then passes one stack pull-down and one pfet pull-up on equal loads, so the n/p ratio cancels at every corner. The previous cell, an enable NAND2 driving an inverter with the whole band load on the NAND2's output, narrowed a high pulse by 25 to 36 ps a cell in bands 1 to 3 at ss and lost the edge in band 1 (`doc/notes/line_blocks.md`).
- ck_ref must run over at least two edges while rst_n is low, because div4 clears its flip-flops on its clock. A shorter reset left a runt ck_ctl pulse as rst_n rose.
- The harmonic check probes twice, at P/2 - 2K and P/2 + 2K, because the master path's high time runs from about 0.4 to 0.7 T over the bands and input duties, which a single probe at n/3 cannot tell from 2T.
- The phase mapping runs over 25 logic cycles in its own block, because the first loop's single-cycle mapping was a 442-gate path.
- The fine line's base delay is about 3.2 ns at tt (100 ps a cell) and 4.3 ns at ss, longer than a period at 400 MHz. The replica path cancels it, but every path holds two edges in flight at once, so a new channel code reaches ck_out up to about 4.5 periods after the logic changes it (ss, loop bench): half a period to ch_load, up to a period to the register's capture on its path's edge, and the edges already inside the path.
- The lock count starts at the first reversal in tracking, not at the start of tracking, so that a short LOCKCNT does not declare lock while the master still slews from the end of acquisition (logic bench case preset_release on the fitted tt line).
- The period mean's serial product waits while a harmonic check runs, so P holds through the probes (logic bench case periodic_check on the fitted tt line).

## Design notes

- `doc/design_review.rst` holds the review of the plan and the review of the first loop, with the test or run that covers each finding.
- `doc/notes/` holds a short note for each design failure met, with its cause and fix, and the simulator study (`convergence.md`).

## Files

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `master.sp`, `channel.sp` and `distal.sp`, which include no leaf file |
| `rtl/` | `distal_logic` (top), `distal_ctrl`, `phase_map` and `tap_decode` |
| `benches/` | deck files, the loop, model and settle benches, the cocotb glue around the edge model (`closed_loop.py`), the d_cosim register sequences, `simulator.inc` (the step limit) and the configurations outside CI (`long.toml`, `crossings.toml`) |
| `model/` | the edge-by-edge model (`edge.py`) and its fit to the line and detector decks (`fit.py`) |
| `measurement/` | crossings, periods, skews and power from ngspice output, the wrdata reader and the ngspice runner |
| `tests/` | unit tests (pytest), the logic testbench (`tests/logic`, cocotb under Icarus), test inputs (`tests/cases`) and the logic fault (`tests/faults`) |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
