# DISTAL

DISTAL is one channel of a calibrated digital delay-locked clock generator for the PHY of a wide stacked-memory interface, in SKY130 at 1.8 V from -40 to 125 °C. It takes a 200 to 400 MHz reference and returns a copy shifted by word/256 of a period. A master line of coarse cells and a fine line locks its delay to one reference period against a replica path. The logic measures the period in coarse cells and fine steps, maps the 8-bit phase word to a coarse tap and a fine code, and forms the reset edge as the set edge plus half a period. An RS latch combines the two edges into a 50% clock that drives a 1 pF clock spine.

The technique is the calibrated delay-locked line with phase-to-time mapping and RS-latch duty correction of the published design (RTL-based Clock Recovery Architecture with All-Digital Duty-Cycle Correction, ISSCC paper 14.1, its Figures 14.1.4 and 14.1.5), carried from 0.13 µm and 1.2 V to SKY130. The analog part is hand-written SPICE on the kit's `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`. The logic is SystemVerilog.

```
ck_ref -> rx -> ck_in -+-> coarse line: 64 coarse_cell with band loads, taps t0..t63 (t0 = ck_in)
                       |     +-> tap_mux (master code) -> fine_line -> pd.d   <- code_reg
                       |     +-> tap_mux (tap 0)       -> fine_line -> pd.clk -> early
                       |     +-> tap_mux (set code)    -> fine_line -> set   -+  <- code_reg
                       |     +-> tap_mux (reset code)  -> fine_line -> reset -+-> rs_combiner -> out_buffer -> ck_out (1 pF)
                       +-> div4 -> ck_ctl -> distal_logic (SystemVerilog) -> codes, loads, status
```

This release closes the first loop. Band search, the harmonic check and the calibration of K are not built yet, so the loop starts from preset codes and a preset K, and the rows that need them are open.

## Results

Every figure below is from the schematic (no block is drawn yet) at 400 MHz. The run that made it is named in the last column. Rows that are not met, or whose bench is not built, stand on the pending list (`signoff/pending`) with their reasons.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Source and run |
|---|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | schematic, loop bench: settling run and transistor run |
| start_error_ps (lock_start_error) | at least 100 | 157.2 | 150.9 | 153.4 | schematic, loop bench: settling run on the line fitted at that corner |
| quarter_error_ps (quarter_shift) | at most 50 | 1.2 | 1.2 | 5.9 | schematic, loop bench: transistor run |
| period_jitter_pp_ps (period_jitter), noiseless | at most 50 | 0.8 | 2.7 | 10.6 | schematic, loop bench: transistor run |
| power_mw (power) | at most 8 at tt | 6.37 | 5.46 | 7.96 | schematic, loop bench: transistor run, 400 MHz into 1 pF |
| failures (logic_bench) | 0 | 0 | | | logic bench, RTL in Icarus |
| reset_unknown_outputs (logic_reset) | 0 | 0 | | | logic bench, RTL in Icarus |

These figures were printed by `signoff sim signoff/distal.toml loop` at each corner and `signoff sim signoff/distal.toml logic`. The figures at ss and ff other than power are held to the same limits, and power at ss and ff is given for information.

The line bench inside the loop bench gives these block figures, also from the schematic at 400 MHz:

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| coarse step, band 0, mean of cells 32 to 59 (ps) | 73.5 | 97.5 | 56.3 |
| fine step (ps) | 10.63 | 14.35 | 7.03 |
| K, fine steps a coarse cell | 6.92 | 6.80 | 8.02 |
| preset codes (coarse, fine) | (28, 27) | (22, 15) | (39, 21) |
| lock after release, logic cycles (settling run) | 17 | 14 | 23 |

The lock transient at tt is in `doc/plots/lock_transient_tt_027C_1v80.png`.

The stretch rows (a fine step of 15 ps or less, duty within 50 ±1.5%) and the logic power are not measured yet, because the fine bench, the channel bench and the flow are not built. They gate nothing, so they are not on the pending list, and the sign-off run prints them as not measured.

The cost of the loop decks is given under Runs below.

## Sign-off

The project's sign-off is the `signoff` command, which must be installed on the machine (read `signoff help`). It runs the benches of `signoff/distal.toml` at the typical, slow and fast corners of `signoff/distal.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. While rows stand on the pending list the run ends in SIGNOFF OPEN, and no release is cut.

## Set-up and use

The EDA tools (ngspice 45, Icarus Verilog 13, Yosys, `signoff`) and the SKY130 kit under `$PDK_ROOT` come with the machine. The Python packages come from PyPI:

```
make setup     # numpy, matplotlib, pytest, cocotb
make loop      # the loop bench at tt_027C_1v80, with doc/plots/lock_transient_tt_027C_1v80.png
make test      # builds the logic, runs the unit tests, then signoff run signoff/distal.toml
```

`make loop CORNER=ss_125C_1v71` runs another corner. `make loop-whole` runs the whole closed loop on transistors as one deck (see Runs), which takes hours and is not part of CI.

## Ports

The top level is the subcircuit `distal` in `spice/distal.sp`, and its logic is `distal_logic` in `rtl/distal_logic.sv`.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ck_ref | in | reference clock, 200 to 400 MHz, from the controller |
| rst_n | in | power-on reset, active low, also forces every holding register to tap 0 and fine 0 |
| ck_out | out | shifted 50% clock into the 1 pF clock spine |
| ck_ctl | out | logic clock, ck_ref divided by 4 |
| early | out | detector decision, master edge before the replica edge |
| b0, b1, b2 | in | band, a thermometer of the three switched loads of every coarse cell |
| en0 to en7 | in | runs coarse cells 8g+1 to 8g+8 |
| m_lo0..7, m_hi0..7, m_f0..4 | in | master tap (one-hot groups, tap 8i+j) and fine code |
| s_lo0..7, s_hi0..7, s_f0..4 | in | set path tap and fine code |
| r_lo0..7, r_hi0..7, r_f0..4 | in | reset path tap and fine code |
| m_load, ch_load | in | load enables of the master and channel holding registers |
| cal | in | replica fine line all heavy, for the calibration |

## Registers

Register access is synchronous to ck_ctl through reg_en, reg_we, reg_addr[3:0], reg_wdata[7:0] and reg_rdata[7:0]. Read data appears one cycle after the read.

| Addr | Register | Reset | Contents |
|---|---|---|---|
| 0 | CTRL | 0x00 | [0] enable, [1] restart (clears itself), [2] manual, [3] hold |
| 1 | PHASE | 0x00 | phase word w, the shift in 1/256 of a period |
| 2 | STATUS | state 1 | [0] locked, [1] lost (sticky, write 1 to clear), [2] cal_fail, [7:4] state |
| 3 | BAND | 0 | band in use, 0 to 3 |
| 4 | COARSE | 32 | master coarse code |
| 5 | FINE | 16 | master fine code |
| 6, 7 | KCAL | 4.0 | fine steps per coarse cell, 6.6 fixed point (low byte, then high nibble) |
| 8 | LOCKCNT | 16 | decisions in the lock window before locked is set |

In manual mode BAND to KCAL take writes and set the loop's codes directly. Clearing manual with enable set releases the loop from those codes. The states are 0 reset, 1 idle, 4 acquire, 5 track and 7 error.

## Loop

The detector samples the master path's edge on the replica path's edge. A decision reaches the counter three logic cycles after a code change, because the line settles and then passes a two-flop synchroniser. The counter acquires in steps of 4 fine codes, one step per fresh decision, until the first reversal. It then tracks one code at a time after four equal decisions, so the master dithers by one step. A fine code that leaves 0 to 31 carries into the coarse code by round(K), never by the span.

Locked is set after LOCKCNT decisions within two fine steps of the position where tracking began. Lost is set when the decisions show no reversal for 512 decisions while locked, which is longer than the slowest resettle from a 5% period step, or when the coarse code leaves 16 to 63. A loss restarts the loop unless hold or manual is set.

The set path takes u = w P / 256 with P = n K + F, the coarse tap floor(u/K) and the fine code round(u - kK). The reset path starts from the set path's realised delay kK + f, adds the unrounded P/2 and rounds only its own fine code, so the two paths share one rounding. A word write walks the channel in steps of at most 32 fine codes, and each change is loaded by ch_load a cycle after the codes settle.

## Runs

The loop bench (`benches/loop.py`) runs three simulations at each corner:

1. The line bench. The master coarse line, master and replica paths at a fixed code and two fine lines, on transistors for 11 reference cycles, with every tap loaded by the channel's muxes. It gives the tap delays, the master-to-replica offset and the fine step, and from them the band, the preset codes about 150 ps early of lock, and K.
2. The settling run. The logic in Icarus (cocotb) closes the loop around a line that holds exactly those measured tap delays, offset and fine step. It is preset in manual mode, released, and must lock and hold lock for 16 logic cycles. It then writes word 64 and records every channel code that the logic applies.
3. The transistor run. Every analog block on transistors, with no logic, for 26 to 28 reference cycles. The master is held at the settling run's lock codes and the channel follows the recorded codes from word 0 to word 64.

The figure `locked` is 1 when the settling run locks and holds lock, and the transistor run shows the right count and a correction of the right sign: the master path is one period behind the replica within one fine step and 5 ps, and the detector's decisions push toward lock. `start_error_ps` is from the settling run. The quarter error, the period jitter and the power are from the transistor run, over five whole cycles at word 0 and five at word 64, and the power over the word-0 cycles. The transistor run holds the codes, so its jitter is that of the analog path with the codes still, which is also the case in the closed loop while the master dithers, since the channel is remapped only when the ideal code moves by 0.75 of a step.

This is the specification's two-run form. The whole loop as one deck (`make loop-whole`, 5,800 transistors and the logic in d_cosim) cost 145 to 180 ms a time point on this machine, with about 110 to 140 time points a reference cycle, so 15 to 25 s a cycle. The register preset, acquisition, lock detection and the word step take about 150 reference cycles, so the whole loop needs 40 to 60 minutes a corner on an idle core, and two to three hours with other runs beside it. That is over the 30 minutes a corner of the specification. The two-run loop bench takes about 15 minutes a corner.

No run of `make loop-whole` has finished yet, so the rows above stand on the two-run form. A run at tt that was stopped unfinished stepped past the lock codes that the two-run form finds, with its detector still reading early (see `doc/notes/loop.md`). The two-run form may therefore hide a fault of the whole loop, and the whole loop on transistors stays on the pending list until a run of it has locked.

## Changes from the plan

- Every holding register (`code_reg`) resets to tap 0 and fine 0. It is clocked by its own path's output, so a power-up code that selects no tap would never clock in a better one.
- The master holding register loads on every edge (m_load held high). The channel's registers load only while ch_load is high, and the logic raises ch_load a full cycle after it changes the codes, so a path edge never writes a half-changed code.
- Loss of lock is a run of 512 decisions without a reversal, not a distance of 8 steps from the locked code, so normal tracking of a 5% period step does not restart the clock.
- The coarse cell runs at 72 ps a cell in band 0 at tt, against a plan of 31 to 40 ps, and its spread over the corners is 1.7 to 1 rather than 3 to 1. At tt and 400 MHz the loop therefore locks in band 0 at a coarse code of about 30, below the search window of 32 to 59, and at ss 400 MHz is out of the window. This stands as an open item of the line bench (see `doc/notes/line_blocks.md`).
- The fine line's base delay is about 3.2 ns at tt (100 ps a cell), longer than a period at 400 MHz. The replica path cancels it, but every path holds two edges in flight at once.

## Design notes

- `doc/design_review.rst` holds the review of the plan and the test or run that covers each finding.
- `doc/notes/` holds a short note for each design failure met, with its cause and fix.

## Files

| Path | Contents |
|---|---|
| `spice/` | one leaf block a file, and the levels `master.sp`, `channel.sp` and `distal.sp`, which include no leaf file |
| `rtl/` | `distal_logic` (top), `distal_ctrl` and `tap_decode` |
| `benches/` | the loop bench (`loop.py`), its settling run (`loop_settling.py`) and the register sequence of the whole-loop deck (`loop_top.sv`) |
| `model/` | deck text, the ngspice runner, the wrdata reader and the waveform measurements |
| `tests/` | unit tests of the measurements and runner (pytest), and the logic testbench (`tests/logic`, cocotb under Icarus) |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
