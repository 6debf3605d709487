DISTAL fit path: master and replica paths from their taps through the tap mux and fine line to pd

* SLOTS
* Ten reference cycles, each with its own master tap position, input duty and master skew:
*   slot      0    1    2    3    4    5    6    7    8    9
*   position  0   21   42   63    0   21   42   63    0    0
*   duty     40   40   40   40   40   60   60   60   60   60   (band 0)
*   duty     40   40   40   40   40   40   40   40   40   40   (band 1)
* Position 0 is ck_m itself, the receiver's edge. Positions 21, 42 and 63 all take tap 3 of a short
* chain, a coarse cell's edge, so the master passes each level of the mux at every stack depth.
* The replica stays at tap 0. Band 1 runs with every fine cell heavy, which at ss closes the
* master's low pulse at 400 MHz and 60% from tap 63, so it stays at 40%. Band 1 never runs that fast.
* A select moves while both taps are low. Tap 3 still carries the last pulse for a chain's delay
* after ck falls, and a coarse slot's source leads by about that much again, so a move from tap 0
* to a coarse position comes only after a 40% pulse, whose low time covers both at ss in band 1.
.param period=2.5n start=0.4n stop=30n h=50p swap=100p ramp=20p band=0 heavy=0
.param d0=0.4 d1=0.4 d2=0.4 d3=0.4 d4=0.4 d5={0.6-0.2*band} d6={0.6-0.2*band} d7={0.6-0.2*band}
.param d8={0.6-0.2*band} d9={0.6-0.2*band}
.param t0={start} t1={start+period} t2={start+2*period} t3={start+3*period} t4={start+4*period}
.param t5={start+5*period} t6={start+6*period} t7={start+7*period} t8={start+8*period}
.param t9={start+9*period}

* MASTER SKEW
* The master's source leads the replica's by a vernier, and in a coarse slot also by the band's
* advance (tap 3 less ck from the coarse deck, less the usual mux excess), so that every slot is
* decided near pd's flip. Band 0 takes v and band 1 takes w, so tap 0 is read at every ps of source
* skew from -4 to 1 ps at 40%, and at -1.5 ps at 60% after a tap-0 pulse.
.param v0=-4p v1=-3.5p v2=-2p v3=-0.5p v4=-1p v5=-3p v6=-1.5p v7=0.5p v8=-3p v9=-1.5p
.param w0=-3p w1=-2.5p w2=-1p w3=0.5p w4=0 w5=-4p w6=-2p w7=1p w8=-2p w9=1p
.param advance={(1-band)*advance0+band*advance1}
.param s0={(1-band)*v0+band*w0} s1={(1-band)*v1+band*w1-advance} s2={(1-band)*v2+band*w2-advance}
.param s3={(1-band)*v3+band*w3-advance} s4={(1-band)*v4+band*w4} s5={(1-band)*v5+band*w5-advance}
.param s6={(1-band)*v6+band*w6-advance} s7={(1-band)*v7+band*w7-advance}
.param s8={(1-band)*v8+band*w8} s9={(1-band)*v9+band*w9}

* SUPPLY, BAND AND FINE CODE
* The control section runs band 0 with every fine cell light, then band 1 with every cell heavy.
vdd vdd 0 {vdd}
vband b0 0 {vdd*band}
vcode code 0 {vdd*heavy}

* SOURCES
vsrc_r src_r 0 pwl(0 0
+ {t0-h} 0 {t0+h} {vdd} {t0+d0*period-h} {vdd} {t0+d0*period+h} 0
+ {t1-h} 0 {t1+h} {vdd} {t1+d1*period-h} {vdd} {t1+d1*period+h} 0
+ {t2-h} 0 {t2+h} {vdd} {t2+d2*period-h} {vdd} {t2+d2*period+h} 0
+ {t3-h} 0 {t3+h} {vdd} {t3+d3*period-h} {vdd} {t3+d3*period+h} 0
+ {t4-h} 0 {t4+h} {vdd} {t4+d4*period-h} {vdd} {t4+d4*period+h} 0
+ {t5-h} 0 {t5+h} {vdd} {t5+d5*period-h} {vdd} {t5+d5*period+h} 0
+ {t6-h} 0 {t6+h} {vdd} {t6+d6*period-h} {vdd} {t6+d6*period+h} 0
+ {t7-h} 0 {t7+h} {vdd} {t7+d7*period-h} {vdd} {t7+d7*period+h} 0
+ {t8-h} 0 {t8+h} {vdd} {t8+d8*period-h} {vdd} {t8+d8*period+h} 0
+ {t9-h} 0 {t9+h} {vdd} {t9+d9*period-h} {vdd} {t9+d9*period+h} 0)
rsrc_r src_r pad_r 50
vsrc_m src_m 0 pwl(0 0
+ {t0+s0-h} 0 {t0+s0+h} {vdd} {t0+s0+d0*period-h} {vdd} {t0+s0+d0*period+h} 0
+ {t1+s1-h} 0 {t1+s1+h} {vdd} {t1+s1+d1*period-h} {vdd} {t1+s1+d1*period+h} 0
+ {t2+s2-h} 0 {t2+s2+h} {vdd} {t2+s2+d2*period-h} {vdd} {t2+s2+d2*period+h} 0
+ {t3+s3-h} 0 {t3+s3+h} {vdd} {t3+s3+d3*period-h} {vdd} {t3+s3+d3*period+h} 0
+ {t4+s4-h} 0 {t4+s4+h} {vdd} {t4+s4+d4*period-h} {vdd} {t4+s4+d4*period+h} 0
+ {t5+s5-h} 0 {t5+s5+h} {vdd} {t5+s5+d5*period-h} {vdd} {t5+s5+d5*period+h} 0
+ {t6+s6-h} 0 {t6+s6+h} {vdd} {t6+s6+d6*period-h} {vdd} {t6+s6+d6*period+h} 0
+ {t7+s7-h} 0 {t7+s7+h} {vdd} {t7+s7+d7*period-h} {vdd} {t7+s7+d7*period+h} 0
+ {t8+s8-h} 0 {t8+s8+h} {vdd} {t8+s8+d8*period-h} {vdd} {t8+s8+d8*period+h} 0
+ {t9+s9-h} 0 {t9+s9+h} {vdd} {t9+s9+d9*period-h} {vdd} {t9+s9+d9*period+h} 0)
rsrc_m src_m pad_m 50

* MASTER MUX SELECT
* A select changes while both the old and the new tap are low, just ahead of the master's source edge.
vsel0 sel0 0 pwl(0 {vdd} {t1+s1-swap-ramp} {vdd} {t1+s1-swap+ramp} 0 {t4+s4-swap-ramp} 0 {t4+s4-swap+ramp} {vdd} {t5+s5-swap-ramp} {vdd} {t5+s5-swap+ramp} 0 {t8+s8-swap-ramp} 0 {t8+s8-swap+ramp} {vdd})
vsel21 sel21 0 pwl(0 0 {t1+s1-swap-ramp} 0 {t1+s1-swap+ramp} {vdd} {t2+s2-swap-ramp} {vdd} {t2+s2-swap+ramp} 0 {t5+s5-swap-ramp} 0 {t5+s5-swap+ramp} {vdd} {t6+s6-swap-ramp} {vdd} {t6+s6-swap+ramp} 0)
vsel42 sel42 0 pwl(0 0 {t2+s2-swap-ramp} 0 {t2+s2-swap+ramp} {vdd} {t3+s3-swap-ramp} {vdd} {t3+s3-swap+ramp} 0 {t6+s6-swap-ramp} 0 {t6+s6-swap+ramp} {vdd} {t7+s7-swap-ramp} {vdd} {t7+s7-swap+ramp} 0)
vsel63 sel63 0 pwl(0 0 {t3+s3-swap-ramp} 0 {t3+s3-swap+ramp} {vdd} {t4+s4-swap-ramp} {vdd} {t4+s4-swap+ramp} 0 {t7+s7-swap-ramp} 0 {t7+s7-swap+ramp} {vdd} {t8+s8-swap-ramp} {vdd} {t8+s8-swap+ramp} 0)

* TAP LOAD
* Unselected first-level mux inputs: the branch is held high by its select pfets and the stack
* below the tap's nfet is off.
.include benches/tap_load.sp

* PATHS
* Each path has its own receiver, so the master's skew can be set. ck carries the loads of ck_in
* (cell 1, four mux inputs, div4), and tap 3 feeds three inputs of its own mux and one elsewhere.

* MASTER PATH
xrx_m vdd 0 pad_m ck_m rx
xdiv_m vdd 0 ck_m vdd ctl_m div4
xload_m0 vdd 0 ck_m tap_load inputs=3
xc1_m vdd 0 ck_m t1_m vdd b0 coarse_cell
xc2_m vdd 0 t1_m t2_m vdd b0 coarse_cell
xc3_m vdd 0 t2_m t3_m vdd b0 coarse_cell
xc4_m vdd 0 t3_m t4_m vdd b0 coarse_cell
xload_m1 vdd 0 t1_m tap_load inputs=4
xload_m2 vdd 0 t2_m tap_load inputs=4
xload_m3 vdd 0 t3_m tap_load inputs=1
xload_m4 vdd 0 t4_m tap_load inputs=4
xmux_m
+ vdd 0 ck_m 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t3_m 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 t3_m 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t3_m sel0 0 sel21 0 0 sel42 0 sel63
+ sel0 0 sel42 0 0 sel21 0 sel63 vdd mux_m tick_m tap_mux
xfine_m
+ vdd 0 mux_m out_m code code code code code code code code code code code code code code code
+ code code code code code fine_line

* REPLICA PATH
xrx_r vdd 0 pad_r ck_r rx
xdiv_r vdd 0 ck_r vdd ctl_r div4
xload_r0 vdd 0 ck_r tap_load inputs=3
xc1_r vdd 0 ck_r t1_r vdd b0 coarse_cell
xc2_r vdd 0 t1_r t2_r vdd b0 coarse_cell
xc3_r vdd 0 t2_r t3_r vdd b0 coarse_cell
xc4_r vdd 0 t3_r t4_r vdd b0 coarse_cell
xload_r1 vdd 0 t1_r tap_load inputs=4
xload_r2 vdd 0 t2_r tap_load inputs=4
xload_r3 vdd 0 t3_r tap_load inputs=1
xload_r4 vdd 0 t4_r tap_load inputs=4
xmux_r
+ vdd 0 ck_r 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t3_r 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 t3_r 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t3_r vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0
+ 0 vdd mux_r tick_r tap_mux
xfine_r
+ vdd 0 mux_r out_r code code code code code code code code code code code code code code code
+ code code code code code fine_line

* PATH ENDS
* The master's holding register clock input on its tick, and the replica's dummy of it.
xreg_m_n reg_m tick_m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreg_m_p reg_m tick_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreg_r_n reg_r tick_r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreg_r_p reg_r tick_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DETECTOR AND ITS NEXT STAGE
xpd vdd 0 out_r out_m early pd
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

* RUNS
* max_step, advance0 and advance1 come from the fit.
.csparam max_step = {max_step}
.csparam stop = {stop}
.options noinit
.control
set wr_singlescale
set wr_vecnames
save ck_m ck_r t3_m t3_r mux_m mux_r out_m out_r early xfine_m.stage1 xfine_m.stage2 xfine_m.stage3 xfine_m.stage4 xfine_m.stage5 xfine_m.stage6 xfine_m.stage7 xfine_m.stage8 xfine_m.stage9 xfine_m.stage10 xfine_m.stage11 xfine_m.stage12 xfine_m.stage13 xfine_m.stage14 xfine_m.stage15 xfine_m.stage16 xfine_m.stage17 xfine_m.stage18 xfine_m.stage19 xfine_m.stage20 xfine_r.stage1 xfine_r.stage2 xfine_r.stage3 xfine_r.stage4 xfine_r.stage5 xfine_r.stage6 xfine_r.stage7 xfine_r.stage8 xfine_r.stage9 xfine_r.stage10 xfine_r.stage11 xfine_r.stage12 xfine_r.stage13 xfine_r.stage14 xfine_r.stage15 xfine_r.stage16 xfine_r.stage17 xfine_r.stage18 xfine_r.stage19 xfine_r.stage20
tran 1p $&stop 0 $&max_step
rusage all
wrdata fit_path_b0.txt ck_m ck_r t3_m t3_r mux_m mux_r out_m out_r early xfine_m.stage1 xfine_m.stage2 xfine_m.stage3 xfine_m.stage4 xfine_m.stage5 xfine_m.stage6 xfine_m.stage7 xfine_m.stage8 xfine_m.stage9 xfine_m.stage10 xfine_m.stage11 xfine_m.stage12 xfine_m.stage13 xfine_m.stage14 xfine_m.stage15 xfine_m.stage16 xfine_m.stage17 xfine_m.stage18 xfine_m.stage19 xfine_m.stage20 xfine_r.stage1 xfine_r.stage2 xfine_r.stage3 xfine_r.stage4 xfine_r.stage5 xfine_r.stage6 xfine_r.stage7 xfine_r.stage8 xfine_r.stage9 xfine_r.stage10 xfine_r.stage11 xfine_r.stage12 xfine_r.stage13 xfine_r.stage14 xfine_r.stage15 xfine_r.stage16 xfine_r.stage17 xfine_r.stage18 xfine_r.stage19 xfine_r.stage20
destroy all
alterparam band = 1
alterparam heavy = 1
reset
save ck_m ck_r t3_m t3_r mux_m mux_r out_m out_r early xfine_m.stage1 xfine_m.stage2 xfine_m.stage3 xfine_m.stage4 xfine_m.stage5 xfine_m.stage6 xfine_m.stage7 xfine_m.stage8 xfine_m.stage9 xfine_m.stage10 xfine_m.stage11 xfine_m.stage12 xfine_m.stage13 xfine_m.stage14 xfine_m.stage15 xfine_m.stage16 xfine_m.stage17 xfine_m.stage18 xfine_m.stage19 xfine_m.stage20 xfine_r.stage1 xfine_r.stage2 xfine_r.stage3 xfine_r.stage4 xfine_r.stage5 xfine_r.stage6 xfine_r.stage7 xfine_r.stage8 xfine_r.stage9 xfine_r.stage10 xfine_r.stage11 xfine_r.stage12 xfine_r.stage13 xfine_r.stage14 xfine_r.stage15 xfine_r.stage16 xfine_r.stage17 xfine_r.stage18 xfine_r.stage19 xfine_r.stage20
tran 1p $&stop 0 $&max_step
rusage all
wrdata fit_path_b1.txt ck_m ck_r t3_m t3_r mux_m mux_r out_m out_r early xfine_m.stage1 xfine_m.stage2 xfine_m.stage3 xfine_m.stage4 xfine_m.stage5 xfine_m.stage6 xfine_m.stage7 xfine_m.stage8 xfine_m.stage9 xfine_m.stage10 xfine_m.stage11 xfine_m.stage12 xfine_m.stage13 xfine_m.stage14 xfine_m.stage15 xfine_m.stage16 xfine_m.stage17 xfine_m.stage18 xfine_m.stage19 xfine_m.stage20 xfine_r.stage1 xfine_r.stage2 xfine_r.stage3 xfine_r.stage4 xfine_r.stage5 xfine_r.stage6 xfine_r.stage7 xfine_r.stage8 xfine_r.stage9 xfine_r.stage10 xfine_r.stage11 xfine_r.stage12 xfine_r.stage13 xfine_r.stage14 xfine_r.stage15 xfine_r.stage16 xfine_r.stage17 xfine_r.stage18 xfine_r.stage19 xfine_r.stage20
.endc

.end
