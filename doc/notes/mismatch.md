# Channel duty with device mismatch

Two mismatch samples of the channel path at tt set the duty that the channel bench will have to hold with calibration and remaps on top. They were run on the 20-cell line before that bench exists, to compare with the two samples of the 32-cell line (+15.9 and -20.5 ps of set-to-reset parting, 50.93 and 49.10% duty).

## Deck

The deck was a scratch deck outside the project, on the cells of commit 1bdb913 (schematic), whose channel path is the same as today's apart from the holding register, which it does not hold. It had 2,476 transistors:

- an ideal 400 MHz source of 50% duty through 50 ohm into `rx`, with `div4` on the receiver's output
- 33 coarse cells in band 0, each tap loaded as by the master and replica muxes
- two tap muxes and two 20-cell fine lines with DC selects, each mux's tick loaded by the register's clock input
- `rs_combiner` with ck_en high, `out_buffer` and 1 pF on ck_out

The set path sat at tap 9, fine 10, and the reset path at tap 28, fine 13, 1250.0 ps later at nominal. Mismatch came from the kit's own switch (`MC_MM_SWITCH=1`, as in the combined library's `tt_mm` section) with `.option seed` 1 and 2, which draws a threshold shift for every transistor. Duty and high time are the mean of 12 ck_out periods from 8.8 ns, a multiple of four, since div4 puts a 1 ps pattern on one ck_in edge in four.

## Results

| Figure | nominal | seed 1 | seed 2 |
|---|---|---|---|
| ck_out duty (%) | 50.16 | 48.62 | 49.86 |
| set-to-reset parting against nominal (ps) | 0 | -25.9 | -16.4 |
| of which the fine lines (ps) | | -24.0 | -11.2 |
| of which coarse cells and tap muxes (ps) | | -1.9 | -5.2 |
| combiner and buffer, ck_out high less the set-to-reset gap (ps) | +3.9 | -8.6 | +12.8 |
| CPU seconds | 476 | 483 | 516 |

- Both samples hold the duty row's 3 points. Two samples give no sigma, and these are no smaller than the 32-cell line's.
- The combiner and output buffer moved the high time by -12.6 and +8.9 ps on their own, as much as the fine lines in seed 2. The duty budget of the architecture counts only the path mismatch and the buffer at the crossings.
- The deck needed a 2.5 ps step limit: halving 5 ps moved the duty by 0.065 points, halving 2.5 ps by 0.017 points. The channel bench must take its limit from the same check.
- In the kit's nfet_01v8 model the mismatch term is multiplied by the geometry factors, so a 0.42/0.15 um nfet draws a threshold spread of about 56 mV against 13.4 mV from its matching constant alone, while the pfet term is not scaled. The kit was used as it is, so the nfet share of these figures may be pessimistic.
