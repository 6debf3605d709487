# Crossings

The signed-off corners pair slow devices with the low supply and the hot end, and fast devices with the high supply and the cold end. The crossings take the other pairings once, outside CI, through `benches/crossings.toml`: ss devices at 1.71 V and -40 C, ff devices at 1.71 V and 125 C, and typical devices with the kit's resistors and capacitors at their high and at their low corner. Each run is `signoff sim benches/crossings.toml BENCH --corner NAME` on the schematic with the converged simulator options.

## Detector

| Corner | Offset (ps) | Aperture (ps) |
|---|---|---|
| ss_n40C_1v71 | -2.29 | 0.62 |
| ff_125C_1v71 | -0.51 | 0.55 |
| tt_027C_1v80_rc_high | -1.00 | 0.48 |
| tt_027C_1v80_rc_low | -1.00 | 0.48 |

- The detector works at every crossing. The offset at ss and -40 C is the largest met so far (-1.50 ps at ss_125C_1v71, -1.00 ps at tt and -0.50 ps at ff_n40C_1v89), about a sixth of a fine step at ss, and it moves the master's lock point by that much.
- The detector deck holds no kit resistor or MIM capacitor, only devices and wire capacitors, so the two passive corners give the same figures.

## Line

The line deck has not been run at the crossings yet (pending row crossings).
