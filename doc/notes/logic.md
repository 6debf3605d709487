# Logic notes

## Loop

After a loss of range (n below 16), a restart from the present codes would re-enter ACQUIRE below the floor and fall straight back out.
Acquisition from there can only step toward the stable point at zero delay, and there is no band search yet to bring n back into the window.
A range fault now sets lost and waits in ERROR until restart is written, manual is set or enable is cleared, whatever hold says.

## Channel

The remap rule on the ideal set code alone never remaps word 0, so the reset path would keep the P/2 of the old period through a 5% step (6 to 20 fine steps at the reset path).
The reset path depends on P as well as on u, and u is 0 at word 0.
The channel now also remaps when the mean P moves by 1.5 fine steps (0.75 at the reset path) or when K changes.

With an application every two clocks, the codes would change on the ck_ctl edge where ch_load falls.
The holding registers latch ch_load while their path clock is low and write after its rising edge, so a path edge near that ck_ctl edge could write a half-changed code.
Codes now change only when ch_load has been low for a full clock, and an application takes three clocks.

Generic synthesis in Yosys gives 4227 cells and a longest path of 442 gates, from the phase word to the channel codes.
The mapping is recomputed in one clock as an 8 by 18 bit product, two 6-bit restoring divisions of 19-bit values and the adders between them.
This is open. It has not been timed yet, and with 442 gate levels it is not expected to meet 10 ns at ss_100C_1v60. It is also nearly three times the 1500 cells of DISTAL architecture, Budgets. A mapping pipelined over a few clocks would add its latency to every application, and the loop run's word window would have to allow for it.

## Bench

A detector model that says early when (master - replica) mod T < T/2 fails both lock cases.
That rule calls the master early just after a replica edge, where it is late, so the only stable point of the loop is at T/2.
The bench's model says early when (replica - master) mod T < T/2, which puts the master edge in the half period before a replica edge.

The preset lock case first failed its mean-delay check by 397 ps while the master dithered by one step at lock.
The check compared the master delay, which includes the replica's fixed 400 ps, with the period.
The check now subtracts the replica delay.

A flop left without a reset value (ch_load, in a copy of the logic) passed the reset case.
The case ran last, after the other cases had driven every flop to a known value.
The reset case now runs first, from the simulator's unknown state, and fails on that copy with one unknown bit.

## Tools

Icarus rejected `state_next = hold ? StateError : StateIdle` as an assignment that needs an explicit cast.
Icarus types a conditional between enum values as a plain vector.
The choice is written as two if branches.
