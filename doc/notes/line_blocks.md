# Line blocks

The figures in these notes are from short testbenches of each block on the schematic, run at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89 while the blocks were sized. Those decks are not in the project yet, and the block figures that the loop uses come from the line bench inside the loop bench.

## Coarse cell too slow in band 0

- The first coarse cell (enable NAND2 of 1 um devices, driver of 1 and 2 um) took 101 ps rising and 119 ps falling per cell in band 0 at tt, against 31 to 40 ps.
- Two gate delays into the tap load (next cell, four mux inputs and 3 fF of wire) are slow in SKY130. A cell four times wider still took 57 ps rising and 79 ps falling, and an inverter pair with no enable took 59 ps.
- We widened the enable gate to 2.5 and 3.5 um nfets with a 4.5 um pfet and the driver to 3 and 7 um, which gives 72 ps at tt, 94 ps at ss and 55 ps at ff. This still misses the target, and at ss a 400 MHz reference needs n of about 27, below the search window.

## Coarse cell edges apart under band load

- With a 4 um pfet against 3 and 4 um nfets in the enable gate, a 160 fF band load gave 231 ps rising and 294 ps falling per cell at tt.
- Under a large load the mid node sets both edges, and its pull-up was weaker than its pull-down.
- We set the pfet to 4.5 um over 2.5 and 3.5 um nfets and the driver to 3 and 7 um, which holds rise and fall within 7 ps in every band at tt. At ss they are still 29 to 44 ps apart in bands 1 to 3, so the high pulse narrows by about 1 ns over 35 cells at 200 MHz.

## Band spacing

- The first band capacitors (26, 49 and 95 fF) gave band ratios of 1.42, 1.64 and 1.73.
- We had sized them from a sweep of one capacitor on an earlier cell, whose delay per femtofarad differed from the final cell.
- We moved to 38, 49 and 83 fF (MIM sides of 4.21, 4.8 and 6.29 um), which gives 1.56, 1.62 and 1.60 at tt.

## Fine step too large

- The first fine line stepped by 26 ps on rising edges at tt, and with the heavy branch moved to the top of the combiner stack the heavy path became 3 ps faster than the light one.
- The combiner input at the bottom of the NAND2 stack is about 15 ps slower than the one at the top, which is larger than the load of the extra inverter itself.
- We split the combiner pulldown into two stacks with the inputs in opposite order (two more devices a cell) and set the branch nfets to 0.68 um, which gives 10.0 ps at tt.

## Low pulse at the fine-line output

- At ss the fine line as first sized fell 0.37 ns later than it rose at code 0, and with the mux falling about 0.5 ns later than it rises the low pulse at 400 MHz could close for the slowest tap with every cell heavy.
- Both blocks pass the falling edge through weaker paths, the mux through its 4-high stacks and the fine cell through its branch pfet and split combiner.
- We skewed the fine cell toward the falling edge (branch pfet 0.75 um, combiner pfet 0.9 um), so the line falls 0.22 ns early at tt. The low pulse at the fine-line output at 400 MHz (tap 35, code 0) is now 1.09 ns at tt and 0.64 ns at ss.

## Mux tap spread

- The first tap mux spread its rising-edge delay over 48 ps across the taps at tt, against 3 ps.
- A rising tap turns off one device in each stack, and the internal nodes on its output side must follow, which costs up to 22 ps in each NAND4 and 9 ps in the NOR4.
- We widened each input's parallel device with its depth in the stack (27, 38 and 14 ps per um at the three levels), which brings the spread to 2.2 ps at tt, 3.3 ps at ss and 2.8 ps at ff.

## Mux falling edge

- The first mux took 0.75 to 0.86 ns for a falling tap at tt, which narrowed the low pulse to about 0.6 ns before the fine line.
- The falling edge passes three 4-high stacks, and the NOR4 pullup of 0.64 um pfets was the slowest.
- We widened the NOR4 pfets to 2 um, the output gate nfets to 1 um, the second-level nfets to 0.55 um and the first-level select nfets to 1.26 um, which gives 0.51 to 0.67 ns at tt and 0.73 to 0.93 ns at ss.
