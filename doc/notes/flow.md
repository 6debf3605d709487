# Logic flow

The logic is taken from RTL to a routed layout by the machine's stock OpenROAD-flow-scripts on sky130hd (`flow/config.mk`, `flow/distal.sdc`), and `benches/flow.py` times and powers the result. The flow repairs setup at ss_100C_1v60 and hold at ff_n40C_1v95 in one run. The bench then reads the final database and the flow's extracted parasitics into OpenROAD once for each corner, one Liberty file a session, so that no corner's latency leaks into another's checks. The SDC is written back from each session, and the period and the derate are read from that copy.

## Power

The power is OpenSTA's at tt_025C_1v80 on the routed design and its parasitics, with the activity of a tracking run of the routed netlist in Icarus (`flow/tracking_tb.sv`). The testbench resets the logic, writes word 64 and the enable, and closes the loop around a behavioural master path: 68 ps a band-0 cell (K = 6.8), band 1 at 2.1 times that, 10 ps a fine step, 200 ps of replica delay while cal is high, and a detector that reads early while the master edge leads the next replica edge by less than half of the 2.5 ns reference period. The holding register takes the master code on the falling edge of clk while m_load is high, which matches the four-cycle decision delay that the logic assumes. The logic searches, checks, acquires, calibrates and locks at logic cycle 221 (band 0, master 34 and 19), and the VCD holds the 1,000 logic cycles after locked rises. The testbench fails if locked does not rise within 3,000 cycles, if the logic locks without a calibration, if locked falls in the window, or if an output is unknown there.

The netlist runs on the kit's functional cell models with `UNIT_DELAY=#1`, which delays only the registers. Clock buffers and clock gates switch in zero time, so a deeper clock path cannot race its data, and the run must repeat the RTL's lock cycle, codes and a signature of every output over the window exactly. The zero-delay logic leaves out glitches, so the combinational power is a lower bound. OpenSTA's check of the VCD's clock against the SDC (warning 1452) fails the bench, and only the antenna diodes may lack activity.

## Settings

Yosys's own ABC pass inside `synth` is left out (`SYNTH_ARGS = -noabc`). With it the slow corner's worst slack after the floorplan's repair was -9.07 ns on 2,478 cells after synthesis, and without it -1.29 ns on 3,391 cells.

The bench's CPU time is mostly detailed routing and the timing repair after global routing, so the utilisation was chosen by the CPU time of whole flows on commit fd86ed6:

| CORE_UTILIZATION, PLACE_DENSITY | NUM_CORES | Flow CPU time (min) | Detailed routing CPU time (s) | Setup slack, slow (ns) |
|---|---|---|---|---|
| 35, 0.55 | 4 | 27.6 | 1,275 | -1.13 |
| 30, 0.50 | 2 | 16.9 | 661 | -1.21 |
| 25, 0.45 | 2 | 15.7 | 623 | -1.14 |
| 25, 0.45 | 1 | 15.0 | 633 | -1.14 |
| 20, 0.40 | 1 | 10.9 | 393 | -1.43 |

At 35% the router spent about nine CPU-minutes on two spacing faults between an output pin's wire and a VSS stripe on met3. The bench takes 20% and 0.40 with two threads, which costs 0.3 ns of setup slack against 25% through longer wires. A single thread saved little CPU time and doubled the elapsed time.

The configuration defines `OPENROAD_CLKGATE`, so a gate written as the platform's `OPENROAD_CLKGATE` module becomes `sky130_fd_sc_hd__dlclkp_1`. This was tried outside the repository on a scratch copy of the RTL with one gate on the calibration datapath: the whole bench ran, the routed netlist tracked exactly as the RTL did, report_cell_usage listed the gate as a clock gate cell apart from the 407 sequential cells, and the power fell from 4.68 to 4.26 mW.

## Results and power attempts

Every figure below is from the flow bench (`signoff sim signoff/distal.toml flow`), routed netlist with extracted parasitics, tt_025C_1v80 for the power.

| Logic | Setup slow (ns) | Setup fast (ns) | Hold slow (ns) | Hold fast (ns) | Power (mW) | Clock network (mW) | Flip-flops (mW) | Combinational (mW) | Flip-flops | Cells |
|---|---|---|---|---|---|---|---|---|---|---|
| Before the rework (commit fd86ed6) | -1.43 | 4.43 | 0.27 | 0.095 | 4.68 | 1.92 | 1.84 | 0.92 | 407 | 4,243 |
| Carry-save mapper, nine clock gates, mapping hysteresis (commit 1545686) | -0.67 | 4.74 | 0.23 | 0.100 | 2.04 | 1.13 | 0.67 | 0.24 | 522 | 3,975 |
| Relock on the held sign (commit dbf5d03) | +0.18 | 4.56 | 0.19 | 0.084 | 1.99 | 1.10 | 0.67 | 0.21 | 524 | 3,899 |
| The same at 40% utilisation and 0.6 density, scratch copy | +0.24 | 4.76 | 0.27 | 0.114 | 1.98 | 1.09 | 0.67 | 0.22 | 524 | 3,793 |

The worst setup path at -0.67 ns ran from K through the relock's carry-save row and carry tree into the coarse code and on into line_en. The relock now acts on the sign found in the cycle before, one step every other cycle, and the path is gone.

The power stays above the 0.5 mW aimed at, and with the transistor blocks' 6.77 mW the IP takes 8.76 mW against the specification's 8 mW. Three attempts are recorded above (the gates with the mapper's hysteresis, the relock change, the denser floorplan), and a fourth with sink clusters of 50 and 100 um (CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER) gave the same figures as the third. An instance report of the second run shows where the power goes:

- The ungated clock tree (its root, 16 leaf buffers, 6 delay buffers that balance the gated subtrees and the load cells) takes about 0.9 mW. It serves about 120 flip-flops that track on every logic cycle (the period mean, the check timer, the run length, the lock window, the handshake and the sequencer) and the nine gates.
- The flip-flops take 0.67 mW, mostly the clock pins of the same 120.
- The mapper idles in tracking. Its gated subtree takes under 20 uW.

Reaching 0.5 mW needs the tracking bookkeeping itself clocked less often, for example the period mean and the lock window advanced only on fresh decisions. That changes the loop's cycle counts, and it is not done. The denser floorplan is not taken. It saves 7 uW, its run time was not measured, and at 35% the router once spent about nine CPU-minutes on two spacing faults.
