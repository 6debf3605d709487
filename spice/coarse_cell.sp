.subckt coarse_cell vdd vss in out en b0 b1 b2

* ENABLE GATE
xm1 mid in stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2 stack en vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58   $ static gate, sized up to keep the stack fast
xm3 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4 mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only holds mid high while stopped

* TAP DRIVER
xm5 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* BAND LOADS
xc1 mid plate0 sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
xc2 mid plate1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xc3 mid plate2 sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xm7 plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 plate1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm9 plate2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ switch width follows its capacitor

* WIRE LOADS
cw1 mid vss 1f   $ 10 um of met1 and met3 to the band capacitors
cw2 out vss 3f   $ tap to the next cell and four mux columns

.ends coarse_cell
