.subckt out_buffer vdd vss in out

* TAPER OF FIVE
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18
xn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15 ad=9.744 as=9.744 pd=67.78 ps=67.78
xp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=82.3 l=0.15 ad=23.867 as=23.867 pd=165.18 ps=165.18   $ p to n of 2.45 matches rise and fall into 1 pF

* WIRE LOADS
cw1 s1 vss 0.5f   $ 5 um of met1
cw2 s2 vss 1.5f   $ 15 um of met1
cw3 s3 vss 4f   $ 40 um of met2 across the driver

.ends out_buffer
