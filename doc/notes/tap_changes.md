# Tap changes

A holding register now takes its clock from its own tap mux and holds the mux output high while it writes. The write starts just after the selected tap has risen at the mux output, and from then until the new select has settled the output gate of the mux is forced high with its pull-down cut. Whatever the selects pass through while the binary bits and the decoder settle, the fine line sees one rising edge, the old tap's. When the hold ends the output follows the new tap.

Only the rising edges of the set and reset paths are used downstream, the master path's register uses only its rising edges, and the detector samples the master path near its rising edge. The hold therefore only has to keep the rising edges right:

- After a change to a later tap (by u), the new tap must have risen before the hold ends. The walk's largest step is an eighth of the period and a coarse cell, 805 ps at 200 MHz in band 1 at ss and 721 ps at ff.
- After a change to an earlier tap (by d), the new tap rises again T - d after the old one, and the hold must end before that with room for a low time that the fine line passes. At 400 MHz with d = 357 ps (the bench's seven taps) and a low time of at least 15% of the period, the hold must end within 1.77 ns of the edge.
- In every case the hold must outlast the register's own write, decode and select path.

A fixed delay cannot do this. The register's select path takes about 1.0 ns after the mux output edge at tt and almost as long at ff and -40 C, where a write of 0 was slow against the keeper nfet, while a delay chain of long devices ran twice as fast at ff and -40 C as at ss and -40 C. The hold now ends on a copy of the slowest path of a write (a coarse bit latch writing 0, its complement, a decoder gate and a select driver loaded like a select line) followed by three slow inverters for the mux's own select path, and the keepers of the coarse bits are cut during the write so that a write of 0 no longer fights them.

The hold starts only on a write, so the master path's high time H is unchanged between writes, and the line bench, whose mux is not held, gives the same H as before. In a cycle that writes, the high time stretches to the end of the hold.

## Blocks

| Block | Change |
|---|---|
| tap_mux | new input hold_n and output tick; the output gate's pull-down is two 1.1 um nfets in series, one gated by hold_n, and a 0.42 um pfet on hold_n keeps the output high; tick is a NAND of merged and hold_n, so the register's clock cannot pulse while the selects move |
| code_reg | clock from tick; hold_n is a NAND of write_seen (set by the write pulse, cleared while ck is low), the copy's end, a slow backstop and rst_n; coarse keepers cut by write and write_n; coarse reset pfets 1.26 um |
| master, channel | each register's clock from its mux's tick and its hold_n to the mux; the replica mux has hold_n tied high and carries the dummy of the register's clock input on its tick |

The mux gains 6 transistors and the register 56 and a 15 fF capacitor, so each of the master, set and reset paths has 62 more and the replica path 6.

## Results

The code_reg bench drives the register into a real tap mux at 400 MHz and 40% duty. The sweep of 76 code changes between taps 7 and 56 clocks the register on the mux output, with every tap in phase with tap 7, and takes its offsets from a line fitted to the clock edges, which move by up to 25 ps with the code at ss and -40 C. Then taps 19, 24, 31 and 32 get their own phases, every other tap shares a phase that is high while taps 19 to 24 are low, and the code steps through 24, 19, 24, 31, 32, 31 and 24. The post script counts every mux output high or low time under 15% of the period and every gap between rising edges off the period by more than a quarter of it (row tap_change_glitch).

All figures below are from the schematic, `signoff sim signoff/distal.toml code_reg --corner CORNER` (and `benches/crossings.toml` for ss_n40C_1v71) at commit 911a45b, whose netlists differ from 264014e by a comment.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 |
|---|---|---|---|---|
| glitch_count | 0 | 0 | 0 | 0 |
| shortest mux output pulse over the cases (ps) | 986 | 602 | 840 | 583 |
| race_count | 0 | 0 | 0 | 0 |
| partial writes, window close (ps) | 1, 785 | 3, 1062 | 0, 572 | 0, 1002 |
| ngspice time, one thread (s) | 72 | 64 | 108 | 62 |

The tap mux bench (`signoff sim signoff/distal.toml tap_mux`, commit 264014e) gives a rise less fall of 3.55, 0.11 and 6.49 ps at tt, ss and ff, and a rising tap in 380, 506 and 297 ps against 362, 483 and 283 ps before. At tt the line bench (commit ee5c2c9, whose cells differ from 264014e by a comment) gives H of 40.6 and 39.4% at n = 20 and 60 in band 0 with 40% input and 60.8 and 59.5% with 60%, as before, and the detector bench an offset of -1.18 ps and an aperture of 0.94 ps.

On the design before this change (commit 77c4cd0, a scratch copy of the deck with the old cells and the register clocked 3.2 ns after the mux output by an ideal line in place of the fine line) the cases gave glitch_count 5, with a 222 ps pulse at the change from 24 to 19 while both taps were low. With the clock 2.9 ns after the mux output the count was 1, and with 3.55 ns it was 0, since the fault needs a third tap high at the moment of the change.

## Open

- The bench runs at 400 MHz. A scratch copy of its ss and ff runs at 200 MHz (cells of 102 ps, so the seven-tap steps are 714 ps, an eighth of the period and 89 ps) gave glitch_count 0 at both, with shortest pulses of 1535 and 1281 ps. A step of 805 ps to a later tap (band 1 at ss) was not run.
- The margin of the hold over the real select path is not a figure of the bench. Scratch runs of the register and mux with this copy put it near 100 ps at ff and -40 C and at ss and -40 C, read from the select lines and merged.
- The master path's harmonic probes move its tap by about half a period, beyond what the hold covers, so a probe's return can still give an extra rising edge on the master path. The loop bench has not been rerun.
- The fine bits keep their uncut keepers and their 0.42 um reset pfets, which could not flip a latch held at 1 at ss and -40 C.
- The ff run of the bench takes 108 s against 54 to 83 s for the others.

## Failures met

- Reset at ss and -40 C. With the clock from the mux the operating point of the code_reg bench came up with every bit latch at 1, and the 0.42 um reset pfet could not pull a store node above 0.55 V against the keeper nfet, so the register held tap 63. The coarse reset pfets are now 1.26 um.
- Write pulse. A pulse shortened to end the hold sooner (0.3 um delay gates) no longer wrote a 0 at ss and -40 C, and the register stayed at tap 63. The pulse is back to its 0.6 um gates.
- Register clock from merged. While the selects moved, merged pulsed, the register clocked again and the hold restarted. tick is now gated by hold_n.
- Hold on a delay chain. A chain of 1 um devices gave 0.89 ns at ff and -40 C, where a change from 19 to 24 needed 0.95 ns (count 4, a 55 ps pulse), and 1.8 ns at ss and -40 C, where the low time after the seven-tap step down fell to 332 ps. Wider write pfets (2.52 um) sped the write of 0 but left one sweep step at tt with a latch undecided at the read. The copy and the keeper cut replaced both.
- Held for good. A clock low of 170 ps after the entry to the cases at ff left the write pulse's delay chain unrecovered, so no write came, the copy was never written and the hold never ended, which also held tick high. The hold now starts on write_seen and ends at the latest on a slow backstop.
- Case changes inside a write. The first cases changed the code 100 ps before the clock edge of tap 7, which at ss and -40 C fell inside the 1.2 ns write of tap 31, so a partial write selected a third tap outside the hold and moved a rising edge by 700 ps without changing the edge count. The cases now change 500 ps after that edge, and the count also takes a rising edge moved by more than a quarter period.
