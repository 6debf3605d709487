DISTAL master loop through a 5% reference period step

.include spice/master.sp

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
+ vdd 0 ck_in b0 b1 b2 en0 en1 en2 en3 en4 en5 en6 en7 m_lo0 m_lo1 m_lo2 m_lo3 m_lo4 m_lo5
+ m_lo6 m_lo7 m_hi0 m_hi1 m_hi2 m_hi3 m_hi4 m_hi5 m_hi6 m_hi7 m_f0 m_f1 m_f2 m_f3 m_f4 m_load
+ rst_n cal early t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 master
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

* CHANNEL MUX LOADS
* The set and reset muxes of the channel load every tap, with no tap selected.
xload_s
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 unused_s tap_mux
xload_r
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 unused_r tap_mux

* LOGIC
* Every bridge and the logic get short delays of their own, because XSPICE's
* default of 1 ns would shift each code change by a tenth of a logic cycle.
aadc [ ck_ctl rst_n early ] [ d_ck_ctl d_rst_n d_early ] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic
+ [ d_ck_ctl d_rst_n d_early ] [ d_b2 d_b1 d_b0 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1
+ d_en0 d_m_hi7 d_m_hi6 d_m_hi5 d_m_hi4 d_m_hi3 d_m_hi2 d_m_hi1 d_m_hi0 d_m_lo7 d_m_lo6
+ d_m_lo5 d_m_lo4 d_m_lo3 d_m_lo2 d_m_lo1 d_m_lo0 d_m_f4 d_m_f3 d_m_f2 d_m_f1 d_m_f0 d_m_load
+ d_cal d_locked d_lost d_done ] logic
.model logic d_cosim simulation="ivlng" sim_args=["settle_top"] delay=300p   $ about a flip-flop's clock to output
adac
+ [ d_b2 d_b1 d_b0 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_m_hi7 d_m_hi6 d_m_hi5
+ d_m_hi4 d_m_hi3 d_m_hi2 d_m_hi1 d_m_hi0 d_m_lo7 d_m_lo6 d_m_lo5 d_m_lo4 d_m_lo3 d_m_lo2
+ d_m_lo1 d_m_lo0 d_m_f4 d_m_f3 d_m_f2 d_m_f1 d_m_f0 d_m_load d_cal d_locked d_lost d_done ] [
+ b2 b1 b0 en7 en6 en5 en4 en3 en2 en1 en0 m_hi7 m_hi6 m_hi5 m_hi4 m_hi3 m_hi2 m_hi1 m_hi0
+ m_lo7 m_lo6 m_lo5 m_lo4 m_lo3 m_lo2 m_lo1 m_lo0 m_f4 m_f3 m_f2 m_f1 m_f0 m_load cal locked
+ lost done ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* RUN
.tran 1p {stop_time} 0 {step_limit}

* The transient runs in chunks and rewrites the data file after each, so that a run
* stopped early still leaves its edges. The register sequence raises done once the
* loop has resettled and held, or has given up.
.control
save v(ck_in) v(xmaster.m_out) v(xmaster.r_out) v(early) v(ck_ctl) v(locked) v(lost) v(done)
set wr_singlescale
set wr_vecnames
let mark = chunk
stop when v(done) > $&half
stop when time > $&mark
run
let last = length(time) - 1
while time[last] < stop_time - 1p and v(done)[last] < half
  wrdata settle.txt v(ck_in) v(xmaster.m_out) v(xmaster.r_out) v(early) v(ck_ctl) v(locked) v(lost) v(done)
  let mark = mark + chunk
  delete all
  stop when v(done) > $&half
  stop when time > $&mark
  resume
  let last = length(time) - 1
end
rusage all
wrdata settle.txt v(ck_in) v(xmaster.m_out) v(xmaster.r_out) v(early) v(ck_ctl) v(locked) v(lost) v(done)
.endc
.end
