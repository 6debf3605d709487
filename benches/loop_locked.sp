DISTAL channel on transistors, started in lock

.include spice/master.sp
.include spice/channel.sp
.include spice/distal.sp

* SUPPLY, REFERENCE AND RESET
* The run starts from every node at 0 V with the supply ramping up, since at some codes (350 MHz at
* tt) ngspice finds no operating point for this deck. The reset then puts every register and div4
* in a known state before the first reference edge arrives.
* One source a block type, so that the power of each is read on its own.
vdd_rx vdd_rx 0 pwl(0 0 100p {vdd})
vdd_div vdd_div 0 pwl(0 0 100p {vdd})
vdd_line vdd_line 0 pwl(0 0 100p {vdd})
vdd_mux vdd_mux 0 pwl(0 0 100p {vdd})
vdd_fine vdd_fine 0 pwl(0 0 100p {vdd})
vdd_reg vdd_reg 0 pwl(0 0 100p {vdd})
vdd_pd vdd_pd 0 pwl(0 0 100p {vdd})
vdd_comb vdd_comb 0 pwl(0 0 100p {vdd})
vdd_buf vdd_buf 0 pwl(0 0 100p {vdd})
vsrc ck_ref_src 0 pulse(0 {vdd} 200p 100p 100p {period/2 - 100p} {period})
rsrc ck_ref_src ck_ref 50
* The reset falls after the start so that the holding registers see an edge on it.
vrst rst_n 0 pwl(0 0 100p {vdd} 200p 0 2n 0 2.1n {vdd})

* MASTER CODES
vb0 b0 0 {vdd*band}
ven0 en0 0 {vdd*(groups > 0)}
ven1 en1 0 {vdd*(groups > 1)}
ven2 en2 0 {vdd*(groups > 2)}
ven3 en3 0 {vdd*(groups > 3)}
ven4 en4 0 {vdd*(groups > 4)}
ven5 en5 0 {vdd*(groups > 5)}
ven6 en6 0 {vdd*(groups > 6)}
ven7 en7 0 {vdd*(groups > 7)}
vm_c0 m_c0 0 {vdd*(floor(m_coarse/1) - 2*floor(m_coarse/2))}
vm_c1 m_c1 0 {vdd*(floor(m_coarse/2) - 2*floor(m_coarse/4))}
vm_c2 m_c2 0 {vdd*(floor(m_coarse/4) - 2*floor(m_coarse/8))}
vm_c3 m_c3 0 {vdd*(floor(m_coarse/8) - 2*floor(m_coarse/16))}
vm_c4 m_c4 0 {vdd*(floor(m_coarse/16) - 2*floor(m_coarse/32))}
vm_c5 m_c5 0 {vdd*(floor(m_coarse/32) - 2*floor(m_coarse/64))}
vm_f0 m_f0 0 {vdd*(floor(m_fine/1) - 2*floor(m_fine/2))}
vm_f1 m_f1 0 {vdd*(floor(m_fine/2) - 2*floor(m_fine/4))}
vm_f2 m_f2 0 {vdd*(floor(m_fine/4) - 2*floor(m_fine/8))}
vm_f3 m_f3 0 {vdd*(floor(m_fine/8) - 2*floor(m_fine/16))}
vm_f4 m_f4 0 {vdd*(floor(m_fine/16) - 2*floor(m_fine/32))}
* The logic raises m_load only after the master's codes change, and here they hold, so it falls
* once the register has taken them after reset. Held high, the three registers would write every
* cycle and add their write power to the locked figure.
vmload m_load 0 pwl(0 {vdd} {load_end} {vdd} {load_end + 50p} 0)
vcal cal 0 0

* CHANNEL CODES
* The walk of the settling run with its ch_load pulses, as levels in volts from a data file that
* the bench writes.
awalk
+ %v([ s_c0 s_c1 s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3 r_c4 r_c5
+ r_f0 r_f1 r_f2 r_f3 r_f4 ch_load ]) channel_walk
.model channel_walk filesource(file="channel_walk.txt"
+ amploffset=[
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ]
+ amplscale=[
+ 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 ]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* CHANNEL
xdut
+ vdd_rx vdd_div vdd_line vdd_mux vdd_fine vdd_reg vdd_pd vdd_comb vdd_buf 0 ck_ref rst_n ck_out
+ ck_ctl early b0 en0 en1 en2 en3 en4 en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1 m_f2
+ m_f3 m_f4 m_load cal s_c0 s_c1 s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3
+ r_c4 r_c5 r_f0 r_f1 r_f2 r_f3 r_f4 ch_load ck_en distal_core
cspine ck_out 0 1p
* The run starts in lock with mapped codes, so the output is enabled throughout.
vck_en ck_en 0 {vdd}

.tran 1p {stop} 0 {step_limit} uic

.control
save v(xdut.ck_in) v(xdut.xmaster.m_out) v(xdut.xmaster.r_out) v(ck_out) v(early) vdd_rx#branch vdd_div#branch vdd_line#branch vdd_mux#branch vdd_fine#branch vdd_reg#branch vdd_pd#branch vdd_comb#branch vdd_buf#branch
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata locked.txt v(xdut.ck_in) v(xdut.xmaster.m_out) v(xdut.xmaster.r_out) v(ck_out) v(early) vdd_rx#branch vdd_div#branch vdd_line#branch vdd_mux#branch vdd_fine#branch vdd_reg#branch vdd_pd#branch vdd_comb#branch vdd_buf#branch
.endc
.end
