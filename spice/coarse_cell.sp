.subckt coarse_cell vdd vss in out en b0

* ENABLE GATE
xm1 mid in stack1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.493 as=0.986 pd=3.98 ps=7.96   $ with xm3, 64 ps a cell in band 0 at tt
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

* BAND LOAD
* The capacitor is split equally between mid and out, so both edges of the cell see it through
* the same devices. In band 1 the nfets hold the plates at vss. In band 0 each plate is tied to its
* node through the pfet, so the capacitor holds no charge and the plate never floats below vss.
* The switches carry 24 fF of capacitor a micron. Narrower ones hide part of the capacitor from the
* fast edges at ff, which is where band 1 must still reach 200 MHz.
xc1 mid mid_plate0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   $ half of a 79 fF load
xc4 out out_plate0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xm8 mid_plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.2393 as=0.4785 pd=2.23 ps=4.46   $ two fingers on one drain
xm11 out_plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.2393 as=0.4785 pd=2.23 ps=4.46
xm14 mid_plate0 b0 mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, it carries only the plate's parasitic charge
xm17 out_plate0 b0 out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cw1 mid vss 1f   $ 10 um of met1 and met3 to the band capacitor
cw2 out vss 4f   $ tap to the next cell and four mux columns, and 10 um to the band capacitor
cp0 mid_plate0 vss 1.23f   $ met3 bottom plate to substrate, area and edge, and 5 um to the switches
cp3 out_plate0 vss 1.23f

.ends coarse_cell
