# Crossings

The signed-off corners pair slow devices with the low supply and the hot end, and fast devices with the high supply and the cold end. The crossings take the other pairings once, outside CI, through `benches/crossings.toml`: ss devices at 1.71 V and -40 C, ff devices at 1.71 V and 125 C, and typical devices with the kit's resistors and capacitors at their high and at their low corner. Each run is `signoff sim benches/crossings.toml BENCH --corner NAME` on the schematic with the converged simulator options.

## Repaired design

On this release's cells (the balanced tap mux, the repaired pd and the binary holding register) the coarse, tap mux, holding register, line and detector benches ran at the four crossings (`signoff sim benches/crossings.toml coarse tap_mux code_reg` from the working tree of commit f21bd85 with the crossings configuration of fce05d3, and `signoff sim benches/crossings.toml line detector -j 4` on commit fce05d3, schematic). Every row of these benches holds at every crossing but the tap mux's rise-fall difference at ss and -40 C.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | tt_027C_1v80_rc_high | tt_027C_1v80_rc_low |
|---|---|---|---|---|
| coarse cell, band 0 and band 1 (ps) | 78.44, 191.36 | 65.28, 119.50 | 64.32, 145.27 | 64.22, 123.94 |
| band ratio | 2.440 | 1.831 | 2.259 | 1.930 |
| coarse rise less fall, worst band (ps, project row at most 3) | 1.40 | 0.20 | 0.15 | 0.06 |
| tap mux, rising and falling tap, worst of taps 0, 21, 42, 63 (ps) | 484.7, 516.5 | 332.6, 326.7 | 362.4, 367.6 | 362.4, 367.5 |
| tap mux rise less fall (ps, project row at most 20) | 31.8 | 5.9 | 5.2 | 5.2 |
| holding register: writes with no tap or two (project row 0), partial writes | 0, 16 | 0, 1 | 0, 3 | 0, 3 |
| f_low_mhz (at most 200), f_high_mhz (at least 400) | 86.7, 634.1 | 139.5, 767.9 | 114.6, 779.0 | 134.3, 780.3 |
| overlap_pct (at least 10) | 28.4 | 58.4 | 37.0 | 53.4 |
| band 0 and band 1 cell, line bench (ps) | 78.53, 191.42 | 65.32, 119.53 | 64.37, 145.30 | 64.27, 123.97 |
| rise-fall a cell, line bench, worst band (ps) | 1.49 | 0.11 | 0.19 | 0.11 |
| H, least and greatest over both bands, n = 20 and 60, 40% and 60% input (%) | 39.9, 63.0 | 38.3, 59.5 | 39.4, 60.9 | 39.3, 60.9 |
| detector offset, aperture, worst of 40 and 60% input (ps; project rows at most 5) | -2.90, 1.02 | -0.16, 1.05 | -1.21, 0.96 | -1.21, 0.96 |
| detector clk low time at 40% and 60% input (ps) | 1280, 778 | 1536, 1034 | 1468, 966 | 1468, 966 |

- The tap mux misses its project row at ss and -40 C: the falling tap takes 31.8 ps longer than the rising one, where at the signed-off corners the difference is 0.8 to 6.0 ps. The falling path runs through two pfets and two nfet stacks whose balance moves with temperature differently from the rising path's, and at ss the cold end slows the falling path most. The difference stretches the high time of each path's pulses by 31.8 ps, 1.3% of a 400 MHz period. The line bench's H there, which carries it, is at most 63.0% (band 0, n = 20, 60% input), against 86.5% with the old mux, which leaves the harmonic check (2T told for H up to about 93%) 30 points. The channel's duty takes its edges from the rising edges of the set and reset paths, which share one mux design. The mux is not resized here: recentring it would take about 13 ps from the falling path at every corner, which leaves the two crossings at about +19 and -19 ps and moves every fitted line. The miss stands on the pending list (tap_mux_crossing).
- The detector's offset is largest at ss and -40 C (-2.90 ps, a fifth of a fine step there), as on the two-band design (-2.25 ps); the passive corners give the tt figures, since its paths hold no kit resistor or MIM capacitor.
- rs_combiner and out_buffer run at the crossings in the output buffer bench (below). div4, which only the loop bench holds, has not; the loop bench is not part of the crossings configuration.
- A partial write is one whose write pulse came so near the clock edge that the register took some bits of the new code and kept others, so the path selected one tap that is neither the old nor the new code. None left no tap or two.

### Output stage

The output buffer bench ran at the four crossings with the rebalanced buffer (`signoff sim benches/crossings.toml out_buffer --corner NAME` on commit 2e59531, schematic). The buffer's rise less fall delay is +7.85 ps at ss and -40 C, -5.11 ps at ff and 125 C and -2.82 ps at tt with either passive corner, against the project row's 10 ps; before the rebalance it was +19.99 and -7.41 ps at the first two (`doc/notes/edge_blocks.md`). From set and reset to ck_out the difference is +10.87 and -8.46 ps at the first two, which takes in the combiner's own. With set and reset together and ck_en low, ck_out stays below 0.21 mV at every crossing.

## Cells with the mux hold and the fine select rank

The tap mux, line and detector benches ran again at the four crossings on the cells with the mux hold, the 20-cell line and the holding register's fine select rank (`signoff sim benches/crossings.toml tap_mux line detector -j 1 --out build/scratch/xings` on commit 8dc5efe, schematic). The holding register's own crossings run is in `doc/notes/line_blocks.md` (fine select rank). Every row of these benches holds at every crossing but the tap mux's rise-fall difference at ss and -40 C, as before.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | tt_027C_1v80_rc_high | tt_027C_1v80_rc_low |
|---|---|---|---|---|
| tap mux, rising and falling tap, tap 0 (ps) | 507.9, 537.9 | 348.8, 346.2 | 380.0, 383.5 | 380.0, 383.5 |
| tap mux rise less fall (ps, project row at most 20) | 30.1 | 2.6 | 3.6 | 3.6 |
| f_low_mhz (at most 200), f_high_mhz (at least 400) | 86.7, 634.2 | 139.5, 767.9 | 114.6, 779.0 | 134.4, 780.2 |
| overlap_pct (at least 10) | 28.4 | 58.4 | 37.0 | 53.4 |
| band 0 and band 1 cell, line bench (ps) | 78.53, 191.42 | 65.32, 119.53 | 64.37, 145.30 | 64.27, 123.97 |
| rise-fall a cell, line bench, worst band (ps) | 1.49 | 0.11 | 0.19 | 0.11 |
| H, least and greatest over both bands, n = 20 and 60, 40% and 60% input (%) | 39.3, 61.1 | 39.0, 59.8 | 39.4, 61.0 | 39.5, 61.0 |
| detector offset, aperture, worst of 40 and 60% input (ps; project rows at most 5) | -2.90, 1.11 | -0.17, 1.09 | -1.26, 1.28 | -1.26, 1.28 |
| detector clk low time at 40% and 60% input (ps) | 1362, 860 | 1523, 1021 | 1483, 982 | 1483, 982 |

- The tap mux's falling tap is 30.1 ps slower than its rising one at ss and -40 C, against 31.8 ps on the cells before the hold; the mux itself did not change, and its load did. The miss stays on the pending list (tap_mux_crossing).
- The line's range and overlap moved by at most 0.1 MHz and 0.1 point from the run of commit fce05d3, and H by at most 2 points, since the mux hold keeps each path's output high over a tap change and shapes no pulse in steady running.
- The detector's offset at ss and -40 C is -2.90 ps again. Its clk low time there is 82 ps longer at both input duties than in the run of commit fce05d3, before the mux hold (1362 against 1280 ps at 40% input, 860 against 778 ps at 60%), and 15 ps longer at the passive corners (1483 against 1468 ps). At tt the CI run of commit 3dba0e6, which had the mux hold but not the rank, gave 1484 and 982 ps, so the change came with the mux hold and not with the rank.

## Two-band design

The coarse, line and detector benches ran at the four crossings on the two-band design (`signoff sim benches/crossings.toml coarse` by corner, and `signoff sim benches/crossings.toml line detector -j 4`, schematic). Every row of these benches holds at every crossing.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | tt_027C_1v80_rc_high | tt_027C_1v80_rc_low |
|---|---|---|---|---|
| f_low_mhz (at most 200) | 86.9 | 139.6 | 114.7 | 134.5 |
| f_high_mhz (at least 400) | 637.0 | 767.0 | 779.7 | 781.0 |
| overlap_pct (at least 10) | 28.5 | 58.4 | 37.1 | 53.5 |
| band 0 and band 1 cell, line bench (ps) | 78.5, 191.4 | 65.3, 119.5 | 64.4, 145.3 | 64.3, 124.0 |
| band ratio, coarse bench | 2.440 | 1.831 | 2.259 | 1.930 |
| rise-fall a cell, line bench (ps) | 1.48 | 0.12 | 0.18 | 0.11 |
| H at n = 20 and n = 60 in band 0, 60% input (%) | 86.5, 68.9 | 62.4, 62.3 | 72.9, 65.5 | 72.9, 65.5 |
| detector offset, aperture (ps) | -2.25, 2.13 | -0.27, 1.07 | -1.25, 1.02 | -1.25, 1.02 |
| detector clk low time at 60% input (ps) | 433 | 1010 | 822 | 822 |

- The capacitor corner moves band 1 alone, since band 0 has no capacitor switched in. The least overlap of the bands is at ss and -40 C, where band 1 is slowest against band 0.
- The detector's paths hold no kit resistor or MIM capacitor, so the two passive corners give the same detector figures as tt.

## Four-band design

The figures below are from the four-band design of the previous release.

### Detector

| Corner | Offset (ps) | Aperture (ps) |
|---|---|---|
| ss_n40C_1v71 | -2.29 | 0.62 |
| ff_125C_1v71 | -0.51 | 0.55 |
| tt_027C_1v80_rc_high | -1.00 | 0.48 |
| tt_027C_1v80_rc_low | -1.00 | 0.48 |

- The detector works at every crossing. The offset at ss and -40 C is the largest met so far (-1.50 ps at ss_125C_1v71, -1.00 ps at tt and -0.50 ps at ff_n40C_1v89), about a sixth of a fine step at ss, and it moves the master's lock point by that much.
- The detector deck holds no kit resistor or MIM capacitor, only devices and wire capacitors, so the two passive corners give the same figures.

### Line

The line deck was not run at the crossings on that design.
