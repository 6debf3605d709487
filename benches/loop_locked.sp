DISTAL channel on transistors, started in lock

.include spice/master.sp
.include spice/channel.sp
.include spice/distal.sp

* SUPPLY, REFERENCE AND RESET
vdd vdd 0 {vdd}
vsrc ck_ref_src 0 pulse(0 {vdd} 200p 100p 100p {period/2 - 100p} {period})
rsrc ck_ref_src ck_ref 50
* The reset falls after the start so that the holding registers see an edge on it.
vrst rst_n 0 pwl(0 {vdd} 100p {vdd} 200p 0 2n 0 2.1n {vdd})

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
vm_lo0 m_lo0 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 0)}
vm_lo1 m_lo1 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 1)}
vm_lo2 m_lo2 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 2)}
vm_lo3 m_lo3 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 3)}
vm_lo4 m_lo4 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 4)}
vm_lo5 m_lo5 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 5)}
vm_lo6 m_lo6 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 6)}
vm_lo7 m_lo7 0 {vdd*(m_coarse - 8*floor(m_coarse/8) == 7)}
vm_hi0 m_hi0 0 {vdd*(floor(m_coarse/8) == 0)}
vm_hi1 m_hi1 0 {vdd*(floor(m_coarse/8) == 1)}
vm_hi2 m_hi2 0 {vdd*(floor(m_coarse/8) == 2)}
vm_hi3 m_hi3 0 {vdd*(floor(m_coarse/8) == 3)}
vm_hi4 m_hi4 0 {vdd*(floor(m_coarse/8) == 4)}
vm_hi5 m_hi5 0 {vdd*(floor(m_coarse/8) == 5)}
vm_hi6 m_hi6 0 {vdd*(floor(m_coarse/8) == 6)}
vm_hi7 m_hi7 0 {vdd*(floor(m_coarse/8) == 7)}
vm_f0 m_f0 0 {vdd*(floor(m_fine/1) - 2*floor(m_fine/2))}
vm_f1 m_f1 0 {vdd*(floor(m_fine/2) - 2*floor(m_fine/4))}
vm_f2 m_f2 0 {vdd*(floor(m_fine/4) - 2*floor(m_fine/8))}
vm_f3 m_f3 0 {vdd*(floor(m_fine/8) - 2*floor(m_fine/16))}
vm_f4 m_f4 0 {vdd*(floor(m_fine/16) - 2*floor(m_fine/32))}
vmload m_load 0 {vdd}
vcal cal 0 0

* CHANNEL CODES
* The walk of the settling run with its ch_load pulses, as levels in volts from a data file that
* the bench writes.
awalk
+ %v([ s_lo0 s_lo1 s_lo2 s_lo3 s_lo4 s_lo5 s_lo6 s_lo7 s_hi0 s_hi1 s_hi2 s_hi3 s_hi4 s_hi5
+ s_hi6 s_hi7 s_f0 s_f1 s_f2 s_f3 s_f4 r_lo0 r_lo1 r_lo2 r_lo3 r_lo4 r_lo5 r_lo6 r_lo7 r_hi0
+ r_hi1 r_hi2 r_hi3 r_hi4 r_hi5 r_hi6 r_hi7 r_f0 r_f1 r_f2 r_f3 r_f4 ch_load ]) channel_walk
.model channel_walk filesource(file="channel_walk.txt"
+ amploffset=[
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ]
+ amplscale=[
+ 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 ]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* CHANNEL
xdut
+ vdd 0 ck_ref rst_n ck_out ck_ctl early b0 en0 en1 en2 en3 en4 en5 en6 en7 m_lo0 m_lo1
+ m_lo2 m_lo3 m_lo4 m_lo5 m_lo6 m_lo7 m_hi0 m_hi1 m_hi2 m_hi3 m_hi4 m_hi5 m_hi6 m_hi7 m_f0
+ m_f1 m_f2 m_f3 m_f4 m_load cal s_lo0 s_lo1 s_lo2 s_lo3 s_lo4 s_lo5 s_lo6 s_lo7 s_hi0 s_hi1
+ s_hi2 s_hi3 s_hi4 s_hi5 s_hi6 s_hi7 s_f0 s_f1 s_f2 s_f3 s_f4 r_lo0 r_lo1 r_lo2 r_lo3 r_lo4
+ r_lo5 r_lo6 r_lo7 r_hi0 r_hi1 r_hi2 r_hi3 r_hi4 r_hi5 r_hi6 r_hi7 r_f0 r_f1 r_f2 r_f3 r_f4
+ ch_load distal
cspine ck_out 0 1p

.tran 1p {stop} 0 {step_limit}

.control
save v(xdut.ck_in) v(xdut.xmaster.m_out) v(xdut.xmaster.r_out) v(ck_out) v(early) vdd#branch
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata locked.txt v(xdut.ck_in) v(xdut.xmaster.m_out) v(xdut.xmaster.r_out) v(ck_out) v(early) vdd#branch
.endc
.end
