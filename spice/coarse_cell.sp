.subckt coarse_cell vdd vss in out en b0 b1 b2

* ENABLE GATE
xm1 mid in stack vss sky130_fd_pr__nfet_01v8 w=3.38 l=0.15 ad=0.9802 as=0.9802 pd=7.34 ps=7.34   $ wide enough to keep band 0 near 76 ps with the plates' own load on mid
xm2 stack en vss vss sky130_fd_pr__nfet_01v8 w=4.73 l=0.15 ad=1.3717 as=1.3717 pd=10.04 ps=10.04   $ static gate, sized up to keep the stack fast
xm3 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 ad=1.7632 as=1.7632 pd=12.74 ps=12.74   $ matches the stack's pull-down at tt
xm4 mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only holds mid high while stopped

* TAP DRIVER
xm5 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* BAND LOADS
* A band that is on holds its plate at vss through the nfet. A band that is off ties its plate to
* mid through the pfet, so the capacitor holds no charge and the plate never floats below vss.
xc1 mid plate0 sky130_fd_pr__cap_mim_m3_1 w=5.08 l=5.08   $ band 1 at 1.6 times band 0
xc2 mid plate1 sky130_fd_pr__cap_mim_m3_1 w=5.99 l=5.99   $ band 2 at 1.6 times band 1
xc3 mid plate2 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8   $ band 3 at 1.6 times band 2
xm7 plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.2262 as=0.4524 pd=2.14 ps=4.28   $ 33 fF of capacitor a micron, two fingers on one drain
xm8 plate1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.319 as=0.638 pd=2.78 ps=5.56   $ 33 fF of capacitor a micron, two fingers on one drain
xm9 plate2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=0.15 ad=0.5365 as=1.073 pd=4.28 ps=8.56   $ 33 fF of capacitor a micron, two fingers on one drain
xm10 plate0 b0 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, it carries only the plate's parasitic charge
xm11 plate1 b1 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, it carries only the plate's parasitic charge
xm12 plate2 b2 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, it carries only the plate's parasitic charge

* WIRE LOADS
cw1 mid vss 1f   $ 10 um of met1 and met3 to the band capacitors
cw2 out vss 3f   $ tap to the next cell and four mux columns
cp0 plate0 vss 1.43f   $ met3 bottom plate to substrate, area and edge, and 5 um to the switches
cp1 plate1 vss 1.71f
cp2 plate2 vss 2.33f

.ends coarse_cell
