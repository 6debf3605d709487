# Edge model and cold start

The edge model (`model/edge.py`) stands in for the master loop's analog part when the logic runs under Icarus. It follows every reference edge through the coarse line, the master and replica paths and the detector, and hands the logic the detector's decisions at the times the replica edges reach the detector. The logic's cocotb benches reach it through `benches/closed_loop.py`, which drives ck_ctl and `early` and reads the codes the logic drives.

## Model

A reference edge at t reaches the detector on the replica path at t + replica_ps, plus cal_ps while cal is high. On the master path it arrives offset_ps + taps_ps[band, n] + fine_ps[f] later than on the replica path, so the master locks when that sum is one period. The master path's output stays high for

H = duty T + high_base_ps + n high_cell_ps[band]

and the detector reads early (the master needs more delay) when the master output is high at the replica edge, less detector_offset_ps. Inside half the aperture of a flip point the decision is drawn from a seeded generator.

Each path is a tap mux and a 32-cell fine line. The model keeps the events that matter to the logic when codes move:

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

`model/fit.py` takes every parameter from the line deck (`benches/line.sp`) and the detector deck (`benches/detector.sp`), which the bench reruns at its own corner. The rules are in the fit's docstring. Three of them need a reason:

- The master path at n = 20 leads the replica by 15 ps less than the tap delay in band 0 at tt, 11 ps in band 1 and 7 ps in band 2. The mux passes a tap edge at a speed that follows the band, so we keep offset_ps from band 0 and add each heavier band's excess to its taps 1 to 63. The model's master path at n = 20 then matches the deck in every band.
- The decks drive no fine code but 16 (a channel path at tap 0) and all heavy (a replica copy with cal high). We take the fine line as linear through code 0 with the least-squares slope of those two points. At tt they give 9.91 and 10.07 ps a step.
- The reference edge of the model is ck_in. ck_ctl is taken to change at the same moment, so the div4 delay is left out of the decision timing.

The logic bench's fitted lines in `tests/cases/line_CORNER.json` are generated files: `python3 -m model.fit FOLDER VDD SOURCE OUTPUT` fits the data files of one line deck run and one detector deck run, gathered in FOLDER, and writes the JSON with SOURCE, the runs it came from, in its `source` field. The tt file comes from runs of `signoff sim benches/long.toml line` and `detector` at tt_027C_1v80 on this release's cells (schematic, converged options). A corner without a file runs on the line set from the first loop's figures, and the bench's log says which.

## Glue

`ClosedLoop(dut, parameters, period_ps)` runs the reference as a coroutine, toggles ck_ctl on every second reference edge as div4 does, reads the codes after each edge and writes `early` at the decision times. The decision times are exact to 1 ps, because the model resolves each edge's decisions up to one period ahead, which the driven codes hold for. `set_period`, `stop` and `resume` act on the reference, and ck_ctl stops with it. Register access (`write`, `read`) drives on the falling edge of ck_ctl.

## Cold start bench

The bench `model` reruns the line and detector decks at its corner, fits the model's parameters (`model/fit.py`) and runs twelve cold starts of `distal_logic` under Icarus: 200, 236, 300 and 400 MHz, each from three start states. A cold start is a power-on reset released at a random phase of the reference, an enable write a random number of logic cycles later with no preset, and a random first detector output and detector seed. The count runs in reference cycles from the logic clock edge that takes the enable write to the edge where locked is first seen. A run passes when it locks within 3,000 reference cycles, holds lock for 300 logic cycles (past one periodic harmonic check) and ends within a quarter period of a one-period delay, so a lock at 2T counts as a miss. The bench prints `cold_lock_cycles`, the worst of the twelve, and 3,001 for a run that misses.

## Failures met

- The first fit took the code-16 step from the channel path at tap 0 less the channel path's offset at n = 60. That offset holds the band-dependent mux speed of a coarse tap, so the step came out 11.1 ps in band 0 and 10.6 ps in band 2. The code-16 path and the replica both select tap 0, so their difference is taken as it stands (9.91 ps a step in every band).
- The line and detector decks print `rusage time` alone, and the ngspice runner of the measurement package then reports no transient accounting after a clean run. The fit accepts that one complaint and sums the analysis times of the log, while every other fault of the run still fails the bench.
