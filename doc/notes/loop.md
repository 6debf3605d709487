# Loop integration failures

These are the failures met while putting the blocks together into the master, channel and top levels and closing the loop in ngspice with the logic in d_cosim.

## Holding register could never load

The holding register of each path is clocked by that path's own output, so that codes change between the path's edges.
At power-up the latches hold an arbitrary code, and a code with no tap selected gives no edge to clock in a better one.
We added rst_n to code_reg, which forces tap 0 and fine 0 while it is low, so the path runs from the first reference edge.

## Logic outputs stayed unknown

The first loop deck held rst_n low from time zero, and every output of the logic stayed X after the reset was released.
Icarus runs an asynchronous reset on the edge of rst_n, and a level that is low from the start has no edge, while ck_ctl is stopped by the same reset.
The loop deck now starts with rst_n high for 100 ps and then drops it, which the hardware's power-on reset also does.

## Coarse line lost its first pulses

In the line bench the first rising edges took 140 to 230 ps a cell against 74 ps later, and a pulse died near cell 30 in the first cycles.
The unused band capacitors hang from a plate whose nfet switch is off, and the first falling edges on the cell's internal node pull the plate below ground, where the switch's drain junction conducts and the capacitor loads the node on falling edges only.
After about eight reference cycles the plates have pumped up, the junctions stay off and rising and falling delays agree.
The line bench now times each cell on its last edge, and the loop run spends its first 30 reference cycles on the register preset anyway. The cell itself is still open: a switch between the node and the capacitor, with the capacitor's other plate at vss, would remove the effect.

## Simulation time

The first loop deck took 130 ms a time point with ngspice's default sparse solver, most of it in matrix factorisation of about 30,000 equations.
KLU cuts the factorisation by a factor of 20 and bypass saves another quarter, so the loop decks run with `klu bypass=1`.
A looser truncation tolerance (trtol of 15) with a 25 ps step limit halved the time points again, and moved a tap delay by 3 ps in 1.4 ns against the default.

## Closing the loop step by step

The loop was closed on behavioural blocks first, and transistor figures then replaced the behavioural ones. Each step below is a run that can be repeated, and the numbers are at tt_027C_1v80 and 400 MHz.

| Step | Line and detector | Start | Result |
|---|---|---|---|
| 1 | behavioural line of the logic testbench (36 ps coarse, 10 ps fine, K = 3.6), ideal detector | 120 ps early | locked after 17 logic cycles, dither of one step (case preset_lock) |
| 2 | line fitted to the transistor line bench (73.5 ps coarse, 10.63 ps fine, K = 6.92, master 14.7 ps faster than the replica at equal taps), ideal detector | 157 ps early at (28, 27) | locked after 17 logic cycles at (30, 27) and (30, 28), dithering between -8.4 and +2.2 ps (loop bench, settling run) |
| 3 | every block on transistors, codes held at step 2's lock | at (30, 27) | master 9.2 ps early of the replica edge against 8.4 ps predicted, detector early in every cycle (loop bench, transistor run) |

Step 2 moved the lock point from the plan's band and code to band 0 and n = 30, because the coarse cell is twice as slow as planned, and the acquisition then carried once, from (28, 31) to (29, 28). Step 3 moved the residual error by 0.8 ps, within the detector's measured offset.
The blocks were not swapped in one at a time inside one deck. The logic's loop dynamics come only from steps 1 and 2, and step 3 holds the codes.

## Whole loop disagrees with the two-run form (open)

A run of the whole loop as one deck at tt (the logic in d_cosim, every block on transistors) was stopped unfinished at 320 ns of simulated time.
It was released 157 ps early at (28, 27) like the settling run, and its acquisition steps matched the settling run up to (30, 29). There the settling run and the transistor run both put the master within one step of lock (the transistor run measured 9.2 ps early at (30, 27)), but the whole loop read early again and stepped on to (31, 26) and (31, 30), about 100 ps late by the line bench's taps.
The cause is not found yet. The run's waveforms are written only at its end, so the detector output of that run was not seen. Every decision of that run since the release read early, with no reversal, so a detector that is never clocked or an early net held high would give the same sequence. Candidates are the detector input or output under the logic's bridges, and the decision timing through div4 and the synchroniser, which the two-run form does not exercise. The bit order of the logic's outputs at the d_cosim boundary was checked on a small deck (most significant bit first) and is not the cause.
