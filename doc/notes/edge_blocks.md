# Edge block failures

These are the failures met while sizing rx, pd, code_reg, rs_combiner, out_buffer and div4 on the schematic, at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The figures are from short testbenches of each block, run while sizing, and those decks are not in the project yet.

## code_reg bits would not write

The first deck left every q high at tt, and the load latch output never followed load.
The tristate pull-up of two 0.42 um pfets in series was no stronger than the 1 um long keeper nfet, and the write pulse lasted only about 0.25 ns.
Fix: the tristate pfets widened to 1.26 um and the pulse chain given 0.6 um gates, so the pulse is 0.46 to 0.89 ns and every bit writes at all three corners.

## pd decision remembered the last cycle

After an early decision the flip came at +1.7 to +3.6 ps of skew, and after a late one at -2.3 to -7.2 ps.
The NAND SR latch loaded the StrongARM outputs by an amount that depended on its own state, because the gate charge of a stacked input depends on the node below it.
Fix: equal inverters between the StrongARM outputs and a NOR SR latch, so both outputs start every evaluation from the same state.

## pd tail carried the previous d

With the inverters in, the flip still came at +0.4 to +1.9 ps after an early decision and at +1.9 to +7.0 ps after a late one.
When d stays high into the precharge phase the d input device charges the tail from the precharged x1, so the tail started each evaluation at a voltage set by the previous cycle.
Fix: the tail precharged by a 0.42 um pfet on clk, and both histories now flip at the same skew to within 0.1 ps.

## pd offset from the d dummies

The flip then sat between +3.0 and +8.1 ps (d late) at tt, although the two inputs crossed 50% together.
The plain dummies on d (devices with source and drain tied) matched the clk load at 50%, but clk also carries the Miller charge of the tail and precharge drains that fall during evaluation, so above 0.9 V d led clk by up to 7 ps.
Fix: the d dummy made an inverter of the tail and precharge widths, which gives 5.37 fF on d against 5.33 fF on clk and an offset of -0.85 to -2.25 ps over the corners. The recovery repair below widened both to 9.4 to 9.7 fF.

## div4 output high during reset

At start-up ck_ctl rose to 1.87 V while rst_n was still low.
The clear acted through the flip-flops, so out kept its arbitrary start-up state until two ck edges had passed.
Fix: the output gated with rst_n in a NOR, and ck_ctl now stays below 30 mV during reset at every corner.

## rs_combiner set and reset mismatch

The first sizing gave 84 ps from set to out and 95 ps from reset to out at tt.
Both inputs use the same NAND pulse generator so that they load the match buffers equally, and the reset pulse then needs one more inverter to drive the nfet pull-down.
Fix: the nfet on the delayed input of the set NAND narrowed to 0.6 um, which leaves the input loads equal, and the difference is now 1.6, 5.6 and -0.8 ps at tt, ss and ff.

## out_buffer rise slower than fall

With a p to n ratio of 2 in every stage the rising output came 12 ps after the falling one at tt.
The inner stages alternate and cancel, so the last stage into 1 pF sets the mismatch.
Fix: a ratio of 2.45 on the last stage alone, and the difference is now +0.7, +6.8 and -3.3 ps at tt, ss and ff.

## Output power over its budget

rs_combiner and out_buffer together draw 1.79 mW at tt and 400 MHz into 1 pF, against 1.65 mW in the power budget.
The 1 pF alone takes 1.30 mW, and the buffer's own gate, junction and crowbar charge adds 0.41 mW where the budget allows 0.25 pF (0.33 mW).
Fix: the last stage cut from 42/99 um to 33.6/82.3 um (a taper of about 5 from 1 pF), which saved 66 uW, and the remaining 0.14 mW is not yet recovered.

## pd aperture with a short clk low time

With pd's clk taken through the replica's tap mux and fine line, every fine cell heavy as during calibration, the clk low time at ss and 60% input is 420 ps, and the aperture grows from 1.8 ps (fine line at code 0, 463 ps low) to 3.2 ps, with the flip at -1.2 ps going up and -3.4 ps going down (detector bench, schematic). No decision stuck at any corner, and the replica path gives the same low time in the line bench (461 ps). The shorter low times of 254 to 360 ps at ss are the master path's, which reaches pd's d input, so the precharge repair of pd still stands, together with the balanced tap mux.

## pd recovery after a short clk low time

The precharge devices of 0.42 um left the side that decided last 0.40 V low after a 200 ps clk low time at ss (1.43 V), so the next decision repeated the last one. On a scratch deck of pd behind the fine line's end buffer (schematic, 1 ps sweeps of d up and down at 400 MHz) the dead band was 26 ps at tt and 200 ps, 22 ps at ff and 150 ps, and at ss no flip came within 30 ps either way at 150 and 200 ps.
- Wider precharge alone (1.26 um) left 3.1 ps of dead band at ss and 200 ps, and an equalising pfet alone left 3.2 ps.
- Both are used: set_b and reset_b precharge at 1.26 um, x1, x2 and the tail at 0.84 um, and a 0.84 um pfet across set_b and reset_b on clk low. At ss and 200 ps both sides now start 2 mV apart at 1.773 V, and the dead band is at most 0.1 ps at every corner from 200 ps up.
- 1.26 um on every precharge device made clk's load 10.7 to 12.1 fF, so clk stopped short of ground at a 150 ps low time and the dead band at ss grew to 3.8 to 5.1 ps. An equaliser across x1 and x2 changed nothing measurable and was left out.
- The d-side dummy pfet is the sum of every pfet on clk (5.88 um). A dummy 0.84 um narrower moved the flip point by 1.4 to 2.9 ps.
- Open: at ss and a 150 ps low time (138 ps at the pin) a 2.6 ps dead band is left. The balanced tap mux keeps clk's low time far above that.

Each input now carries 9.4 to 9.7 fF in place of 5.3 fF. The clk-to-early delay grew by 9 to 25 ps, and the edges that reach pd by 6 to 15 ps, on both paths alike. The detector bench (schematic) gives an offset of -1.31, -1.22 and -0.53 ps and an aperture of 1.13, 1.12 and 1.93 ps at tt, ss and ff, against -1.25, -2.30 and -0.60 ps and 1.02, 3.16 and 1.63 ps before.

## Master register took a code with no tap

The master's holding register wrote on every master edge while the logic changed its one-hot code on ck_ctl. A select rose through two 0.42 um nfets in series and fell through 1.26 um pfets, so at ss a 1 needed 168 ps more set-up than a 0, and a change in between left no tap selected. The path then stopped, and nothing but rst_n could clock its register again. The code_reg bench's sweep gave 7 such writes at ss on the old register (schematic, a scratch copy of the bench outside the project). The set-up and delay figures below are from scratch decks with the tap mux as load (schematic).
- The register now holds the 6-bit binary tap and decodes the selects after its latches with two static 3-to-8 decoders, so a half-written code still selects exactly one tap.
- The write nfets are 0.84 um. At ss a 1 then needs its change 140 ps before the write pulse ends and a 0 needs 152 ps (12 ps apart). With 1.26 um nfets they were 109 and 165 ps.
- The master loads through m_load like the channel, so its code is stable for a logic cycle before a write.
- The first decoder (0.42 um NAND pfets) put a valid select 574 to 673 ps after the write pulse at ss. Wider devices bring it to 452 to 649 ps, 160 to 206 ps later than the one-hot register.
- The write pulse NAND takes rst_n, so nothing is written during reset, and the register resets to tap 0 and fine 0 through one 0.42 um pfet a bit.
- The bench's ff run needs about twice the Newton iterations a point of ss. Neither the step limit nor the tap levels changed that, so the bench sweeps one pair of codes (7 and 56, every coarse bit flips) with the two directions 25 ps apart to stay near 2 CPU-minutes.

## out_buffer balance moved with the corner

At the crossings the buffer's rise less fall delay was +20.0 ps at ss with 1.71 V and -40 C and -7.4 ps at ff with 1.71 V and 125 C, 27 ps apart, so no ratio on the last stage alone could hold it within 10 ps everywhere (out_buffer bench, `signoff sim benches/crossings.toml out_buffer`, schematic).
Each stage's rise less fall drifts with the p to n strength of the corner, by an amount that grows with the stage's delay, and the drifts of odd and even stages cancel. In the taper of five, stages 2 and 4 took 39 ps more than stages 1 and 3 at tt, so their drift won.
Fix: stage 3 cut to 5.6/11.2 um, which slows it and speeds stage 2, and the last stage's ratio set to 2.17 (33.6/73 um) to centre the result. Rise less fall is now -2.8, +7.5 and -7.7 ps at tt, ss and ff, and +7.9 ps at ss with 1.71 V and -40 C, -5.1 ps at ff with 1.71 V and 125 C and -2.8 ps at tt with either passive corner (the bench holds no MIM or resistor), and the buffer and spine draw 1.661 mW at tt against 1.706 mW before.

## Combiner fight from reset

After reset both channel paths sit at tap 0 and fine 0, so set and reset reach the combiner together, its pull-up fights the pull-down on every cycle, and runt pulses leave while the first mapping moves the reset edge away.
rs_combiner now has an enable, ck_en, which the logic holds low until the channel's first load of mapped codes. While it is low, the last stage of the set pulse delay is held low, so no set pulse forms, and an nfet holds the output low. The set edge still passes only the two nfets of its NAND, so its delay moved by 1.5 ps at tt.
With set and reset together the combiner draws 187 uW at tt with ck_en high and 47 uW with ck_en low, the rest being its delay chains, and ck_out stays below 1 mV (0.21 mV at ff with 1.71 V and 125 C) in the out_buffer bench.

