# Line blocks

The figures in these notes are from short testbenches of each block on the schematic, run at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 while the blocks were sized. Those decks are not in the project yet, and the block figures that the loop uses come from the line bench inside the loop bench.

## Coarse cell too slow in band 0

- The first coarse cell (enable NAND2 of 1 um devices, driver of 1 and 2 um) took 101 ps rising and 119 ps falling per cell in band 0 at tt, against 31 to 40 ps.
- Two gate delays into the tap load (next cell, four mux inputs and 3 fF of wire) are slow in SKY130. A cell four times wider still took 57 ps rising and 79 ps falling, and an inverter pair with no enable took 59 ps.
- Fix tried: the enable gate widened to 2.5 and 3.5 um nfets with a 4.5 um pfet and the driver to 3 and 7 um, which gives 72 ps at tt, 94 ps at ss and 55 ps at ff. This still misses the target, and at ss a 400 MHz reference needs n of about 27, below the search window.

## Coarse cell edges apart under band load

- With a 4 um pfet against 3 and 4 um nfets in the enable gate, a 160 fF band load gave 231 ps rising and 294 ps falling per cell at tt.
- Under a large load the mid node sets both edges, and its pull-up was weaker than its pull-down.
- Fix tried: the pfet set to 4.5 um over 2.5 and 3.5 um nfets and the driver to 3 and 7 um, which holds rise and fall within 7 ps in every band at tt. At ss they are still 29 to 44 ps apart in bands 1 to 3, so the high pulse narrows by about 1 ns over 35 cells at 200 MHz.

## Band spacing

- The first band capacitors (26, 49 and 95 fF) gave band ratios of 1.42, 1.64 and 1.73.
- They had been sized from a sweep of one capacitor on an earlier cell, whose delay per femtofarad differed from the final cell.
- Fix: 38, 49 and 83 fF (MIM sides of 4.21, 4.8 and 6.29 um), which gives 1.56, 1.62 and 1.60 at tt.

## Fine step too large

- The first fine line stepped by 26 ps on rising edges at tt, and with the heavy branch moved to the top of the combiner stack the heavy path became 3 ps faster than the light one.
- The combiner input at the bottom of the NAND2 stack is about 15 ps slower than the one at the top, which is larger than the load of the extra inverter itself.
- Fix: the combiner pulldown split into two stacks with the inputs in opposite order (two more devices a cell) and set the branch nfets to 0.68 um, which gives 10.0 ps at tt.

## Low pulse at the fine-line output

- At ss the fine line as first sized fell 0.37 ns later than it rose at code 0, and with the mux falling about 0.5 ns later than it rises the low pulse at 400 MHz could close for the slowest tap with every cell heavy.
- Both blocks pass the falling edge through weaker paths, the mux through its 4-high stacks and the fine cell through its branch pfet and split combiner.
- Fix: the fine cell skewed toward the falling edge (branch pfet 0.75 um, combiner pfet 0.9 um), so the line falls 0.22 ns early at tt. The low pulse at the fine-line output at 400 MHz (tap 35, code 0) is now 1.09 ns at tt and 0.64 ns at ss.

## Mux tap spread

- The first tap mux spread its rising-edge delay over 48 ps across the taps at tt, against 3 ps.
- A rising tap turns off one device in each stack, and the internal nodes on its output side must follow, which costs up to 22 ps in each NAND4 and 9 ps in the NOR4.
- Fix: each input's parallel device widened with its depth in the stack (27, 38 and 14 ps per um at the three levels), which brings the spread to 2.2 ps at tt, 3.3 ps at ss and 2.8 ps at ff.

## Mux falling edge

- The first mux took 0.75 to 0.86 ns for a falling tap at tt, which narrowed the low pulse to about 0.6 ns before the fine line.
- The falling edge passes three 4-high stacks, and the NOR4 pullup of 0.64 um pfets was the slowest.
- Fix: the NOR4 pfets widened to 2 um, the output gate nfets to 1 um, the second-level nfets to 0.55 um and the first-level select nfets to 1.26 um, which gives 0.51 to 0.67 ns at tt and 0.73 to 0.93 ns at ss.

## Unused band plates pumped below vss

- In the first coarse cell the plate of an unused band capacitor hung on an off nfet. Each falling edge of mid pushed the plate below vss until the switch's drain junction clamped it, so the capacitor loaded falling edges only and charged up over about eight cycles. The first edges through an idle line took 140 to 230 ps a cell in band 0 at tt against 72 ps later, and a chain of 40 cells lost pulses.
- Fix: the nfet to vss kept for a band that is on, and the plate of a band that is off tied to mid through a minimum pfet whose gate is the same band bit. The capacitor then holds no charge and its plate follows mid. A lone nfet between mid and the capacitor would pass a high only to about VDD - Vtn and load one edge more than the other, and a transmission gate would need the complement of every band bit in every cell.
- A chain of cells now takes the same time on its first edge as on every later one, within 0.2 ps a cell at tt, ss and ff in every band.

## Bottom plates slowed band 0

- The kit's MIM model has no capacitance from the bottom plate to substrate. The met3 plate of an unused band rides with mid, so its 1.4 to 2.3 fF (area and edge terms of the kit's extraction table, and 5 um of wire) loads every cell in band 0. With these loads the cell above ran at 82 ps a cell in band 0 at tt.
- Fix: the enable gate widened by 1.35 (nfets of 3.38 and 4.73 um, pfet of 6.08 um), folded each band switch into two fingers on one drain, and resized the capacitors (sides of 5.08, 5.99 and 7.8 um) with switches of 33 fF a micron, to keep steps of 1.6 between bands.
- A chain of 24 cells on the schematic gives the figures below (ps a cell, mean of rise and fall). Band 0 stays 4 ps above the first cut's 72 ps, which carried no bottom-plate load.

| Corner | Band 0 | Band 1 / 0 | Band 2 / 1 | Band 3 / 2 |
|---|---|---|---|---|
| tt_027C_1v80 | 76.5 | 1.59 | 1.62 | 1.61 |
| ss_125C_1v71 | 99.6 | 1.57 | 1.70 | 1.65 |
| ff_n40C_1v89 | 57.9 | 1.55 | 1.55 | 1.58 |

## Rise and fall apart at ss

- With a band capacitor switched in, the rising edge of a cell is 25 to 36 ps slower than its falling edge at ss_125C_1v71, while at tt the two are within 5 ps and at ff the falling edge is 5 to 20 ps slower (chain of 24 cells, bands 1 to 3).
- Under a band load mid is set by the enable gate, whose pull-down is a stack of two nfets against one pfet. The stack loses more drive than a single device where the devices are far from velocity saturation (slow and hot) and less where they are close to it (fast and cold), so no one ratio of the two balances every corner. The band switch plays no part: the plates stay within 0.6 V of vss in every band.
- This was left as it is. At ss it narrows the high time of the master path by about 25 ps a cell in bands 1 and 2 and 36 ps in band 3, and the line bench prints the difference for every band and the high time at both ends of each band.
- That was wrong. The line bench at ss_125C_1v71 on this release (`signoff sim benches/long.toml line --corner ss_125C_1v71`, schematic, converged options) lost the edge in band 1 at 40% input duty: the high time fell from 1,585 ps at tap 1 to 85 ps at tap 55 (25 ps a cell), taps 56 to 63 never rose, and the post script stopped with no figure, so the range rows have none at ss. Read from the same run's data files, the high time at 40% input falls by 5.4 ps a cell in band 0, 25 in bands 1 and 2 and 36 in band 3; bands 2 and 3 keep their edge only because their periods are longer. Band 0 alone spans 200 to 400 MHz at ss (it locks at n = 25 to 50 there), so the loop does not pick band 1 at ss inside the specified range, but a line that can lose an edge is a fault, and it takes the harmonic check's H with it.
- The fix first planned was to keep the enable gate in the first cell of each group only, with plain inverter pairs elsewhere. A pair with a single nfet sized to balance at tt still gave 21 to 29 ps a cell at ss_125C_1v71 in bands 1 to 3, so the imbalance is mostly n against p under the band load, not the stack, and that fix was dropped.

## Coarse cell with mirrored stages

- Both stages of the cell are now the same NAND2 with the same devices, and each band capacitor is split in equal halves on mid and on out, each half with its own nfet switch and pfet tie. A rising edge then passes one stack pull-down and one pfet pull-up on equal loads, and so does a falling edge, so the n/p ratio cancels at every corner instead of being tuned at one.
- The second stage's lower nfet has its gate on vdd. With en low, mid sits high and that stack alone holds out low, so a stopped cell still gives a static low output.
- Equal stages alone left the rising edge 1 to 2 ps slower at every corner, because out carries about 6 fF of tap load that mid does not. The nfets were narrowed until the stack matches the pfet at tt rather than adding a dummy load on mid. Scaling the second stage up by 1.13 made things worse (up to 9 ps a cell at ff), so both stages keep identical sizes.
- With 33 fF of capacitor a micron of switch, band 1's switches hid part of its capacitor from its fast edges, and the band 2 to band 1 ratio spread by 0.15 between ff and ss. Band 1's switches are now sized at 24 fF a micron.
- Chains of 24 cells loaded as in the line (scratch decks, not kept in the project, converged options, schematic) give the figures below, against the previous cell in the same deck. Rise less fall is in ps a cell for bands 0 to 3.

| Corner | Band 0 (ps) | Band 1 / 0 | Band 2 / 1 | Band 3 / 2 | Rise less fall, this cell | Rise less fall, previous cell |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 76.3 | 1.65 | 1.62 | 1.61 | 0.0, 0.2, 0.1, 0.0 | 1.6, 5.0, 0.2, -1.3 |
| ss_125C_1v71 | 99.2 | 1.66 | 1.68 | 1.66 | -1.0, -0.7, -0.7, -0.8 | 5.1, 24.8, 24.9, 36.1 |
| ff_n40C_1v89 | 57.8 | 1.58 | 1.56 | 1.57 | 0.5, 0.6, 0.5, 0.4 | -1.4, -5.4, -12.4, -20.5 |
| ss_n40C_1v71 | 93.7 | 1.86 | 1.71 | 1.63 | 1.2, 1.8, 1.3, 1.1 | -1.2, -11.8, -33.3, -60.6 |
| ff_125C_1v71 | 77.2 | 1.50 | 1.53 | 1.58 | -0.2, -0.1, -0.1, -0.1 | 5.0, 9.5, 6.8, 5.6 |

- The first edge through an idle chain is within 0.16 ps a cell of later edges at every corner. A stopped cell holds out within 11 mV of vss while its input toggles, and leaks 0.83 uA at ff_125C_1v71 (0.75 uA before).
- The cost is 13% more energy per edge (110 fJ a cell in band 0 at tt against 97 fJ), 19% more gate load on every tap, en lines that drive 8.9 um of gate a cell against 5.2 um, and seven more devices a cell (19 against 12).

## Line bench operating point and size

- The first line deck instantiated the channel level for its set and reset paths, and its operating point failed (singular matrix, then gmin and source stepping failed), so ngspice fell back to a transient operating point and the project's runner rejects such a log. The node that made the matrix singular was not found.
- The deck now takes the channel's two tap muxes and fine lines as leaf cells with their codes tied, leaves the channel's code registers out (their clock inputs stay as inverter loads), and holds the master's register at n = 20 by `.ic` for the operating point. The operating point then converges by gmin stepping, and the first master edge already takes tap 20.
- The deck still holds about 7,000 devices (7,450 with the mirrored coarse cell) and ngspice needs 5.4 GB for it (5.7 GB now), because every kit device carries its own copy of the kit's model bins. Three of these ran side by side on this release, each taking 110 to 125 minutes.
- At ff_n40C_1v89 the deck's operating point went wrong on this release (`signoff sim benches/long.toml line --corner ff_n40C_1v89`, schematic): dynamic gmin stepping failed in every run, true gmin stepping finished, and the solution left ck_in at 0.82 V with its source at 0 V and the path ends near 0.91 V. Every path end then rose together at 2.44 ns as that state resolved, the post script took it for the first edge, found the master path ahead of the replica and stopped, so the bench gave no figure at ff. A `.nodeset` of ck_in and every tap at 0 V gave the same false solution. The cause is ngspice's device bypass: a chain of coarse cells at the same corner settled on a false operating point with `bypass=1` and on the true one with `bypass=0`, and every configuration now runs with `bypass=0` (`doc/notes/convergence.md`).
- The present deck's logs at tt and ss show no singular-matrix warning.

## High time at ss

- The line runs of this release give the master path a high time at n = 20 of 92.3% of the period at ss_125C_1v71 from a 60% input at 400 MHz, so about 190 ps stay low. The harmonic check tells a lock at 2T for H up to T less two coarse cells, 92.1% there.
- The coarse cells widen the pulse by 0.84 ps a cell, about 17 ps over 20 cells. The receiver, the tap mux and the fine line add the rest, and the run does not separate them.
- A scratch deck at ss_125C_1v71 (outside the project, not committed: 400 MHz, 60% input through 50 ohm, the receiver, 24 coarse cells in band 0, one tap mux at tap 20 with its other inputs tied low, the fine line at code 0 and a register clock input) split the stretch by block. High time at each node: 60.0% at the source, 60.4% after the receiver, 60.9% at tap 20, 81.9% after the tap mux and 85.5% after the fine line. The tap mux adds 525 ps, 21% of the period, the fine line 88 ps, the receiver 11 ps and the 20 coarse cells 13 ps. The deck leaves out the line's other loads, so its 85.5% sits below the line run's 92.3%. The same deck at tt_027C_1v80 and ff_n40C_1v89: the mux adds 375 and 263 ps, and the fine line takes 217 and 362 ps off, so the path ends at 66.9% and 56.6%. The mux widens the pulse at every corner; the fine line narrows it at tt and ff and widens it a little at ss, and only at ss do the two add up.
- Cause: the mux was sized for rising taps alone (see Mux tap spread and Mux falling edge above). A rising tap goes through a 3-high nfet stack, a pfet, a 4-high stack and so on, and a falling tap through the other device of each level, and at ss the stacks slow the falling tap far more than the pfets slow the rising one.
- Mended by the balanced tap mux below. The scratch decks of the balanced mux give the master path a high time of 61.8% at n = 20 and 62.2% at n = 30 at ss from a 60% input, against 93% for the harmonic check, and the line bench at ss gives 64.4% at n = 20 and 61.4% at n = 60 in band 0.

## Balanced tap mux

The mux keeps its one-hot first level (a NAND3 of the tap, its lo select and a hi nfet shared by the group's eight branches). Each group's eight branches drive one shared bus, where a driver pulls down only while its buffered lo is high and pulls up through one pfet. Eight third-level drivers share the output line with pfet enables from an inverted hi, and the output gate is a copy of a third-level driver scaled to the fine line's input. Every edge passes one stacked and one single nfet and one stacked and one single pfet, and each stage is sized so that its two edges take as long as its partner stage's. Every tap passes identical devices, so the spread over taps is under 0.1 ps.
- The first version carried full drain junctions on the eight-driver buses and took 395 ps for a rising tap at tt. Drains shared in pairs between neighbouring drivers, with the enables on the bus side, brought it to 353 ps.
- Balanced at tt, it drifted at ff (-3, -7 and +16 ps at tt, ss and ff), because the second level's edges took 1.5 to 1.7 times the first level's and the n/p shift at ff did not cancel. A wider second level (data nfet 2.5 um, pfet 1.6 um, enable 1.2 um) matched the two levels.
- The tap mux bench (schematic) gives a rise less fall of 5.2, 0.8 and 6.0 ps at tt, ss and ff, against 458, 646 and 319 ps before. A rising tap takes 362 ps at tt, 145 ps more than before (188 ps more at ss, 116 ps at ff), and the mux takes 188 fJ a period at tt against 146 fJ. It has 595 devices against 552, the same tap load, 9% more gate on each lo line and 47% less on each hi line.
- The selects must be exactly one-hot. With no select a bus only keeps its charge, and with two, two drivers fight until the selects settle. The binary holding register's static decoder gives exactly one select in every state.

## Fine line after the balanced mux

The fine cell had been skewed toward the falling edge to offset the old mux (branch pfet 0.75 um, combiner pfet 0.9 um), so the line fell 247 ps early at code 0 at tt. With the balanced mux it is resized to combiner nfets 0.545 um and pfets 1.44 um, branch pfets 0.88 um and a load inverter of 0.46 um. On scratch decks of the mux and fine line (schematic, not kept in the project) the rising step at tt is now 10.08 to 10.17 ps a code (mean 10.12 ps, 1.7% above before), and the falling step 11.77 ps.
- The whole path (mux and fine line) passes rising and falling edges within 21 and 27 ps at tt and within 12 and 18 ps at ss at codes 0 and 31, but at ff it spans +41 ps at code 0 to -57 ps at code 31. A rising step passes the branch's nfet stack and a falling step a single pfet, so over 31 codes rise less fall moves by -47, +29 and -95 ps at tt, ss and ff. No sizing of today's cell removes that, and a wider load inverter pfet or select nfet made it worse. It goes with the fine cell's rebuild for the thermometer select.
- The kit's nfet model has a bin edge at 0.55 um for a length of 0.15 um. Moving the combiner nfet from 0.545 to 0.55 um moved the line's rise less fall by +44 ps at ff and -13 ps at ss, so it stays at 0.545 um.
- The resized line takes about 22% more energy a cycle at tt (1,430 against 1,169 fJ at code 0), about 0.5 mW for the four lines and muxes at 400 MHz.

## Two bands

Bands 2 and 3, which served no specified frequency, were dropped, and one switched load a cell kept. With the plates of the other bands gone, band 0 became 16% faster (64.3 against 76.3 ps at tt), and the first sizing of band 1 (the old band 1's 60 fF with 1.15 um switches) gave 81.3 ps a cell at ff_n40C_1v89. 200 MHz would then need n = 61.5, outside the search window.

- Fix: 79 fF in two 4.3 um halves with 1.65 um switches. Band 1 at ff is 95.6 ps, so 200 MHz locks at n = 52.3, and band 0 at ss is 83.2 ps, so 400 MHz locks at n = 30.0.
- Sweep at ff, band 1 a cell (scratch decks, schematic): 3.72 um sides 81.3 ps, 4.1 um 90.4 ps, 4.4 um 98.3 ps, 4.7 um 106.7 ps.
- The band ratio is now 2.09 at tt, 2.16 at ss and 1.96 at ff (1.83 to 2.44 at the crossings), and the least overlap of the two bands is 26.2%, at ss_n40C_1v71 (coarse bench, schematic).
- Two bands do not lower the line's power at a given frequency. The switched charge per ps of delay is 0.893 fF/ps against 0.891 before, because the faster cell needs more cells for one period, so a lock at tt and 400 MHz moves from about n = 30 to n = 36 and runs five groups in place of four.
- Once drawn, band 0 may slow down. 400 MHz at ss needs a band 0 cell of at most 113.6 ps (n above 22) against 83.2 ps on the schematic, a margin of 27%, which is less than the slowdown that extracted delay chains can show. The extracted line must be checked against this before the layout is signed off.

## Line bench on one pulse

The line bench now holds the receiver, div4, the whole master line, the master and replica paths into pd and two first-level mux inputs on every tap for the channel (3,224 transistors, 2.5 GB), and times both ends of a band on one input pulse. The master passes the first pulse at n = 20, and behavioural sources then move its selects to n = 60 for the same pulse, after tap 22 falls and before tap 60 rises. Four runs a corner (two bands, input duty 40 and 60%) take 5 to 7 CPU-minutes.

- The first trigger of the move was tap 20's fall. The selects then moved 22 to 36 ps after it, while the first-level branch was still rising, which sped the branch and cut the n = 20 high time by 9.2 ps at tt in band 0, 16 ps at ss and 4.2 ps at tt in band 1. The move now follows tap 22, and a trigger at tap 24 moved the high time by 1.1 ps more (tt, band 0), so about 1 ps of the effect remains.
- The n = 60 end is timed on the first edge through the line from rest, and the second edge through 60 cells is faster by 6.8, 10.4 and 3.5 ps at tt, ss and ff in band 0, so that end reads about 0.2% long. The bench prints `first_edge_ps` for tap 20 and the replica, since tap 60's second edge is not always inside the run.
- After the first stop of each run ngspice prints "doAnalyses: Too many iterations without convergence", and later stops print "pause requested". The waveforms are continuous across the stop, and it is taken as a message left from dynamic gmin stepping at the operating point, not checked in the ngspice source.

## Twenty-cell fine line with thermometer selects

The 32-cell line spanned 316, 455 and 223 ps at tt, ss and ff, 2.4 times the largest coarse step it has to bridge (band 1's cell, in use at 200 MHz at every corner), and it was selected in binary groups of 1, 2, 4, 8 and 16 cells. A code change from 7 to 8 that met an edge inside the line could then give the edge up to twelve steps of error. The line now has 20 cells of the same unit cell, one select each, and the holding register decodes the 5-bit code into 20 thermometer selects (select i high while the code is above i), so a caught edge takes a delay between the old code's and the new one's once the selects have settled (a carry overshoots for a moment, see below). The cell's sizes, the match buffer and the wire loads are unchanged.

### Cell count

The count is the fewest cells whose span (code 0 to code N, rising edges) is at least 1.2 times band 1's coarse cell at the three corners and at the four crossings. The step was measured on a scratch deck (not kept in the project): the receiver, two coarse cells with their tap loads, two tap muxes at tap 0, and two 20-cell lines, one all light into pd's clk and one all heavy into pd's d, each with a register clock input. It ran under `signoff sim` of a scratch configuration holding the seven corners, on commit 68d1710 (schematic, 5 ps step limit), and the span is the mean of two cycles at 400 MHz and 40% input. Halving the step limit at ss_n40C_1v71 moved the span by 0.02 ps.

| Corner | Band 1 cell (ps) | 1.2 x cell (ps) | Rising step (ps) | Cells needed | Span of 20 cells (ps) | Margin (ps) | Span / cell | Falling step (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 134.2 | 161.0 | 10.31 | 16 | 206.2 | +45.2 | 1.54 | 11.71 |
| ss_125C_1v71 | 179.6 | 215.5 | 14.82 | 15 | 296.5 | +81.0 | 1.65 | 13.70 |
| ff_n40C_1v89 | 95.6 | 114.7 | 7.28 | 16 | 145.7 | +31.0 | 1.52 | 10.35 |
| ss_n40C_1v71 | 191.4 | 229.7 | 11.91 | 20 | 238.2 | +8.5 | 1.24 | 16.16 |
| ff_125C_1v71 | 119.5 | 143.4 | 10.47 | 14 | 209.3 | +65.9 | 1.75 | 10.67 |
| tt_027C_1v80_rc_high | 145.3 | 174.4 | 10.31 | 17 | 206.2 | +31.9 | 1.42 | 11.71 |
| tt_027C_1v80_rc_low | 123.9 | 148.7 | 10.31 | 15 | 206.2 | +57.6 | 1.66 | 11.71 |

- ss at 1.71 V and -40 C sets the count. Its band 1 cell is the longest of all, while its rising fine step is 20% shorter than at ss_125C_1v71, so it needs 20 cells where the signed-off corners need 16.
- The fine line holds no kit resistor or MIM capacitor, so the passive corners give the tt step. Their coarse cells differ through the band capacitor.
- The falling step is longer than the rising one at every corner but ss_125C_1v71. The loop and the combiner act on rising edges, so the rising step sets the count.
- The span at ss_n40C_1v71 leaves 8.5 ps over the 1.2 target, 4.4% of the coarse cell. A drawn line whose fine step shrinks more than its coarse cell would eat into it, so the extracted line must be checked against this.

### Delay, balance and size

- The line at code 0, tap mux output to line output, takes 1,971, 2,658 and 1,510 ps at tt, ss and ff on the rising edge (scratch deck above), against 3.2 to 4.3 ns for 32 cells.
- The line's rise less fall moves by -28, +23 and -61 ps from code 0 to code 20 at tt, ss and ff, against -47, +29 and -95 ps over 31 codes on the 32-cell line, and by -85 ps at ss_n40C_1v71, where the falling step is 4.3 ps longer than the rising one. The tap mux is unchanged, so row tap_mux_rise_fall is as before.
- The fine line has 364 transistors (580 before). The holding register has 397 (269 before), 128 of them in the fine decoder. The master level has 3,048 (3,352 before) and the channel level 2,748 (2,924 before).

### Fine decoder

The decoder sits after the five fine bit latches, beside the coarse decoders. With the code as 4h + l, the first level forms the complements of h >= j (j = 1 to 5) and of l >= m (m = 1 to 3), and each select is one OAI21, NAND2 or inverter of those, so every select passes two gates after its latch. Each output drives one fine cell's select gates (1.94 um, about 2.9 fF) and 4 fF of wire.

- A scratch run of the register alone (commit a18dc2b, schematic, outputs read every 20 ps) wrote codes 0 to 20, 31, 7, 8, 21 and 0 in turn and found every select at its expected level before the next clock edge at tt, ss and ff. The last select settled 0.88, 1.10 and 0.74 ns after the clock edge, at the end of the write pulse.

### Fit and nominal K

The model bench's fit on the 20-cell line (`signoff sim signoff/distal.toml model --corner CORNER` on the cells of commit a18dc2b, schematic) gives the figures below. The mean step is code 20 over 20. The first cell is driven by the tap mux and steps about 1.5 ps more than the others.

| Figure (model bench's fit) | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| mean fine step, first step (ps) | 10.23, 11.74 | 14.71, 16.07 | 7.21, 8.71 |
| code 20, replica all heavy (ps) | 204.6, 204.8 | 294.3, 294.9 | 144.2, 144.5 |
| fine line at code 0, mux output to pd (ps) | 1,975 | 2,661 | 1,516 |
| K in band 0 and band 1 (coarse cell over mean step) | 6.27, 13.12 | 5.62, 12.18 | 6.79, 13.28 |
| band ratio | 2.09 | 2.17 | 1.96 |

K is within 0.6% of the 32-cell line's (6.30, 5.62 and 6.81 in band 0), so the logic's nominal K stays 7.0 in band 0 and 2.1 times that in band 1. The fitted lines of `tests/cases/` were generated from these runs.

### Benches on the 20-cell line

The sign-off benches that hold the fine line or the register ran on the cells and benches of commit a18dc2b (`signoff sim signoff/distal.toml BENCH --corner CORNER`, schematic). The figures of the 32-cell release are in brackets.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| coarse: rise_fall_ps | 0.098 (0.10) | | |
| tap_mux: rise_fall_ps | 5.24 (5.24) | | |
| code_reg: race_count, partial writes | 0, 3 (0) | 0, 1 (0) | 0, 5 (0) |
| line: f_low_mhz, f_high_mhz | 124.1, 779.5 (124.1, 779.6) | 92.9, 605.8 (92.9, 605.8) | 173.9, 1021.3 (173.9, 1021.6) |
| line: overlap_pct | 45.5 (45.6) | 41.6 (41.6) | 52.3 (52.3) |
| line: H at n = 20, band 0, 40% and 60% input (%) | 40.8, 61.0 (40.7, 60.9) | 43.3, 63.6 (44.1, 64.4) | 38.0, 58.1 (37.3, 57.4) |
| detector: offset_ps, aperture_ps | -1.25, 1.05 (-1.21, 0.96) | -1.21, 1.08 (-1.21, 1.02) | -0.09, 0.82 (-0.14, 0.99) |
| model: cold_lock_cycles | 980 (980) | 944 (944) | 1,068 (1,068) |
| loop: locked, start_error_ps, quarter_error_ps | 1, 152.9, 0.81 (1, 152.5, 1.00) | | |
| loop: period_jitter_pp_ps (noiseless), power_mw, edge_errors | 2.02, 6.97, 0 (2.02, 7.79, 0) | | |
| CPU seconds, line / detector / model bench | 329 / 412 / 271 | 362 / 398 / 215 | 289 / 428 / 244 |

- The power at tt and 400 MHz fell by 0.82 mW, to 6.97 mW, which leaves 1.03 mW for the logic under the 8 mW row. The loop bench's transistor run took 1,059 s and 12,836 time points (1,342 s before) and peaked at 4.7 GB.
- The line deck has 2,879 transistors (3,311 before) and peaks at 2.3 GB, the detector deck 1,987 (2,419) at 1.6 GB, the path deck of the fit 2,133 (2,565) and the register deck 992 (864). The loop bench's transistor deck has 5,828 (6,308).
- The cold starts of the model bench ran the logic as it stands, which still calibrates with 32 cells, so they took K as 32/20 of the line's ratio (10.33 in band 0 at tt against the line's 6.27, 19.0 in band 1). Their lock counts say nothing about the channel mapping until the logic takes M = 20. The logic bench on the new fitted lines gives failures = 17 (`signoff sim signoff/distal.toml logic`, same commit). Its twelve cold starts fail on a calibrated K 1.6 times the line's (one of them is the listed miss cold_start_ss_300), and the other six failing cases (word_124_to_0, the two period steps, lock_channel_ss_220 and the two slews at ff) were not looked into.

## Fine selects overshoot on a carry

- In the register runs of the fine decoder above, code changes with a carry drove selects beyond the new code high for a moment (every carry of the sequence at tt and ff, 11 to 12 and 15 to 16 at ss): from 15 to 16 all 20 selects were high from 560 to 820 ps after the clock edge at tt (720 to 1,020 ps at ss, 440 to 680 ps at ff), and from 7 to 8 selects 8 to 10 at tt and 8 to 14 at ff. A thermometer decode is monotonic only if its input bits change together.
- Cause: a fine latch writes a 1 through its nfets before it writes a 0 through its pfets, which lag by the write_n inverter, so the rising bits lead the falling ones and the decoder sees the OR of the old and the new code for 100 to 260 ps.
- The overshooting selects belong to cells at and beyond the new code. At 400 MHz the next rising edge enters the line about 525 ps after its path's edge at tt (160 ps before it at ss, 984 ps after it at ff) and takes about 95 ps a cell at tt, so it reaches those cells after the overshoot has ended, with the least room at tt for a change from 1 to 2 (about 15 ps, an estimate from the register run and the line's cell delay, not a run of the path). The binary groups of the 32-cell line saw the same OR code.
- The third bullet's estimate was wrong for the path's own edge. The write follows that edge out of the mux, so the edge is in the line's first cells while the selects move, and the loop bench's one-step change from 7 to 8 and back gave 168 ps of period jitter at tt.

## Fine select rank

Each of the 20 selects is now latched a second time after the decoder. The rank is a pass gate into a storage inverter with a weak keeper and a select driver, closed from the start of the write pulse and opened when the pulse ends, so the decoder's passing codes never reach the line and each select changes once, from its old level to its new one. A caught edge then takes a delay between the old code's and the new one's. The rank's clocks come from `write` through two inverters, and the nfet of each keeper is cut while the rank is open. The register has 647 transistors (463 before), so the master, set and reset paths carry 184 more each.

The code_reg bench now steps the fine code through 7, 8, 7, 15, 16, 15 and 7 in its cases, and counts every select crossing that a monotone change would not make and every select that is not the new code's thermometer before the next change (project row fine_select_glitch, at most 0). On the register without the rank it counted 24, 22 and 26 at tt, ss and ff, with selects high for up to 233, 284 and 206 ps beyond the new code (commit 13b7437). With the rank (`signoff sim signoff/distal.toml code_reg`, and `benches/crossings.toml` for the crossings, commit c6e9a7d, schematic):

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|---|---|---|
| fine_select_glitch | 0 | 0 | 0 | 0 | 0 |
| glitch_count | 0 | 0 | 0 | 0 | 0 |
| race_count | 0 | 0 | 0 | 0 | 0 |
| shortest mux output pulse over the cases (ps) | 963 | 563 | 871 | 541 | 1023 |
| partial writes, window close (ps) | 0, 809 | 0, 1105 | 0, 572 | 0, 1006 | 2, 758 |

At tt_027C_1v80_rc_high and tt_027C_1v80_rc_low every count is 0 as well, with shortest pulses of 955 and 968 ps. The selects now move when the write pulse ends, near the window close of the table, instead of during the write. The shortest mux pulse at ss fell from 602 to 563 ps, because the rank's first inverter loads `write`.

### Failures met

- Keeper at ss and -40 C. With an uncut keeper of 0.42/1 um the pass gate could not lift a storage node held at 0: the node stopped at 0.53 V and the decoder's output sagged to 1.45 V, so every select stayed low. The keeper's nfet is now cut while the rank is open.
- Rank clock from write_b. A first buffer on write_b slowed the NAND that drives it, so after a short clock low the write started late, the hold started after the tap had fallen, and the mux output rose again at ss (glitch_count 2, a 245 ps pulse). Wider pull-ups on write_b added drain load to the same NAND and gave a second clock edge in most cycles of the sweep. The rank now takes its clocks from write, and write_b is as before.
