DISTAL closed loop, every block on transistors and the logic in d_cosim

.include spice/master.sp
.include spice/channel.sp
.include spice/distal.sp

* SUPPLY, REFERENCE AND RESET
vdd vdd 0 {vdd}
vsrc ck_ref_src 0 pulse(0 {vdd} 200p 100p 100p {period/2 - 100p} {period})
rsrc ck_ref_src ck_ref 50
* The reset falls after the start so that the logic sees an edge on it, and holds for four
* reference edges, since div4 clears on its clock and a shorter reset leaves a runt ck_ctl pulse.
vrst rst_n 0 pwl(0 {vdd} 100p {vdd} 200p 0 {200p + 3.5 * period} 0 {300p + 3.5 * period} {vdd})

* CHANNEL
xdut
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 ck_ref rst_n ck_out ck_ctl early b0 en0 en1 en2 en3 en4
+ en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1 m_f2 m_f3 m_f4 m_load cal s_c0 s_c1 s_c2
+ s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3 r_c4 r_c5 r_f0 r_f1 r_f2 r_f3 r_f4
+ ch_load ck_en distal_core
cspine ck_out 0 1p

* LOGIC
* Bridge delays are 1 ps because the XSPICE default of 1 ns would add a logic-cycle offset. The
* logic's own delay stands for a flip-flop's clock to output.
aadc
+ [ ck_ctl rst_n early ] [ d_ck_ctl d_rst_n d_early ] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic
+ [ d_ck_ctl d_rst_n d_early ] [ d_b0 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_m_c5
+ d_m_c4 d_m_c3 d_m_c2 d_m_c1 d_m_c0 d_m_f4 d_m_f3 d_m_f2 d_m_f1 d_m_f0 d_s_c5 d_s_c4 d_s_c3
+ d_s_c2 d_s_c1 d_s_c0 d_s_f4 d_s_f3 d_s_f2 d_s_f1 d_s_f0 d_r_c5 d_r_c4 d_r_c3 d_r_c2 d_r_c1
+ d_r_c0 d_r_f4 d_r_f3 d_r_f2 d_r_f1 d_r_f0 d_m_load d_ch_load d_cal d_locked d_lost d_cal_fail
+ d_ck_en d_done ] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_top"] delay=300p
adac
+ [ d_b0 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0 d_m_c5 d_m_c4 d_m_c3 d_m_c2 d_m_c1
+ d_m_c0 d_m_f4 d_m_f3 d_m_f2 d_m_f1 d_m_f0 d_s_c5 d_s_c4 d_s_c3 d_s_c2 d_s_c1 d_s_c0 d_s_f4
+ d_s_f3 d_s_f2 d_s_f1 d_s_f0 d_r_c5 d_r_c4 d_r_c3 d_r_c2 d_r_c1 d_r_c0 d_r_f4 d_r_f3 d_r_f2
+ d_r_f1 d_r_f0 d_m_load d_ch_load d_cal d_locked d_lost d_cal_fail d_ck_en d_done ] [ b0 en7 en6 en5
+ en4 en3 en2 en1 en0 m_c5 m_c4 m_c3 m_c2 m_c1 m_c0 m_f4 m_f3 m_f2 m_f1 m_f0 s_c5 s_c4 s_c3
+ s_c2 s_c1 s_c0 s_f4 s_f3 s_f2 s_f1 s_f0 r_c5 r_c4 r_c3 r_c2 r_c1 r_c0 r_f4 r_f3 r_f2 r_f1
+ r_f0 m_load ch_load cal locked lost cal_fail ck_en done ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

.tran 1p {stop} 0 {step_limit}

.control
save v(xdut.ck_in) v(xdut.xmaster.m_out) v(xdut.xmaster.r_out) v(xdut.xchannel.s_edge) v(xdut.xchannel.r_edge) v(ck_out) v(ck_ctl) v(locked) v(lost) v(done) v(early) vdd#branch
set wr_singlescale
set wr_vecnames
alias checkpoint wrdata loop.txt v(xdut.ck_in) v(xdut.xmaster.m_out) v(xdut.xmaster.r_out) v(xdut.xchannel.s_edge) v(xdut.xchannel.r_edge) v(ck_out) v(ck_ctl) v(locked) v(lost) v(done) v(early) vdd#branch
* The waveforms are written every 20 ns up to 380 ns and at the end, so that a run cut short still
* shows its course. A breakpoint is deleted once reached, since its condition stays true.
stop when v(done) > 0.9
stop when time > 20n
run
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 40n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 60n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 80n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 100n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 120n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 140n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 160n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 180n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 200n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 220n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 240n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 260n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 280n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 300n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 320n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 340n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 360n
resume
checkpoint
delete all
stop when v(done) > 0.9
stop when time > 380n
resume
checkpoint
delete all
stop when v(done) > 0.9
resume
rusage all
checkpoint
.endc
.end
