# Crossings

The signed-off corners pair slow devices with the low supply and the hot end, and fast devices with the high supply and the cold end. The crossings take the other pairings once, outside CI, through `benches/crossings.toml`: ss devices at 1.71 V and -40 C, ff devices at 1.71 V and 125 C, and typical devices with the kit's resistors and capacitors at their high and at their low corner. Each run is `signoff sim benches/crossings.toml BENCH --corner NAME` on the schematic with the converged simulator options.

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
