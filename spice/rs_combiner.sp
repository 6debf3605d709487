.subckt rs_combiner vdd vss set reset ck_en out

* ENABLE
xnen ck_en_b ck_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen ck_en_b ck_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SET PULSE
xns1 set_delay1 set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps1 set_delay1 set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns2 set_delay2 set_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps2 set_delay2 set_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns3 set_delay3 set_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps3 set_delay3 set_delay2 set_enable vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* With ck_en low set_delay3 stays low, so the set pulse never forms and the pull-up never fights
* the reset pull-down. The set edge itself still passes xns4 and xns5 only, so its delay is kept.
xns3e set_delay3 ck_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps3e set_enable ck_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ wide, so the stack barely slows set_delay3
xns4 set_pulse_b set set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns5 set_stack set_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ slows the set edge by the reset inverter delay
xps4 set_pulse_b set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xps5 set_pulse_b set_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESET PULSE
xnr1 reset_delay1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 reset_delay1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr2 reset_delay2 reset_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr2 reset_delay2 reset_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr3 reset_delay3 reset_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr3 reset_delay3 reset_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr4 reset_pulse_b reset reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr5 reset_stack reset_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpr4 reset_pulse_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpr5 reset_pulse_b reset_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr6 reset_pulse reset_pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpr6 reset_pulse reset_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* OUTPUT LATCH
xpu out set_pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnd out reset_pulse vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnk1 out_n out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk1 out_n out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnk2 out out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper
xpk2 out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnh out ck_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds ck_out low while disabled

* WIRE LOADS
cw1 set_pulse_b vss 0.5f   $ 5 um of met1
cw2 reset_pulse vss 0.5f   $ 5 um of met1
cw3 out vss 2f   $ 20 um to the output buffer
cw4 ck_en vss 1f   $ 10 um from the logic's pin

.ends rs_combiner
