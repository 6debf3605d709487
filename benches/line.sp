DISTAL line bench: band ranges and high time of the master path

.include benches/tap_load.sp

* SUPPLY AND REFERENCE
* The control section sets the band, the run's period and the input duty.
.param band=0 run_period=2.5n duty_pct=40 max_step=5p
vdd vdd 0 {vdd}
vsrc ck_src 0 pulse(0 {vdd} 100p 100p 100p {duty_pct / 100 * run_period - 100p} {run_period})
rsrc ck_src ck_ref 50
xrx vdd 0 ck_ref ck_in rx
xdiv vdd 0 ck_in vdd ck_ctl div4
vb0 b0 0 {vdd * band}

* MASTER LINE
* Every group is enabled. Cell 64 only loads t63.
xc1 vdd 0 ck_in t1 vdd b0 coarse_cell
xc2 vdd 0 t1 t2 vdd b0 coarse_cell
xc3 vdd 0 t2 t3 vdd b0 coarse_cell
xc4 vdd 0 t3 t4 vdd b0 coarse_cell
xc5 vdd 0 t4 t5 vdd b0 coarse_cell
xc6 vdd 0 t5 t6 vdd b0 coarse_cell
xc7 vdd 0 t6 t7 vdd b0 coarse_cell
xc8 vdd 0 t7 t8 vdd b0 coarse_cell
xc9 vdd 0 t8 t9 vdd b0 coarse_cell
xc10 vdd 0 t9 t10 vdd b0 coarse_cell
xc11 vdd 0 t10 t11 vdd b0 coarse_cell
xc12 vdd 0 t11 t12 vdd b0 coarse_cell
xc13 vdd 0 t12 t13 vdd b0 coarse_cell
xc14 vdd 0 t13 t14 vdd b0 coarse_cell
xc15 vdd 0 t14 t15 vdd b0 coarse_cell
xc16 vdd 0 t15 t16 vdd b0 coarse_cell
xc17 vdd 0 t16 t17 vdd b0 coarse_cell
xc18 vdd 0 t17 t18 vdd b0 coarse_cell
xc19 vdd 0 t18 t19 vdd b0 coarse_cell
xc20 vdd 0 t19 t20 vdd b0 coarse_cell
xc21 vdd 0 t20 t21 vdd b0 coarse_cell
xc22 vdd 0 t21 t22 vdd b0 coarse_cell
xc23 vdd 0 t22 t23 vdd b0 coarse_cell
xc24 vdd 0 t23 t24 vdd b0 coarse_cell
xc25 vdd 0 t24 t25 vdd b0 coarse_cell
xc26 vdd 0 t25 t26 vdd b0 coarse_cell
xc27 vdd 0 t26 t27 vdd b0 coarse_cell
xc28 vdd 0 t27 t28 vdd b0 coarse_cell
xc29 vdd 0 t28 t29 vdd b0 coarse_cell
xc30 vdd 0 t29 t30 vdd b0 coarse_cell
xc31 vdd 0 t30 t31 vdd b0 coarse_cell
xc32 vdd 0 t31 t32 vdd b0 coarse_cell
xc33 vdd 0 t32 t33 vdd b0 coarse_cell
xc34 vdd 0 t33 t34 vdd b0 coarse_cell
xc35 vdd 0 t34 t35 vdd b0 coarse_cell
xc36 vdd 0 t35 t36 vdd b0 coarse_cell
xc37 vdd 0 t36 t37 vdd b0 coarse_cell
xc38 vdd 0 t37 t38 vdd b0 coarse_cell
xc39 vdd 0 t38 t39 vdd b0 coarse_cell
xc40 vdd 0 t39 t40 vdd b0 coarse_cell
xc41 vdd 0 t40 t41 vdd b0 coarse_cell
xc42 vdd 0 t41 t42 vdd b0 coarse_cell
xc43 vdd 0 t42 t43 vdd b0 coarse_cell
xc44 vdd 0 t43 t44 vdd b0 coarse_cell
xc45 vdd 0 t44 t45 vdd b0 coarse_cell
xc46 vdd 0 t45 t46 vdd b0 coarse_cell
xc47 vdd 0 t46 t47 vdd b0 coarse_cell
xc48 vdd 0 t47 t48 vdd b0 coarse_cell
xc49 vdd 0 t48 t49 vdd b0 coarse_cell
xc50 vdd 0 t49 t50 vdd b0 coarse_cell
xc51 vdd 0 t50 t51 vdd b0 coarse_cell
xc52 vdd 0 t51 t52 vdd b0 coarse_cell
xc53 vdd 0 t52 t53 vdd b0 coarse_cell
xc54 vdd 0 t53 t54 vdd b0 coarse_cell
xc55 vdd 0 t54 t55 vdd b0 coarse_cell
xc56 vdd 0 t55 t56 vdd b0 coarse_cell
xc57 vdd 0 t56 t57 vdd b0 coarse_cell
xc58 vdd 0 t57 t58 vdd b0 coarse_cell
xc59 vdd 0 t58 t59 vdd b0 coarse_cell
xc60 vdd 0 t59 t60 vdd b0 coarse_cell
xc61 vdd 0 t60 t61 vdd b0 coarse_cell
xc62 vdd 0 t61 t62 vdd b0 coarse_cell
xc63 vdd 0 t62 t63 vdd b0 coarse_cell
xc64 vdd 0 t63 t64 vdd b0 coarse_cell

* CHANNEL MUX INPUTS
* Each tap also drives one first-level input of the set mux and one of the reset mux.
xl0 vdd 0 ck_in tap_load inputs=2
xl1 vdd 0 t1 tap_load inputs=2
xl2 vdd 0 t2 tap_load inputs=2
xl3 vdd 0 t3 tap_load inputs=2
xl4 vdd 0 t4 tap_load inputs=2
xl5 vdd 0 t5 tap_load inputs=2
xl6 vdd 0 t6 tap_load inputs=2
xl7 vdd 0 t7 tap_load inputs=2
xl8 vdd 0 t8 tap_load inputs=2
xl9 vdd 0 t9 tap_load inputs=2
xl10 vdd 0 t10 tap_load inputs=2
xl11 vdd 0 t11 tap_load inputs=2
xl12 vdd 0 t12 tap_load inputs=2
xl13 vdd 0 t13 tap_load inputs=2
xl14 vdd 0 t14 tap_load inputs=2
xl15 vdd 0 t15 tap_load inputs=2
xl16 vdd 0 t16 tap_load inputs=2
xl17 vdd 0 t17 tap_load inputs=2
xl18 vdd 0 t18 tap_load inputs=2
xl19 vdd 0 t19 tap_load inputs=2
xl20 vdd 0 t20 tap_load inputs=2
xl21 vdd 0 t21 tap_load inputs=2
xl22 vdd 0 t22 tap_load inputs=2
xl23 vdd 0 t23 tap_load inputs=2
xl24 vdd 0 t24 tap_load inputs=2
xl25 vdd 0 t25 tap_load inputs=2
xl26 vdd 0 t26 tap_load inputs=2
xl27 vdd 0 t27 tap_load inputs=2
xl28 vdd 0 t28 tap_load inputs=2
xl29 vdd 0 t29 tap_load inputs=2
xl30 vdd 0 t30 tap_load inputs=2
xl31 vdd 0 t31 tap_load inputs=2
xl32 vdd 0 t32 tap_load inputs=2
xl33 vdd 0 t33 tap_load inputs=2
xl34 vdd 0 t34 tap_load inputs=2
xl35 vdd 0 t35 tap_load inputs=2
xl36 vdd 0 t36 tap_load inputs=2
xl37 vdd 0 t37 tap_load inputs=2
xl38 vdd 0 t38 tap_load inputs=2
xl39 vdd 0 t39 tap_load inputs=2
xl40 vdd 0 t40 tap_load inputs=2
xl41 vdd 0 t41 tap_load inputs=2
xl42 vdd 0 t42 tap_load inputs=2
xl43 vdd 0 t43 tap_load inputs=2
xl44 vdd 0 t44 tap_load inputs=2
xl45 vdd 0 t45 tap_load inputs=2
xl46 vdd 0 t46 tap_load inputs=2
xl47 vdd 0 t47 tap_load inputs=2
xl48 vdd 0 t48 tap_load inputs=2
xl49 vdd 0 t49 tap_load inputs=2
xl50 vdd 0 t50 tap_load inputs=2
xl51 vdd 0 t51 tap_load inputs=2
xl52 vdd 0 t52 tap_load inputs=2
xl53 vdd 0 t53 tap_load inputs=2
xl54 vdd 0 t54 tap_load inputs=2
xl55 vdd 0 t55 tap_load inputs=2
xl56 vdd 0 t56 tap_load inputs=2
xl57 vdd 0 t57 tap_load inputs=2
xl58 vdd 0 t58 tap_load inputs=2
xl59 vdd 0 t59 tap_load inputs=2
xl60 vdd 0 t60 tap_load inputs=2
xl61 vdd 0 t61 tap_load inputs=2
xl62 vdd 0 t62 tap_load inputs=2
xl63 vdd 0 t63 tap_load inputs=2

* MASTER PATH
xmux_m
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ 0 0 sel20 0 0 0 0 sel60 0 0 0 0 vdd 0 0 0 vdd m_mux m_tick tap_mux
xfine_m
+ vdd 0 m_mux m_out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xreg_m_n m_register m_tick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holding register clock input
xreg_m_p m_register m_tick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REPLICA PATH
xmux_r
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd r_mux r_tick tap_mux
xfine_r
+ vdd 0 r_mux r_out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xreg_r_n r_register r_tick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy of the master's register clock input
xreg_r_p r_register r_tick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DETECTOR
xpd vdd 0 r_out m_out early pd
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

* CODE MOVE
* The master path passes the input's first pulse at n = 20 and then moves to n = 60 for the same
* pulse, once tap 22 has fallen and before tap 60 rises, so one run times both ends of the band.
* Waiting two cells past tap 20 lets its fall clear the mux's first level before the selects move,
* and the 38 cells from tap 22 to tap 60 outlast the input's high time in both bands at every corner.
barmed 0 armed i = 20m * (v(vdd) - v(armed)) * max(v(t22) / v(vdd) - 0.6, 0)   $ set by tap 22's first pulse
bmoved 0 moved i = 50m * (v(vdd) - v(moved)) * max(v(armed) / v(vdd) - 0.8, 0) * max(0.2 - v(t22) / v(vdd), 0)   $ set once tap 22 is low again
carmed armed 0 100f
cmoved moved 0 100f
esel20 sel20 0 vdd moved 1
esel60 sel60 0 moved 0 1

.csparam max_step = {max_step}
.options noinit   $ keeps the node listing of each run's start out of the log

.control
set wr_singlescale
set wr_vecnames
save v(ck_in) v(t20) v(t60) v(m_out) v(r_out) v(sel60)

* BANDS AND DUTIES
* Band 0 runs at 400 MHz and band 1 at 250 MHz. A run halts once the master path has fallen after
* its second rise, since that fall is the last edge the figures use. The levels of 1.2 V and 0.5 V
* lie past mid-supply at every corner, and the bound only ends a run whose path has died.
foreach band 0 1
  let period = 2.5e-9 + 1.5e-9 * $band
  let bound = 8 * period
  alterparam band = $band
  alterparam run_period = $&period
  foreach duty 40 60
    alterparam duty_pct = $duty
    reset
    stop when v(m_out) gt 1.2
    tran 1p $&bound 0 $&max_step
    delete all
    stop when v(m_out) lt 0.5
    resume
    delete all
    stop when v(m_out) gt 1.2
    resume
    delete all
    stop when v(m_out) lt 0.5
    resume
    delete all
    let points = length(time)
    echo "band $band, duty $duty: $&points time points"
    rusage time
    wrdata line_b{$band}_d{$duty}.txt ck_in t20 t60 m_out r_out sel60
    destroy all
  end
end
rusage all
.endc

.end
