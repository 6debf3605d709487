# Settle bench

The settle bench holds the edge model to the transistors on one figure: the time the master loop takes to resettle after the reference period gets 5% shorter at 400 MHz. Both halves start from the same preset, run the same register sequence and see the same step, and the same code measures both.

## Runs

- The bench runs the fit's two block decks at its corner and fits the edge model (`model/fit.py`), as the model and loop benches do.
- The preset comes from the fit. It lies two fine steps early of lock in the lowest band whose lock code falls in the search window of 20 to 59, with the fine code nearest mid-range. KCAL is that band's mean coarse step over the window, in fine steps.
- A first model run finds when the sequencer enters tracking after the release (the harmonic check and acquisition lie between). The step is placed 16 reference edges (four logic cycles) after that, before locked rises: on the repaired logic locked waits for the channel to be mapped from a period measured in tracking, about 550 ns later at tt, and a step after locked would make each transistor run about 1,590 ns long in place of about 900 ns.
- The model run has `settle_top` and `distal_logic` under Icarus, with `benches/closed_loop.py` around the fitted model.
- The transistor run is `benches/settle.sp`: rx, div4, the master level (coarse line, master and replica paths, detector) and the channel's two tap muxes as first-level loads on every tap (`benches/tap_load.sp`), with `settle_top` and `distal_logic` in d_cosim. It holds about 3,600 transistors, where the first deck with both whole muxes held about 4,200.

`settle_top` holds the register sequence of both runs. At the first logic clock edge after 30 ns it writes CTRL (enable and manual), BAND, COARSE, FINE, KCAL and LOCKCNT = 2, one a cycle, and then releases the loop. It also brings out `tracking`, the sequencer's tracking state, which both runs record. It raises `done` eight logic cycles after the second reversal of the decisions that follows the step, or at once if the sequencer is not tracking at the step, and the transistor run stops there. Since the step comes before locked, the run holds no slew (which the logic starts only while locked); the logic bench's slew cases cover it around the model.

The reference is two pulse sources through 50 ohm with 100 ps edges, one at 2.5 ns and one at 2.375 ns, joined by a behavioural switch at a moment when both are low. The new period starts at the reference edge after the switch.

## Definition

The error of a master edge is its time less the nearest replica edge, both at the detector inputs. On transistors these are `m_out` and `r_out` of the master level. In the model they are the master edge times of `EdgeLoop` and the reference edges plus `replica_ps`.

- The step time is the first reference edge that ends a short period.
- The error is taken as its running median over eight master edges (two logic cycles), four before each edge and three after.
- The resettle time runs from the step time to the first master edge from which the median error stays within one fine step for a whole logic cycle (four edges), after it has left that band.
- One fine step is the fitted mean step of the master fine line, `fine_ps[31] / 31`, the same number for both halves.
- At least 32 master edges must follow that moment, and the median error must stay within two fine steps (the dither of one step either side of lock) to the end of the run, or the bench fails. So must the error have left the band after the step.

Until this release the resettle time ran to the first edge after which every master edge stayed within one fine step. That definition failed on the transistors at ss (below, Failures met): a bang-bang loop dithers by one step about lock, and a lock point near one code puts the dither's other code at the band's edge, where the transistors' edges also carry a ripple of about 2 ps with the logic clock's period and single-edge excursions of 60 to 160 ps on some fine code changes (the fine line's binary select groups, finding 11 of the review after the first loop). The median passes over both, and the band of two steps after the resettle still fails a loop that slips away again.

The bench prints `resettle_transistor_ns`, `resettle_model_ns` and `resettle_error_pct`, the distance of the model from the transistors as a share of the transistor figure.

The figure moves in steps of one tracking step, 16 reference edges (38 ns at 2.375 ns), because the error moves one fine step every four decisions. A lock point a few ps to either side of the band's edge, or a dither phase one logic cycle apart at the step, moves the resettle time by that much. With a line set from the first loop's figures (73.5 ps coarse, 10.63 ps fine), the model gave 416.9 ns with today's sequence and 435.9 ns with the release one logic cycle earlier, so the two halves must run the same sequence to the cycle.

## Development runs at tt

These development runs came before any run of the bench itself. The runs below used the first loop's cells (before the coarse cell's band switch changed), a register sequence that started one logic cycle earlier than today's, 3 fF on early in place of today's synchroniser input and 10 fF, the preset (31, 27) with K = 6.92 and the step after reference edge 136 (342.6 ns). The model half of each comparison ran the same sequence.

| Run | Step limit | Result |
|---|---|---|
| transistors 1 | 5 ps | stopped at 38 ns once its cost was known |
| transistors 2 | 5 ps | stopped at 138 ns, since it could not finish in the time left |
| transistors 3 | 10 ps | locked at 278.4 ns, stepped, resettled 476.1 ns after the step (below) |

The line for the model was fitted to band 0 of the line deck at tt with the same cells and the 10 ps step limit, with the detector terms left at zero because the detector deck was not run: fine step 10.25 ps, offset -14.4 ps, replica 3459.3 ps. The model locked at 277.7 ns. Before the step the transistors read -18.8 ps at (31, 27) and +20.6 ps at (31, 31) against -25.0 and +16.0 ps in the model, so the line deck's offset sits about 5 ps early of the settle deck's. After the step both moved one fine step every 38.0 ns, and the transistor error stayed 3.9 to 5.6 ps above the model's through the slew (124.4 against 120.5 ps just after the step, 64.6 against 59.0 ps 250 ns later).

A constant offset moves the resettle time by a whole tracking step whenever it carries one code across the band's edge. Here the model's code 18 after the step lay at +7.8 ps, inside the band of 10.25 ps, and the transistors' at +12.6 ps, outside it. The transistors resettled at code 17 (+2.1 ps), one step later.

| Figure (tt_027C_1v80, development) | Transistors (run 3, schematic) | Model (band 0 fit) |
|---|---|---|
| locked rises | 278.4 ns | 277.7 ns |
| resettle after the step | 476.1 ns | 435.7 ns |
| distance from the transistors | | 8.5% |

The line deck selects taps on the channel it loads the line with (set path at n = 60, reset path at tap 0), and the settle deck's channel muxes select none. This is one candidate for the 5 ps, not separated yet.

## Attempts on the two-band design

Each attempt ran `signoff sim benches/long.toml settle --corner CORNER` on this release's cells (schematic, 5 ps step limit), with the fit from the block decks and the lean deck (about 3,600 transistors). All three were started in the same session and stopped at its end, so none gave a figure.

| Corner | Preset, K | Model: lock, step, resettle after the step | Transistors when stopped | CPU time |
|---|---|---|---|---|
| tt_027C_1v80 | (36, 18), 6.39 | 422.7 ns, 465.1 ns, 450.0 ns | locked at 423.4 ns, stepped at 465.2 ns, stopped at 850 ns (175,884 points) | about 2.6 hours |
| ss_125C_1v71 | (27, 17), 5.73 | 382.7 ns, 425.1 ns, 337.1 ns | locked at 383.5 ns, stopped at 400 ns before the step (82,000 points) | about 1.3 hours |
| ff_n40C_1v89 | (49, 13), 6.84 | 382.7 ns, 425.1 ns, 636.8 ns | stopped at 350 ns before lock (71,768 points) | about 1.3 hours |

The transistors locked within 0.8 ns of the model at tt and ss. After the step at tt the two errors fell together one fine step every 38 to 50 ns, with the transistors 3.7 to 5.4 ps above the model throughout, as in the development run of the previous release.

| Time after the step at tt | 50 ns | 100 ns | 150 ns | 200 ns | 250 ns | 300 ns | 350 ns |
|---|---|---|---|---|---|---|---|
| transistors (ps) | 123.3 | 111.5 | 91.7 | 83.5 | 73.6 | 51.8 | 41.8 |
| model (ps) | 118.0 | 107.9 | 87.8 | 78.0 | 68.0 | 48.0 | 37.9 |

The model enters the band of one fine step (10.03 ps) at +7.9 ps, 450 ns after the step. With the transistors about 4 ps above it, their code at that moment would lie at about +12 ps, outside the band, and they would resettle one tracking step later, but the run did not get that far. A run needs about 1,000 ns at tt and 1,150 ns at ff, which at 5.5 to 6 simulated ns a minute on an idle core is about three hours a corner.

### Second attempt at each corner

The three corners were started again together in the next session on the same commit (5bdb470, the two-band cells before the circuit and logic repairs), from a worktree of that commit, so that the repairs made beside them did not reach the runs. The machine carried the repair work at the same time, at 2.5 to 7 simulated ns a minute.

| Corner | Result | Simulated, time points | CPU time |
|---|---|---|---|
| ff_n40C_1v89 | stopped during the fit's decks, to leave the cores to tt and ss, since at the rate seen it could not reach its 1,150 ns in the session | none | about 4 minutes |
| ss_125C_1v71 | locked at 383.5 ns (model 382.7 ns), stepped at 425.3 ns, then did not resettle: stopped at 800 ns | 800 ns, 165,637 | 2.6 hours |
| tt_027C_1v80 | finished: locked at 423.4 ns (model 422.7 ns), stepped at 465.2 ns, resettled 487.96 ns after the step against the model's 449.97 ns, resettle_error_pct = 7.78 (row model_agreement at most 20, met on the schematic) | about 1,070 ns, 224,200 | 12,253 s (3.4 hours, 54.7 ms a point) |

At ss the master path stopped taking its codes after the step. From 461 ns to 841 ns the logic read late on every decision and walked the fine code from 20 down to 9, one step every 38 ns as the model does, but the master's period stayed equal to the reference's to within 0.3 ps, and its error stayed at 134 to 138 ps from 50 ns after the step to the end, where the model's fell from 120 to 5 ps over 350 ns. Before the step every code change showed in the master's periods (fine 20 to 19 at 337.5 ns and 19 to 20 at 397.5 ns, each as one long and one short period netting one fine step). The deck saves no node of the holding register, so the cause is not separated. That register, the tap mux and the detector have since been replaced by the circuit repairs, and the run has not been repeated on them.

At tt the run finished, the first finished run of the bench (`signoff sim benches/long.toml settle --corner tt_027C_1v80`, schematic, 5 ps step limit). The transistors followed the model's slew 3.1 to 6.0 ps above it, as in the first attempt, and 450 ns after the step their error was 11.0 ps, just outside the band of one fine step (10.03 ps), where the model's was 7.9 ps, inside it. They resettled one tracking step later, 487.96 ns after the step, as the first attempt had predicted. The figure is one tracking step (38 ns) apart from the model's, which is the granularity of the definition above.

### On the repaired logic

The repaired logic raises locked only once the channel is mapped from a tracked period, and slews after 32 equal decisions while locked. The bench's model half at tt (tt line of the block decks before the repairs, 400 MHz) now locks at 853 ns against 423 ns and resettles 554.5 ns after the step against 450.0 ns: by the time the run of 32 is reached, tracking has covered 8 of the 12.5 codes, and the slew passes lock by about 3.5 codes that tracking then takes back. The run would end at about 1,590 ns, half as long again as the runs above. Placing the period step once tracking has begun, not at locked, or presetting the loop at lock, would shorten it, and the slew gains over tracking only for steps larger than a run of 32 decisions can track.

## Runs on the repaired design

The step now comes 16 reference edges after the sequencer enters tracking (Runs, above). Each run was `signoff sim benches/long.toml settle --corner CORNER` on commit 2cdc6f5 (schematic, 5 ps step limit, the lean deck), all three at once from a worktree of that commit, beside a clean-clone CI run and other runs outside CI. The bench in that commit still measured with the old definition; the figures below were measured again from each run's saved edges with the definition above (Failures met).

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| preset, K, distance from lock (fit) | (36, 17), 6.297, -20.7 ps | (27, 17), 5.625, -24.7 ps | (48, 19), 6.812, -15.6 ps |
| tracking begins, model and transistors (ns) | 302.7, 303.1 | 302.7, 303.1 | 302.7, 303.0 |
| step time (ns) | 345.3 | 345.3 | 345.3 |
| resettle after the step, transistors (ns) | 499.85 | 377.56 | 691.41 |
| resettle after the step, model (ns) | 497.48 | 349.06 | 684.29 |
| resettle_error_pct (row model_agreement, at most 20) | 0.47 | 7.55 | 1.03 |
| as the bench printed with the old definition | 0.48 (497.47 against 495.11 ns) | failed: 9 edges held within the band, 32 needed | failed: 14 edges held within the band, 32 needed |
| transistor run: time points, CPU seconds | 217,669, 11,894 | 179,943, 9,675 | 258,227, 14,060 |

- At tt and ff the transistors took the same master codes, decisions and tracking state as the model at every logic cycle of the run, from the release to the end, one code every 38 ns after the step. The resettle times differ by 2.4 ns at tt and 7.1 ns at ff. At ff the bench as run failed under its former definition for the same reasons as at ss.
- At ss the two runs took the same codes up to code 10, 378 ns after the step. There the model read early one logic cycle before the transistors, which took one more step to code 9 and came back. The transistors' code 11 sits 2.9 ps further from lock than the model's (+15.15 ps on average against +12.3 ps), just outside the band of 14.70 ps, so they resettle at code 10, one tracking step after the model, where the model resettles at code 11. The figure is that one step.
- The runs start in tracking, not in lock (locked rises only about 550 ns later), so they hold no slew; the slew is covered around the model by the logic bench's slew cases.

## Cost

The transistor run is the long part.

| Run | Corner | Step limit | Time points a ns | ms a time point | Simulated ns a minute |
|---|---|---|---|---|---|
| 2, first 100 ns | tt_027C_1v80 | 5 ps | 205 | 87 | 3.0 to 3.4 |
| 3, whole run to 955 ns | tt_027C_1v80 | 10 ps | 132 | 105.7 (126,178 points in 13,341 s) | 4.0 to 5.7 |
| repaired design, to 1,046 ns | tt_027C_1v80 | 5 ps | 208 | 54.6 (217,669 points in 11,894 s) | 5.3 |
| repaired design, to 866 ns | ss_125C_1v71 | 5 ps | 208 | 53.8 (179,943 points in 9,675 s) | 5.4 |
| repaired design, to 1,236 ns | ff_n40C_1v89 | 5 ps | 209 | 54.4 (258,227 points in 14,060 s) | 5.3 |

These are from runs with other simulations beside them on the machine. While memory was short the cost rose to 324 ms a point. The line deck takes 5.5 GB and was stopped twice by the kernel for lack of memory. ngspice lowers trtol to 1 for every deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices") whatever the header sets, so the deck runs at trtol = 1. The deck takes 3.4 GB of memory.

A run at tt is about 340 ns to the step (preset, harmonic check, acquisition and lock) and about 620 ns after it (about 12 tracking steps of 38 ns, then the hold), so about 960 ns. That is about 200,000 time points and 5 to 5.5 hours at the 5 ps step limit, and 3.7 hours at 10 ps (run 3). At ss the fine step is larger and the resettle shorter. At ff it is about 18 steps, so about 1.2 us.

## Failures met

### Resettle definition on a dithering loop

The first run at ss on the repaired design (below) ended with the bench failing: "9 edges held within the band after resettling, 32 needed". The transistors came within a fine step (14.70 ps) at code 11, whose edges read +14.0, +14.1, +16.1 and +16.3 ps in turn with the logic clock, overshot to code 9 (-13.4 to -15.7 ps) by one decision's latency where the model reversed at code 10, and came back to code 10 (-0.8 to -3.1 ps) 9 edges before the run's hold ended. Edges at codes 16 to 15, 12 to 11 and 10 to 9, among others, also came 60 to 160 ps late for one edge each (the fine line's binary groups). Under the old definition every edge of such a dither or code change restarts the count, so the transistors could not resettle at ss however long the run. The definition above replaces it. The run's saved edges were measured again with it (`benches/settle.py` of this release's functions on the run's `settle.txt` and the model half's `result.json`), without a new simulation.


### Step before lock

The first placement put the step at a fixed 240 ns. A release from manual now passes the two-probe harmonic check before acquisition, about ten logic cycles, and a run with a behavioural line stopped at the step unlocked. The step is now placed from the model run's lock time.

### div4 pulse at the end of reset

The transistor div4 gave one ck_ctl pulse of 0.77 ns as rst_n rose (2.20 to 2.97 ns at tt), before its first true edge at 8.04 ns, and it raised ck_ctl on the third reference edge after reset where the model's divider does so on the second.
- div4 clears its flip-flops on its clock, and the deck held rst_n low over one reference edge only, so the second flip-flop kept its start-up state and the output followed it as soon as reset ended.
- The deck now holds rst_n low over four reference edges (it rises 3.5 periods after the first), as the README's port table requires. A scratch deck of rx and div4 alone, not kept in the project (tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, converged options, schematic, 400 MHz), then shows no pulse, and ck_ctl first rises 0.14 to 0.24 ns after the second ck_in edge after reset at all three corners, as in the model.
- The model run leaves reset at the same moment as the deck, and the bench checks that every transistor ck_ctl edge follows a reference edge whose index is 1 modulo 4. `settle_top` still starts its writes at a set time, the same in both runs. No settle run has been made since this change.
