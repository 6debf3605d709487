.subckt coarse_cell vdd vss in out en b0 b1 b2

* ENABLE GATE
xm1 mid in stack1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.493 as=0.986 pd=3.98 ps=7.96   $ with xm3, 76 ps a cell in band 0 at tt
xm2 stack1 en vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58   $ wide, its gate is static, so the stack acts nearly as one device
xm3 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=0.15 ad=1.1455 as=2.291 pd=8.48 ps=16.96   $ matches the stack at tt, so out's tap load skews neither edge
xm4 mid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ only holds mid high while stopped

* TAP DRIVER
* A copy of the enable gate, so a rising output passes one stack pull-down and one pfet pull-up
* and so does a falling one, and the n/p ratio cancels at every corner. xm6 is held on by vdd,
* not en, because with en low mid sits high and this stack alone holds out low.
xm5 out mid stack2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.493 as=0.986 pd=3.98 ps=7.96
xm6 stack2 vdd vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
xm7 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=0.15 ad=1.1455 as=2.291 pd=8.48 ps=16.96

* BAND LOADS
* Each band's capacitance is split equally between mid and out, so both edges of the cell see
* it through the same devices. A band that is on holds its plates at vss through the nfets. A band
* that is off ties each plate to its node through the pfet, so the capacitor holds no charge and
* the plate never floats below vss. Band 1's switches are wider than the others. Narrower ones
* hide part of its capacitor from band 1's fast edges, so band 1 follows the fet corner while band 2
* follows the cap corner, and the band 2 to band 1 ratio spreads by 0.15 between ff and ss.
xc1 mid mid_plate0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72   $ band 1, half of a 60 fF step
xc2 mid mid_plate1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32   $ band 2, half of a 80 fF step
xc3 mid mid_plate2 sky130_fd_pr__cap_mim_m3_1 w=5.27 l=5.27   $ band 3, half of a 118 fF step
xc4 out out_plate0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xc5 out out_plate1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xc6 out out_plate2 sky130_fd_pr__cap_mim_m3_1 w=5.27 l=5.27
xm8 mid_plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.1667 as=0.3335 pd=1.73 ps=3.46   $ 24 fF of capacitor a micron, two fingers on one drain
xm9 mid_plate1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.1638 as=0.3277 pd=1.71 ps=3.42   $ 33 fF of capacitor a micron, two fingers on one drain
xm10 mid_plate2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=2.26 ps=4.52   $ 33 fF of capacitor a micron, two fingers on one drain
xm11 out_plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.1667 as=0.3335 pd=1.73 ps=3.46
xm12 out_plate1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.1638 as=0.3277 pd=1.71 ps=3.42
xm13 out_plate2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xm14 mid_plate0 b0 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, it carries only the plate's parasitic charge
xm15 mid_plate1 b1 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 mid_plate2 b2 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm17 out_plate0 b0 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 out_plate1 b1 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm19 out_plate2 b2 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw1 mid vss 1f   $ 10 um of met1 and met3 to the band capacitors
cw2 out vss 4f   $ tap to the next cell and four mux columns, and 10 um to the band capacitors
cp0 mid_plate0 vss 1.07f   $ met3 bottom plate to substrate, area and edge, and 5 um to the switches
cp1 mid_plate1 vss 1.23f
cp2 mid_plate2 vss 1.50f
cp3 out_plate0 vss 1.07f
cp4 out_plate1 vss 1.23f
cp5 out_plate2 vss 1.50f

.ends coarse_cell
