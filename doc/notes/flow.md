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
