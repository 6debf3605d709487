DISTAL master loop through a 5% reference period step

.include spice/master.sp
.include benches/tap_load.sp

* Parameters from the settle bench:
* period, period_after    reference period before and after the step
* first_edge, after_edge  first rising edge of each period, the second one period_after past the last old edge
* reset_end               rst_n rises, after four reference edges so that div4 clears on its clock
* switch_time             a moment when both references are low, between the last old edge and the first new one
* stop_time               end of the transient, if done never rises

.param edge=100p
.csparam stop_time={stop_time}
.csparam chunk=50n
.csparam half={vdd/2}

* SUPPLY AND RESET
* The reset falls after the start so that the logic sees an edge on it.
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 {vdd} 100p {vdd} 200p 0 {reset_end} 0 {reset_end + 100p} {vdd})

* REFERENCE
* Two pulse sources, one for each period, and a switch between them while both are low.
vbefore before 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period})
vafter after 0 pulse(0 {vdd} {after_edge} {edge} {edge} {period_after/2-edge} {period_after})
bref ck_ref_src 0 v = time < {switch_time} ? v(before) : v(after)
rsrc ck_ref_src ck_ref 50

* RECEIVER AND LOGIC CLOCK
xrx vdd 0 ck_ref ck_in rx
xdiv vdd 0 ck_in rst_n ck_ctl div4
cctl ck_ctl 0 5f   $ logic clock pin and wire

* MASTER LINE, REPLICA AND DETECTOR
xmaster
+ vdd vdd vdd vdd vdd 0 ck_in b0 en0 en1 en2 en3 en4 en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1
+ m_f2 m_f3 m_f4 m_load rst_n cal early t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ master
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

* CHANNEL MUX LOADS
* The set and reset muxes of the channel load every tap through their first-level gates alone.
xload0 vdd 0 ck_in tap_load inputs=2
xload1 vdd 0 t1 tap_load inputs=2
xload2 vdd 0 t2 tap_load inputs=2
xload3 vdd 0 t3 tap_load inputs=2
xload4 vdd 0 t4 tap_load inputs=2
xload5 vdd 0 t5 tap_load inputs=2
xload6 vdd 0 t6 tap_load inputs=2
xload7 vdd 0 t7 tap_load inputs=2
xload8 vdd 0 t8 tap_load inputs=2
xload9 vdd 0 t9 tap_load inputs=2
xload10 vdd 0 t10 tap_load inputs=2
xload11 vdd 0 t11 tap_load inputs=2
xload12 vdd 0 t12 tap_load inputs=2
xload13 vdd 0 t13 tap_load inputs=2
xload14 vdd 0 t14 tap_load inputs=2
xload15 vdd 0 t15 tap_load inputs=2
xload16 vdd 0 t16 tap_load inputs=2
xload17 vdd 0 t17 tap_load inputs=2
xload18 vdd 0 t18 tap_load inputs=2
xload19 vdd 0 t19 tap_load inputs=2
xload20 vdd 0 t20 tap_load inputs=2
xload21 vdd 0 t21 tap_load inputs=2
xload22 vdd 0 t22 tap_load inputs=2
xload23 vdd 0 t23 tap_load inputs=2
xload24 vdd 0 t24 tap_load inputs=2
xload25 vdd 0 t25 tap_load inputs=2
xload26 vdd 0 t26 tap_load inputs=2
xload27 vdd 0 t27 tap_load inputs=2
xload28 vdd 0 t28 tap_load inputs=2
xload29 vdd 0 t29 tap_load inputs=2
xload30 vdd 0 t30 tap_load inputs=2
xload31 vdd 0 t31 tap_load inputs=2
xload32 vdd 0 t32 tap_load inputs=2
xload33 vdd 0 t33 tap_load inputs=2
xload34 vdd 0 t34 tap_load inputs=2
xload35 vdd 0 t35 tap_load inputs=2
xload36 vdd 0 t36 tap_load inputs=2
xload37 vdd 0 t37 tap_load inputs=2
xload38 vdd 0 t38 tap_load inputs=2
xload39 vdd 0 t39 tap_load inputs=2
xload40 vdd 0 t40 tap_load inputs=2
xload41 vdd 0 t41 tap_load inputs=2
xload42 vdd 0 t42 tap_load inputs=2
xload43 vdd 0 t43 tap_load inputs=2
xload44 vdd 0 t44 tap_load inputs=2
xload45 vdd 0 t45 tap_load inputs=2
xload46 vdd 0 t46 tap_load inputs=2
xload47 vdd 0 t47 tap_load inputs=2
xload48 vdd 0 t48 tap_load inputs=2
xload49 vdd 0 t49 tap_load inputs=2
xload50 vdd 0 t50 tap_load inputs=2
xload51 vdd 0 t51 tap_load inputs=2
xload52 vdd 0 t52 tap_load inputs=2
xload53 vdd 0 t53 tap_load inputs=2
xload54 vdd 0 t54 tap_load inputs=2
xload55 vdd 0 t55 tap_load inputs=2
xload56 vdd 0 t56 tap_load inputs=2
xload57 vdd 0 t57 tap_load inputs=2
xload58 vdd 0 t58 tap_load inputs=2
xload59 vdd 0 t59 tap_load inputs=2
xload60 vdd 0 t60 tap_load inputs=2
xload61 vdd 0 t61 tap_load inputs=2
xload62 vdd 0 t62 tap_load inputs=2
xload63 vdd 0 t63 tap_load inputs=2

* LOGIC
* Every bridge and the logic get short delays of their own, because XSPICE's
* default of 1 ns would shift each code change by a tenth of a logic cycle.
aadc [ ck_ctl rst_n early ] [ d_ck_ctl d_rst_n d_early ] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic
+ [ d_ck_ctl d_rst_n d_early ] [ d_b0 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_m_c5
+ d_m_c4 d_m_c3 d_m_c2 d_m_c1 d_m_c0 d_m_f4 d_m_f3 d_m_f2 d_m_f1 d_m_f0 d_m_load d_cal d_locked
+ d_lost d_tracking d_done ] logic
.model logic d_cosim simulation="ivlng" sim_args=["settle_top"] delay=300p   $ about a flip-flop's clock to output
adac
+ [ d_b0 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_m_c5 d_m_c4 d_m_c3 d_m_c2 d_m_c1
+ d_m_c0 d_m_f4 d_m_f3 d_m_f2 d_m_f1 d_m_f0 d_m_load d_cal d_locked d_lost d_tracking d_done ]
+ [ b0 en7 en6 en5 en4 en3 en2 en1 en0 m_c5 m_c4 m_c3 m_c2 m_c1 m_c0 m_f4 m_f3 m_f2 m_f1 m_f0
+ m_load cal locked lost tracking done ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* RUN
.tran 1p {stop_time} 0 {step_limit}

* The transient runs in chunks and rewrites the data file after each, so that a run
* stopped early still leaves its edges. The register sequence raises done once the
* loop has resettled and held, or has given up.
.control
save v(ck_in) v(xmaster.m_out) v(xmaster.r_out) v(early) v(ck_ctl) v(locked) v(lost) v(tracking) v(done)
set wr_singlescale
set wr_vecnames
let mark = chunk
stop when v(done) > $&half
stop when time > $&mark
run
let last = length(time) - 1
while time[last] < stop_time - 1p and v(done)[last] < half
  wrdata settle.txt v(ck_in) v(xmaster.m_out) v(xmaster.r_out) v(early) v(ck_ctl) v(locked) v(lost) v(tracking) v(done)
  let mark = mark + chunk
  delete all
  stop when v(done) > $&half
  stop when time > $&mark
  resume
  let last = length(time) - 1
end
rusage all
wrdata settle.txt v(ck_in) v(xmaster.m_out) v(xmaster.r_out) v(early) v(ck_ctl) v(locked) v(lost) v(tracking) v(done)
.endc
.end
