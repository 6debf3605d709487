# Loop integration failures

These are the failures met while putting the blocks together into the master, channel and top levels and closing the loop in ngspice with the logic in d_cosim.

## Holding register could never load

The holding register of each path is clocked by that path's own output, so that codes change between the path's edges.
At power-up the latches hold an arbitrary code, and a code with no tap selected gives no edge to clock in a better one.
Fix: rst_n added to code_reg, which forces tap 0 and fine 0 while it is low, so the path runs from the first reference edge.

## Logic outputs stayed unknown

The first loop deck held rst_n low from time zero, and every output of the logic stayed X after the reset was released.
Icarus runs an asynchronous reset on the edge of rst_n, and a level that is low from the start has no edge, while ck_ctl is stopped by the same reset.
The loop deck now starts with rst_n high for 100 ps and then drops it, which the hardware's power-on reset also does.

## Coarse line lost its first pulses

In the line bench the first rising edges took 140 to 230 ps a cell against 74 ps later, and a pulse died near cell 30 in the first cycles.
The unused band capacitors hang from a plate whose nfet switch is off, and the first falling edges on the cell's internal node pull the plate below ground, where the switch's drain junction conducts and the capacitor loads the node on falling edges only.
After about eight reference cycles the plates have pumped up, the junctions stay off and rising and falling delays agree.
The line bench now times each cell on its last edge, and the loop run spends its first 30 reference cycles on the register preset anyway. The cell itself is still open: a switch between the node and the capacitor, with the capacitor's other plate at vss, would remove the effect.

## Simulation time

The first loop deck took 130 ms a time point with ngspice's default sparse solver, most of it in matrix factorisation of about 30,000 equations.
KLU cuts the factorisation by a factor of 20 and bypass saved another quarter, so the loop decks ran with `klu bypass=1` until bypass was found to give a false operating point at ff_n40C_1v89 (`doc/notes/convergence.md`). They now run with `klu bypass=0`.
A looser truncation tolerance (trtol of 15) with a 25 ps step limit halved the time points again, and moved a tap delay by 3 ps in 1.4 ns against the default.

## Closing the loop step by step

The loop was closed on behavioural blocks first, and transistor figures then replaced the behavioural ones. Each step below is a run that can be repeated, and the numbers are at tt_027C_1v80 and 400 MHz.

| Step | Line and detector | Start | Result |
|---|---|---|---|
| 1 | behavioural line of the logic testbench (36 ps coarse, 10 ps fine, K = 3.6), ideal detector | 120 ps early | locked after 17 logic cycles, dither of one step (case preset_lock) |
| 2 | line fitted to the transistor line bench (73.5 ps coarse, 10.63 ps fine, K = 6.92, master 14.7 ps faster than the replica at equal taps), ideal detector | 157 ps early at (28, 27) | locked after 17 logic cycles at (30, 27) and (30, 28), dithering between -8.4 and +2.2 ps (loop bench, settling run) |
| 3 | every block on transistors, codes held at step 2's lock | at (30, 27) | master 9.2 ps early of the replica edge against 8.4 ps predicted, detector early in every cycle (loop bench, transistor run) |

Step 2 moved the lock point from the plan's band and code to band 0 and n = 30, because the coarse cell is twice as slow as planned, and the acquisition then carried once, from (28, 31) to (29, 28). Step 3 moved the residual error by 0.8 ps, within the detector's measured offset.
The blocks were not swapped in one at a time inside one deck. The logic's loop dynamics come only from steps 1 and 2, and step 3 holds the codes.

## Whole loop against the two-run form

A run of the whole loop as one deck at tt, stopped unfinished at 320 ns, seemed to step past the two-run form's lock (30, 27) to (31, 30). A later run that wrote its waveforms every 20 ns locked at (31, 29), and the two-run form was the one in error.
The first loop's simulator options (trtol=15, 25 ps step limit) put the master path about 54 ps short over its 5.6 ns, and the line bench fitted the lock a few codes low. The whole loop's bridges forced short steps and came close to the converged figure.
On the converged options (5 ps step limit, `doc/notes/convergence.md`) the loop bench's line run at tt with the first loop's coarse cell put the preset 150 ps early at (31, 14), which is (31, 29) at lock, where the whole loop had locked.
The whole-loop deck now writes its waveforms every 20 ns, so a run cut short still shows its course. No run of it on the converged options has finished: at about 2 ns of simulated time a minute it needs three to four hours at tt, and two runs were stopped when the machine ran out of memory beside other runs.

## Transistor run lost its output in the word walk

The loop bench's transistor run held ch_load high and changed the channel's codes at arbitrary moments. In the first run on the converged options ck_out stopped for good at 44.5 ns, one cycle after the third code change.
A holding register wrote while its codes were changing and took a half-changed code that selects no tap, so its path gave no more edges to clock in a better one.
The run now drives ch_load as the logic does, low while the codes change and high for two periods from half a period later, and the code changes lie three periods apart. With a pulse of one period the output ran on, but the word-64 shift came out 306 ps short of a quarter, one walk step of four coarse cells, because a register missed its only chance to load.

## Transistor run lost its output at ss and ff

On the converged options the loop bench's transistor run stopped ck_out at ss (60 ns) and at ff (71.5 ns), a few cycles after the last step of the word walk, while the master held within a fine step of the replica.
A rerun of the ss deck that saved the holding registers showed the set register holding no tap at all after 54 ns: its last write pulse (0.7 ns long at ss) was still open when the walk's data file ran out at 53.8 ns, and past its last row ngspice's filesource drives every output to 0 (checked with a small deck on the same file). The register took the all-zero code and its path gave no more edges. At tt the write pulse is shorter and had closed before the file's end, so the tt run was not hit.
This was a fault of the bench, not of the channel. The walk's file now ends with a row at the end of the run that holds the last codes (benches/loop.py, write_walk, with a unit test).

## Period jitter at ss from a window placed too early

With the walk's file mended, the ss run (signoff sim at ss_125C_1v71, this release) locked and gave every figure, but a period jitter of 188.2 ps and a quarter error of 29.1 ps. A rerun that saved the channel's internal nodes showed the channel correct and slow to show a new code: ch_load rises half a period after the change, the holding register writes on its path's next rising edge (50.9 ns for a change at 47.5 ns), and the set path's fine line alone is 4.3 ns long at ss, so the edges already inside the path leave with the old codes and one or two leave half-changed. The output took the last code at 58.6 ns, 4.4 periods after the change, and the bench's second window began three periods after it and caught two edges of that transition (periods of 2,475 and 2,685 ps).
The transition of a deliberate word step is not locked jitter, so the bench now starts its second window six periods after the last step. The channel's latency from a code change to the output, up to about 4.5 periods at ss, is a figure of the channel for its datasheet.

## Transistor run past its bound at ff

- In the clean-clone CI run of commit d19e68f the loop bench's transistor run at ff_n40C_1v89 was stopped by the bench's own 60-minute bound on that run, so the ff rows gave no figure. tt took 2,543 s and ss 2,407 s in the same run.
- With device bypass off a run takes about 18% longer than before, the previous release's ff run had taken 42 minutes with bypass on, and a convergence run shared the machine.
- The bound on the transistor run is now 120 minutes.
- The next CI run of the project (commit 8ae8c2c, with the 120-minute bound) did not finish inside CI's two hours.
- Cause, found on a copy of the ff deck (runs outside the project, not committed): the operating point, not the step. ngspice printed that Newton, dynamic and true gmin stepping and source stepping all failed, and started its transient search for the operating point (by default 10 us of simulated time), which was still running after 12 minutes of one core. tt and ss, and the same deck with device bypass on, had found the point by gmin stepping. At -40 C the leakage is lowest, and nodes that only off transistors reach are left with next to no conductance.
- Fix: every node has 1e12 ohm to ground (ngspice's rshunt, in every configuration's simulator options). On the same deck gmin stepping then found the point in 2,511 iterations and 132 s. 1e12 ohm draws 2 pA at 1.89 V, against leakage of nanoamperes a gate and edge currents of milliamperes, so it moves no timing figure. The same deck started from zero node voltages (uic) also ran, at 201 s for its first 5 ns beside three other decks, but that form was not kept, since it starts the floating nodes at 0 V rather than at a solved point.
- The clean-clone CI run of commit f65ab51, which has the fix, ended SIGNOFF OPEN in 74 minutes. The transistor runs took 3,007 s at tt, 2,826 s at ss and 3,274 s at ff (17,601 time points), and every loop row was met at the three corners; the tt and ss figures moved by at most 0.1 ps from the run of commit d19e68f.

## Replica delay folded into one period

- The frequency sweep's run at 300 MHz (`signoff sim signoff/distal.toml loop --corner tt_027C_1v80 --at frequency_mhz=300`, commit f65ab51) stopped after its line run: the edge model refused a replica delay of 117 ps with a fine line of 3,214 ps at code 0.
- The line run timed each path from the last reference edge before the path's last edge, which folds a path longer than a period back into one period. The replica path is about 3,450 ps at tt, so at 300 MHz it folded to 117 ps, while the fine line's own delay (3,214 ps) did not fold. At 400 MHz both folded by one period, so their difference, the mux, came out right, but the settling run's model then held a fine line of 714 ps at tt, 1,758 ps at ss and 20 ps at ff, against 3,214, 4,258 and 2,520 ps.
- The line run now pairs each path edge with the source edge of the same rank (`path_delay` in `measurement/measure.py`, with its unit tests). Rerun on the line data of the CI run of commit f65ab51, the settling runs at 400 MHz gave the same lock cycle, start error and channel codes at tt, ss and ff as before, so that run's transistor figures stand. At 200 and 250 MHz no path folds, and the sweep's runs there are unchanged by the fix.

## Memory

Each SKY130 device instance keeps its own copy of the kit's model cards, about 1.5 MB, so a line deck holds about 5.5 GB and the channel deck about 5 GB. Runs that started beside each other ran the machine out of memory, and the kernel stopped the largest. On the two-band design the loop bench's transistor deck (5,985 transistors) peaks at 4.7 GB, the largest deck of CI, and `.ci/run` gives `signoff run` one job a core as far as the available memory holds 5 GB a job (four jobs on this machine's 8 cores and 20 GB free).

## Fit from block decks

The loop bench no longer runs its own line deck. It fits the edge model from the two block decks that the model bench runs (`model/fit.py`), and takes its preset and K from that fit. At tt the transistor run's master then sat 3.8 ps from the replica edge at the settling run's lock codes, against 9.9 ps with the line deck of the previous release, and 1.6 and 6.9 ps at ss and ff (CI run of this release, schematic). The bench costs 1,600 to 1,860 CPU-seconds a corner, of which the transistor run is 1,390 to 1,620.

## No operating point at 350 MHz

- In the frequency sweep the transistor run at 350 MHz failed at tt: ngspice found no operating point at its codes (master (40, 29), set path (11, 1), reset path (33, 3)). Newton, dynamic and true gmin stepping and source stepping failed, and the transient search for the point reported singular matrices at a body node of the replica fine line and at the reset path's output.
- Reproduced on the transistor deck alone with those codes as fixed levels and an operating point in place of the transient (runs in /work/runs/outbuf/op350, not committed): the same failures, about 7 minutes of one core before the transient search began.
- The channel alone at the set and reset codes, with every tap held at 0 V, found its point by dynamic gmin stepping in 297 iterations. The master alone at (40, 29) needed true gmin stepping (1,790 iterations) after dynamic gmin stepping failed, while at the 400 MHz lock codes (33, 23) dynamic gmin stepping found the point in 223 iterations. In both, pd's output latch settled at 0.90 V, the balanced point of a latch whose inputs are equal, which leaves the matrix close to singular. A nodeset of early at 0 V did not move it. This points at the latches of pd, the holding registers and the combiner, all at rest with equal inputs, but the cause is not proven.
- Fix: the transistor run needs no operating point. It starts with every node at 0 V (uic) and the supply ramped up over 100 ps, and rst_n, which now rises with the supply and falls at 200 ps as before, sets every holding register and div4 before the first reference edge. At the 350 MHz codes the first 6 ns ran in 1,264 time points and 118 s with no warning. At 400 MHz and tt the bench then met every row it met before, with the quarter error at 1.02 ps against 1.00, the word-0 and word-64 period jitter at 1.86 and 2.03 ps against 2.02, and the power at 7.75 mW against 7.79 (the output buffer draws 45 uW less).
- The whole bench at 350 MHz and tt then ran (`signoff sim signoff/distal.toml loop --corner tt_027C_1v80 --at frequency_mhz=350` on commit 7848a0e, schematic): locked 1, quarter error 1.02 ps, period jitter 1.84 and 2.01 ps in the word-0 and word-64 windows, 7.31 mW, no edge error, and a transistor run of 24,274 time points in 2,148 s.
- ck_out rises to 0.89 V at 400 MHz (0.86 V at 350 MHz) once, before its first edge, while both paths still sit at tap 0 and fine 0 after reset; the run holds ck_en high throughout, so that runt is not blocked.

## Code changes on transistors

- The transistor run now ends with the code changes of a remap in lock (README, loop bench). At 400 MHz and tt (`signoff sim signoff/distal.toml loop --corner tt_027C_1v80` on commit 2e59531, schematic) the set path went from (9, 5) to (9, 7), (9, 8) and back, and the reset path from (29, 6) to (30, 0).
- The reset path's crossing to the next tap kept every pulse: the least ck_out pulse over the code changes was 46.1% of the period. The step back of the set path moved that cycle's rising edge, so its high time was the shortest.
- The set path's one-step changes did not keep the period jitter: the change from 7 to 8 sent one rising edge 52 ps late and the next 44 ps early (+8 ps net), and the change from 8 to 7 sent one edge 124 ps late, so the change window gave 239.9 ps peak to peak against the row's 50 ps. Both windows without changes gave about 2 ps. The fine code changes while an edge is inside the fine line (3.2 ns at tt, more than a period), and 124 ps is twelve steps, more than the eight cells whose select changes, so the holding register's bits also pass through a code with both groups of cells heavy. Only a register and fine line that change the code between edges and never through a third code can mend this.
- At 350 MHz (commit 7848a0e) the set path went from (11, 1) to (11, 7), (11, 8) and back, and the reset path from (33, 6) to (34, 0). The change from 7 to 8 sent one edge 97 ps late and the change back one edge 43 ps late, 180.8 ps peak to peak, and the least pulse was 45.87% over the code changes and 49.64% over the walk. The changes took 7,885 time points there (2,920, 1,752 and 3,213).
- The least pulse over the word walk was 14.38% at tt, a high time of 360 ps from 31.72 ns, where the reset path's register moves tap during the walk.
- The changes add 13.5 periods to the run, 6,913 time points at tt and about 670 s at the run's mean cost a point: the setup moves 2,560 points (about 249 s), the step from 7 to 8 1,536 points (about 150 s), and the step back with the crossing 2,817 points (about 274 s). The whole transistor run took 19,751 points and 1,923 s, against 12,836 points and 1,342 s in the CI run of commit f21bd85.


## Code changes on the 20-cell line

- On the 20-cell line with thermometer selects and glitch-free tap changes (`signoff sim signoff/distal.toml loop --corner tt_027C_1v80` on commit 183facd, schematic) the word walk and the remap across a coarse tap kept every pulse: the least ck_out pulse was 49.61% over the walk and 47.69% over the code changes, against 14.38% before. The transistor run took 19,751 time points and 1,640 s.
- The set path's one-step changes from 7 to 8 and back still missed period_jitter, at 168 ps peak to peak against 50. The thermometer decode does not by itself keep a caught edge between the old and the new delay: the five fine bits settle at different moments (a 1 is written faster than a 0), so for 100 to 260 ps the decoder sees a mix of the old and the new bits, and 7 to 8 passes through 15 (`doc/notes/line_blocks.md`). The write comes just after the path's own edge has left the mux, so that edge is inside the line's first cells while cells 8 to 14 are heavy for a moment.
- The mend planned is a second rank on the 20 selects that opens only once the decode has settled, so each select changes once, from its old to its new level. It was built next, and the row is met with it (the fine select rank in the loop, below).

## The fine select rank in the loop

- With the holding register's second rank on the fine selects (commit c6e9a7d) the set path's one-step changes from 7 to 8 and back gave 20.46 ps of period jitter peak to peak at 400 MHz and tt (the 400 MHz run of a `make loop-sweep` on commit c6e9a7d, schematic; that sweep's other runs did not finish), against 168 ps without the rank. That is two fine steps, a period lengthened by one step and a later one shortened by one, which a one-step change in lock always gives; the edges caught by the change now land between the old and the new delay.
- The same run drew 7.63 mW, of which the holding registers took 0.975 mW against 0.778 mW without the rank. The bench held m_load and ch_load high from the start to the end, so every register wrote on every edge of its path and the rank's clock and its 20 latches switched every cycle inside the power window. The logic raises a load only while a code changes (README, Ports), so in lock the loads are low. The bench now drops both loads three periods after the start, once the registers hold their first codes (commit 4fd74d9, `LOAD_PERIODS` in `benches/loop.py`), and raises ch_load with each code change of the walk and the remap as before. At 400 MHz and tt the registers then take 0.117 mW and the whole channel 6.77 mW (frequency sweep below).
- The frequency sweep ran whole on the bench with the loads low in lock (`make loop-sweep JOBS=3` on commit 8dc5efe, schematic). Every loop row held at every frequency:

| Frequency (MHz) | 200 | 250 | 300 | 350 | 400 |
|---|---|---|---|---|---|
| band, preset codes | 1, (36, 1) | 1, (28, 8) | 0, (49, 4) | 0, (40, 14) | 0, (36, 4) |
| start_error_ps | 156.4 | 158.6 | 151.7 | 151.6 | 152.8 |
| master from the replica edge in the transistor run (ps) | 7.4 | 7.1 | 4.7 | 10.9 | 3.2 |
| quarter_error_ps | 1.41 | 3.11 | 4.76 | 0.49 | 1.07 |
| period_jitter_pp_ps, with the one-step change | 20.22 | 20.20 | 18.36 | 18.39 | 20.46 |
| power_mw | 5.31 | 5.78 | 5.98 | 6.44 | 6.77 |
| edge_errors | 0 | 0 | 0 | 0 | 0 |
| least_pulse_pct, whole run / walk | 48.63 / 49.90 | 45.83 / 47.14 | 49.63 / 49.73 | 48.90 / 49.64 | 48.73 / 49.61 |
| transistor run: time points, CPU s | 45,081, 4,134 | 36,181, 3,362 | 28,187, 2,674 | 24,280, 2,186 | 19,757, 1,760 |

- The first start of this sweep stopped after the fits at every frequency: the settling run could not import cocotb, since `make loop-sweep`, unlike `make loop`, did not install the Python packages first and this machine had none. Every signoff target of the Makefile now depends on `make setup` (commit 8dc5efe).
- The runs went three at a time beside the ss and ff runs of the same bench and the crossings, so their CPU seconds carry some of that load. At 200 MHz the coarse line takes 3.40 mW in band 1, more than at 400 MHz in band 0 (2.97 mW), since band 1 switches each running cell's 79 fF load in, which more than makes up for half the frequency.
