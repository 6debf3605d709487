# Simulator options

The first loop ran its timing decks with trtol=15 and a 25 ps step limit. A whole-loop run that wrote its waveforms every 20 ns showed the master path about 50 ps longer than the two-run form had predicted, and the cause was the simulator, not the loop.

## Study

We ran the master line at a fixed code (band 0, master at tap 28 and fine 27, the channel's two tap muxes on every tap, two fine lines at codes 0 and 16 into a detector) at tt_027C_1v80 and 400 MHz for 14 reference cycles, once for each setting below, all with `method=trap klu bypass=1`. The circuit is the first loop's line deck at that code, with the first loop's coarse cell. The offset is the master path's edge less the replica path's edge in the last cycle, and the fine step is a sixteenth of the skew between the two fine lines.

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
- Halving the limit from 5 ps to 2.5 ps moved the offset by 2.8 ps, a little over the 2 ps we aimed for, and the fine step by 0.02 ps. Halving it again doubles the cost of every timing deck once more.

## Choice

Every timing deck runs with a 5 ps step limit (`benches/simulator.inc`) and the default truncation tolerance (`[spice] options` of the configuration). The offset is then within about 3 ps of the 2.5 ps result, a third of a fine step, where the first loop's options were 54 ps off.

These runs were made with scratch copies of the first loop's line deck. `make convergence` runs the same measurement from the deck `benches/convergence.sp` with the present coarse cell, under the first loop's options (variant 1), 10 ps (2), the chosen options (3) and the chosen options halved (4).

## Cost

At 5 ps a timing deck takes about 4.5 times the time points of the first loop's options. A master-line deck of about 2,500 transistors takes about 0.1 s a time point on this machine, and a channel deck about twice that. Every SKY130 device instance holds its own copy of the kit's model cards, about 1.5 MB, so a line deck takes about 5.5 GB and the whole channel more. Several of these at once ran the machine out of memory, and the kernel stopped the largest runs.
