.subckt out_buffer vdd vss in out

* TAPER OF FIVE
* Stage 3 is a third lighter than the taper, so stages 1 and 3 take about as long as stages 2 and 4.
* Each stage's rise less fall drifts with the p to n strength over the corners, and the drifts of
* odd and even stages cancel; the full taper left 27 ps between ss at -40 C and ff at 125 C.
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98
xn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.744 as=9.744 pd=67.78 ps=67.78
xp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=73 l=0.15 ad=21.17 as=21.17 pd=146.58 ps=146.58   $ p to n of 2.17 centres rise less fall over the corners and crossings

* WIRE LOADS
cw1 s1 vss 0.5f   $ 5 um of met1
cw2 s2 vss 1.5f   $ 15 um of met1
cw3 s3 vss 4f   $ 40 um of met2 across the driver

.ends out_buffer
