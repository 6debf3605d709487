.subckt rx vdd vss pad out

* INPUT STAGE
xn1 pad_n pad vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 pad_n pad vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* OUTPUT STAGE
xn2 out pad_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78   $ coarse cell, four tap muxes, div4 and 10 fF of wire
xp2 out pad_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* WIRE LOADS
cw1 pad vss 2f   $ pad to the first stage
cw2 pad_n vss 0.5f   $ 5 um of met1
cw3 out vss 10f   $ 100 um to the line, tap muxes and div4

.ends rx
