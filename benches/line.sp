DISTAL line bench: band ranges, high time and edge data of the master line

.include spice/master.sp

* SUPPLY AND REFERENCE
* The control section sets the band, its reference period and the input duty for each run.
.param band0=0 band1=0 band2=0 band_period=2.5n duty_pct=40
vdd vdd 0 {vdd}
vsrc ck_src 0 pulse(0 {vdd} 200p 100p 100p {duty_pct / 100 * band_period - 100p} {band_period})
rsrc ck_src ck_ref 50
xrx vdd 0 ck_ref ck_in rx
xdiv vdd 0 ck_in vdd ck_ctl div4
vb0 b0 0 {vdd * band0}
vb1 b1 0 {vdd * band1}
vb2 b2 0 {vdd * band2}

* MASTER LINE, MASTER PATH AT n = 20 AND FINE 0, REPLICA
* Every group runs, the master code is group 2 and tap 4, and m_load and rst_n are high.
xmaster
+ vdd 0 ck_in b0 b1 b2 vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0
+ 0 0 0 0 0 vdd vdd 0 early t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ t63 master
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

* MASTER REGISTER
* The register is held at n = 20 for the operating point, so the first edge already takes tap 20.
.ic
+ v(xmaster.xreg_m.store0)={vdd} v(xmaster.xreg_m.store1)={vdd}
+ v(xmaster.xreg_m.store2)={vdd} v(xmaster.xreg_m.store3)={vdd} v(xmaster.xreg_m.store4)=0
+ v(xmaster.xreg_m.store5)={vdd} v(xmaster.xreg_m.store6)={vdd}
+ v(xmaster.xreg_m.store7)={vdd} v(xmaster.xreg_m.store8)={vdd}
+ v(xmaster.xreg_m.store9)={vdd} v(xmaster.xreg_m.store10)=0
+ v(xmaster.xreg_m.store11)={vdd} v(xmaster.xreg_m.store12)={vdd}
+ v(xmaster.xreg_m.store13)={vdd} v(xmaster.xreg_m.store14)={vdd}
+ v(xmaster.xreg_m.store15)={vdd} v(xmaster.xreg_m.store16)={vdd}
+ v(xmaster.xreg_m.store17)={vdd} v(xmaster.xreg_m.store18)={vdd}
+ v(xmaster.xreg_m.store19)={vdd} v(xmaster.xreg_m.store20)={vdd}

* CHANNEL PATHS
* The channel's set and reset muxes load every tap as in the channel. Their codes are tied, so
* the channel's registers are left out and only their clock inputs load the path ends. The set
* path runs at n = 60 and fine 0, and the reset path at tap 0 and fine 16.
xmux_set
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 0 0 0
+ 0 0 0 vdd 0 0 0 0 vdd 0 0 0 set_mux tap_mux
xfine_set
+ vdd 0 set_mux master_n60 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xmux_reset
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vdd 0 0
+ 0 0 0 0 0 vdd 0 0 0 0 0 0 0 reset_mux tap_mux
xfine_reset
+ vdd 0 reset_mux fine16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd 0 fine_line
xreg_set_n set_clock master_n60 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ register clock input
xreg_set_p set_clock master_n60 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreg_reset_n reset_clock fine16 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ register clock input
xreg_reset_p reset_clock fine16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrs vdd 0 master_n60 fine16 ck_mid rs_combiner
xdrv vdd 0 ck_mid ck_out out_buffer
cspine ck_out 0 1p

* REPLICA WITH CAL HIGH
* A copy of the replica path with all 32 fine cells heavy. Its mux hangs on ck_in alone.
xmux_cal
+ vdd 0 ck_in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0
+ cal_mux tap_mux
xfine_cal
+ vdd 0 cal_mux replica_cal vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd fine_line
xpd_cal vdd 0 replica_cal 0 early_cal pd
xdummy_n cal_dummy replica_cal 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as the replica's register load
xdummy_p cal_dummy replica_cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The transient step limit of every timing deck comes from the configuration.
.csparam step_limit = {step_limit}
.options noinit   $ keeps the node listing of each run's start out of the log

.control
set wr_singlescale
set wr_vecnames
save
+ v(ck_in) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12)
+ v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24)
+ v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36)
+ v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48)
+ v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60)
+ v(t61) v(t62) v(t63) v(xmaster.m_out) v(master_n60) v(xmaster.r_out) v(replica_cal)
+ v(fine16)

* BANDS AND DUTIES
* Each band runs at a period inside its own range (400 MHz in band 0, then slower by 1.6 a band),
* from 40% and 60% input duty. A run halts once the set path at n = 60 has risen twice, since its
* second edge is the last one the figures use. The levels of 1.2 V and 0.5 V lie past mid-supply
* at every corner, and tstop only bounds a run whose path has died.
foreach band 0 1 2 3
  let period = 2.5e-9 * 1.6^$band
  let bound = 30e-9 * 1.6^$band
  let on0 = $band gt 0
  let on1 = $band gt 1
  let on2 = $band gt 2
  alterparam band_period = $&period
  alterparam band0 = $&on0
  alterparam band1 = $&on1
  alterparam band2 = $&on2
  foreach duty 40 60
    alterparam duty_pct = $duty
    reset
    stop when v(master_n60) gt 1.2
    tran 1p $&bound 0 $&step_limit
    delete all
    stop when v(master_n60) lt 0.5
    resume
    delete all
    stop when v(master_n60) gt 1.2
    resume
    delete all
    rusage time

    * EDGE DATA
    let master_n20 = v(xmaster.m_out)
    let replica = v(xmaster.r_out)
    wrdata line_b{$band}_d{$duty}.txt
    + ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
    + t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
    + t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 master_n20
    + master_n60 replica replica_cal fine16
    destroy all
  end
end
.endc

.end
