# Edge model and cold start

The edge model (`model/edge.py`) stands in for the master loop's analog part when the logic runs under Icarus. It follows every reference edge through the coarse line, the master and replica paths and the detector, and hands the logic the detector's decisions at the times the replica edges reach the detector. The logic's cocotb benches reach it through `benches/closed_loop.py`, which drives ck_ctl and `early` and reads the codes the logic drives.

## Model

A reference edge at t reaches the detector on the replica path at t + replica_ps, plus cal_ps while cal is high. On the master path it arrives offset_ps + taps_ps[band, n] + fine_ps[f] later than on the replica path, so the master locks when that sum is one period. The master path's output stays high for

H = duty T + high_base_ps + n high_cell_ps[band]

and the detector reads early (the master needs more delay) when the master output is high at the replica edge, less detector_offset_ps. Inside half the aperture of a flip point the decision is drawn from a seeded generator.

Each path is a tap mux and a 20-cell fine line with thermometer selects. The model keeps the events that matter to the logic when codes move:

- The master holding register takes the driven codes on every rising edge of the master path's output. A code driven at one reference edge first reaches the edges that leave the mux after the next master edge, so a change is seen by the detector one to two periods after it is driven.
- A tap change switches the mux from one tap's waveform to the other's. An edge can be dropped, passed at the moment of the switch (new tap high, old tap low) or passed twice (a large step up).
- A fine code change meets the edges inside the fine line, and each takes the new code only in the cells it has not reached. The fine line is modelled with a thermometer select, cells 0 to f - 1 heavy.
- Coarse cells in a stopped group (line_en low) pass no edge, so a tap above them gives the master path no edges at all.
- The power-on reset holds the master register at tap 0 and fine 0, and div4 holds ck_ctl low.

What the model leaves out:

- A pulse cut short by a tap change keeps its full high time.
- A band change applies to reference edges that enter the line after it, not to edges already in the line.
- Tap waveforms are taken to be high for the master output's H.
- Supply and temperature drift, and random jitter.

## Fit

`model/fit.py` takes every parameter from two block decks that the bench runs at its own corner, so that no bench reruns the line deck. The loop and settle benches fit from the same decks.

- `benches/fit_coarse.sp` runs a 25-cell coarse chain in each band side by side, each from its own 50 ohm source and receiver with the loads of ck_in, and every tap loaded by the next cell and four unselected first-level mux inputs. It gives the cell delay of each band and the growth of the high time a cell.
- `benches/fit_path.sp` runs the master and replica paths, each from its own receiver through a 3-cell chain, the tap mux and the fine line into pd, with the register clock input and pd's next stage as loads. Ten reference cycles put the master at mux positions 0, 21, 42 and 63 at input duty 40 and 60%, with a vernier on its source, so that every cycle is decided near pd's flip. It runs twice, band 0 with every fine cell light and band 1 with every cell heavy.

What the model assumes from them:

- Tap n of a band is the chain's tap n less ck_in up to tap 24, continued at the cell delay of taps 8 to 24 beyond it.
- The master-to-replica offset is the difference of the two paths at position 0. A coarse edge passes the mux faster or slower than the receiver's edge (by -15.9 to -17.7 ps in band 0 and 2.2 to 4.1 ps in band 1 at tt), and that excess is measured at positions 21, 42 and 63, taken as linear between them and flat below 21.
- Delays come from 40% cycles that follow a 40% pulse, so they do not depend on the input duty. At ss the fine line passes a rising edge early when the low time before it is short (27 ps early after a 235 ps low), which the model leaves out: near lock at ss and 60% input the master runs about 1 to 4 ps early of the model.
- The high time is one line in n a band, with a base shared by the bands, plus a term a heavy fine cell (`high_fine_ps`), because the all-heavy fine line widens the pulse by 87 ps at tt, 44 ps at ss and 107 ps at ff.
- The detector is one flip point and one aperture for both duties, taken from the same cycles.
- The reference edge of the model is ck_in. ck_ctl is taken to change at the same moment, so the div4 delay is left out of the decision timing.

Both decks together cost 224 to 270 CPU-seconds a corner (the coarse deck 21 to 30 s at a 2.5 ps step limit, the path deck 203 to 240 s at 10 ps). The step limits come from the convergence check in `convergence.md`.

The logic bench's fitted lines in `tests/cases/line_CORNER.json` are generated files: `python3 -m model.fit FOLDER VDD SOURCE OUTPUT` fits the data files of one run of both decks, gathered in FOLDER, and writes the JSON with SOURCE, the run it came from, in its `source` field. The files of this release come from the model bench at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 on the 20-cell fine line and the holding register with thermometer fine selects (schematic).

## Glue

`ClosedLoop(dut, parameters, period_ps)` runs the reference as a coroutine, toggles ck_ctl on every second reference edge as div4 does, reads the codes after each edge and writes `early` at the decision times. The decision times are exact to 1 ps, because the model resolves each edge's decisions up to one period ahead, which the driven codes hold for. `set_period`, `stop` and `resume` act on the reference, and ck_ctl stops with it. Register access (`write`, `read`) drives on the falling edge of ck_ctl.

## Cold start bench

The bench `model` runs the two block decks at its corner, fits the model's parameters (`model/fit.py`) and runs twelve cold starts of `distal_logic` under Icarus: 200, 236, 300 and 400 MHz, each from three start states. A cold start is a power-on reset released at a random phase of the reference, an enable write a random number of logic cycles later with no preset, and a random first detector output and detector seed. The count runs in reference cycles from the logic clock edge that takes the enable write to the edge where locked is first seen. A run passes when it locks within 3,000 reference cycles, holds lock for 300 logic cycles (past one periodic harmonic check) and ends within a quarter period of a one-period delay, so a lock at 2T counts as a miss. The bench prints `cold_lock_cycles`, the worst of the twelve, and 3,001 for a run that misses.

## Failures met

- The first fit took the code-16 step from the channel path at tap 0 less the channel path's offset at n = 60. That offset holds the band-dependent mux speed of a coarse tap, so the step came out 11.1 ps in band 0 and 10.6 ps in band 2. The code-16 path and the replica both select tap 0, so their difference is taken as it stands (9.91 ps a step in every band).
- The line and detector decks print `rusage time` alone, and the ngspice runner of the measurement package then reports no transient accounting after a clean run. The fit accepts that one complaint and sums the analysis times of the log, while every other fault of the run still fails the bench.
- The first fit at ss took its delays from every cycle of the path deck and gave an offset of -9.1 ps, because the fine line passes a rising edge early after a short low time. Delays now come from 40% cycles that follow a 40% pulse, and the difference at 60% is kept among the fit's checks.
- A move of the master from tap 0 to a coarse position while the tap still carried the previous 60% pulse merged two pulses at ss in band 1. Such a move now follows a 40% pulse.
- With every fine cell heavy, a 60% input at 400 MHz and the master at position 63, the low pulse closed inside the fine line at ss (324 ps of low time at the mux output). The all-heavy run stays at 40%, since band 1 never runs at 400 MHz.
- A parameter named `limit` stops an ngspice deck from parsing, since it is also a function name in parameter expressions.
