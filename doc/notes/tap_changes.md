# Tap changes

A holding register now takes its clock from its own tap mux and holds the mux output high while it writes. The register's write starts just after the selected tap has risen at the mux output, and from then until the end of the hold the output gate of the mux is forced high with its pull-down cut. Whatever the selects pass through while the binary bits and the decoder settle, the fine line sees one rising edge, the old tap's. When the hold ends the output follows the new tap.

Only the rising edges of the set and reset paths are used downstream, the master path's register uses only its rising edges, and the detector samples the master path near its rising edge. The hold therefore only has to keep the rising edges right:

- After a change to a later tap (by u), the new tap must have risen before the hold ends, so the hold must last longer than u. The walk's largest step is an eighth of the period and a coarse cell, 805 ps at 200 MHz in band 1 at ss and 721 ps at ff.
- After a change to an earlier tap (by d), the new tap rises again T - d after the old one, and the hold must end before that with room for a low time that the fine line passes. At 400 MHz with d = 357 ps (the bench's seven taps) and a low time of at least 15% of the period, the hold must end within 1.77 ns of the edge.
- In every case the hold must outlast the register's own write, decode and select path, about 1.0 ns at tt after the mux output edge, 0.95 ns at ff and -40 C, and 1.4 ns at ss.

The hold also stretches the high time of the path in a cycle that writes. It is started only when load was high at the edge, so the master path's high time H is unchanged between writes, and the line bench, whose mux is not held, gives the same H as before.

## Blocks

| Block | Change |
|---|---|
| tap_mux | new input hold_n and output tick; the output gate's pull-down is two 1.1 um nfets in series, one gated by hold_n, and a 0.42 um pfet on hold_n keeps the output high; tick is a NAND of merged and hold_n, so the register's clock cannot pulse while the selects move |
| code_reg | clock from tick; a NAND4 of ck_buf, enable, rst_n and a three-stage delay gives hold_n; each stage is slow one way (1 um device) and fast the other, so the hold does not depend on the last low time; coarse reset pfets 1.26 um |
| master, channel | each register's clock from its mux's tick and its hold_n to the mux; the replica mux has hold_n tied high and carries the dummy of the register's clock input on its tick |

The mux gains 6 transistors and the register 14, so each of the master, set and reset paths has 20 more and the replica path 6.

## Results

The code_reg bench drives the register into a real tap mux at 400 MHz and 40% duty. The sweep of 76 code changes between taps 7 and 56 now clocks the register on the mux output, with every tap in phase with tap 7, and its offsets are taken from the clock's median grid. Then taps 19, 24, 31 and 32 get their own phases, every other tap shares a phase high while taps 19 to 24 are low, and the code steps through 24, 19, 24, 31, 32, 31 and 24. The post script counts every mux output high or low time under 15% of the period and every gap between rising edges off the period by more than a quarter of it (row tap_change_glitch).

All figures below are from the schematic, `signoff sim signoff/distal.toml code_reg --corner CORNER` (and `benches/crossings.toml` for ss_n40C_1v71) at commit 13fbc13.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 |
|---|---|---|---|---|
| glitch_count | 0 | 0 | 4 | 1 |
| shortest mux output pulse over the cases (ps) | 963 | 428 | 55 | 332 |
| race_count | 0 | 1 | 0 | 0 |
| partial writes, window close (ps) | 4, 757 | 0, 1043 | 5, 488 | 15, 715 |
| ngspice time, one thread (s) | 54 | 64 | 98 | 63 |

On the design before this change (commit 77c4cd0, a scratch copy of the deck with the old cells and the register clocked 3.2 ns after the mux output by an ideal line in place of the fine line) the cases gave glitch_count 5, with a 222 ps pulse at the change from 24 to 19 while both taps were low. With the clock 2.9 ns after the mux output the count was 1, and with 3.55 ns it was 0, since the fault needs a third tap high at the moment of the change.

The tap mux bench (`signoff sim signoff/distal.toml tap_mux`, commit 13fbc13) gives a rise less fall of 3.55, 0.11 and 6.49 ps at tt, ss and ff, and a rising tap in 380, 506 and 297 ps. At tt the line bench gives H of 40.6 and 39.4% at n = 20 and 60 in band 0 with 40% input, and 60.8 and 59.5% with 60%, as before.

## Open

The hold is set by a delay chain, and the chain moves with the corner more than the register does. It lasts 1.1 ns at tt and 1.7 ns at ss, but only 0.89 ns at ff and -40 C, where the select path of a change from 19 to 24 takes 0.95 ns (lo0 rises 726 ps after the edge, since a write of 0 is slow against the keeper nfet at ff and -40 C), and 1.8 ns at ss and -40 C, where the low time after the seven-tap step down falls to 332 ps. The hold must instead end on a copy of the register's slowest write and decode, and the register itself must get faster. At ss and -40 C a change from 24 to 19 moves hi2 1.29 ns after the mux output edge (a scratch run of the register and mux, as in the note's other scratch runs), because the write of 0 in the c3 latch is slow against its keeper, so with the mux's own select path the settle is about 1.75 ns and no hold fits before the 1.77 ns limit. A hold ended on such a copy (a bit latch writing 0, its complement, a decoder gate and a select driver) was tried on a scratch copy and ended 1.61 ns after the edge at ss and -40 C, still short of that settle, and was not kept. Wider write pfets (2.52 um) cut the write of 0 but left one sweep step at tt with a latch still undecided at the read. A write of 0 that no longer fights the keeper (a keeper cut during the write pulse) is the next step.

The race at ss is one sweep step, a change 1092 ps after the edge just past the window's close, that leaves the c1 latch undecided for about 1.3 ns, so the read 100 ps before the next edge finds it still moving. It is a metastable latch met by the 25 ps grid, and it moved onto and off the grid as the hold chain was resized.

The master path's harmonic probes move its tap by about half a period, beyond the hold's design, so a probe's return can still give an extra rising edge on the master path. The loop bench has not been rerun on this design.

## Failures met

- Reset at ss and -40 C. With the clock from the mux the operating point of the code_reg bench came up with every bit latch at 1, and the 0.42 um reset pfet could not pull a store node above 0.55 V against the keeper nfet, so the register held tap 63. The coarse reset pfets are now 1.26 um. The fine bits' reset pfets are the same 0.42 um and have the same weakness.
- Write pulse. A pulse shortened to end the hold sooner (0.3 um delay gates) no longer wrote a 0 at ss and -40 C, and the register stayed at tap 63. The pulse is back to its 0.6 um gates, and the hold has its own chain.
- Register clock from merged. While the selects moved, merged pulsed, the register clocked again and the hold restarted, so its length depended on the change. tick is now gated by hold_n.
- Case changes inside a write. The first cases changed the code 100 ps before the clock edge of tap 7, which at ss and -40 C fell inside the 1.2 ns write of tap 31, so a partial write selected a third tap outside the hold and moved a rising edge by 700 ps without changing the edge count. The cases now change 500 ps after that edge, and the count also takes a rising edge moved by more than a quarter period.
