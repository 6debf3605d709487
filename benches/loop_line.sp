master line at a fixed code: taps, master and replica paths, fine step

.include spice/master.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsrc ck_ref_src 0 pulse(0 {vdd} 200p 100p 100p {period/2 - 100p} {period})
rsrc ck_ref_src ck_ref 50
vrst rst_n 0 pwl(0 {vdd} 100p {vdd} 200p 0 2n 0 2.1n {vdd})
xrx vdd 0 ck_ref ck_in rx
xrx_fine vdd 0 ck_ref ck_fine rx

* CODES
vb0 b0 0 {vdd*(band > 0)}
vb1 b1 0 {vdd*(band > 1)}
vb2 b2 0 {vdd*(band > 2)}
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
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

* MASTER LINE AND PATHS
xmaster
+ vdd 0 ck_in b0 b1 b2 en0 en1 en2 en3 en4 en5 en6 en7 m_lo0 m_lo1 m_lo2 m_lo3 m_lo4 m_lo5
+ m_lo6 m_lo7 m_hi0 m_hi1 m_hi2 m_hi3 m_hi4 m_hi5 m_hi6 m_hi7 m_f0 m_f1 m_f2 m_f3 m_f4 m_load
+ rst_n cal early t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 master

* CHANNEL MUX LOADS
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

* FINE STEP
* Fine lines at codes 0 and 16 into a detector, as in the master path.
xfine_light
+ vdd 0 ck_fine fine_light 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xfine_heavy
+ vdd 0 ck_fine fine_heavy vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xpd_fine vdd 0 fine_light fine_heavy fine_early pd

.tran 1p {stop} 0 {step_limit}

.control
save
+ v(ck_in) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26)
+ v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39)
+ v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52)
+ v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)
+ v(xmaster.m_out) v(xmaster.r_out) v(ck_fine) v(fine_light) v(fine_heavy)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata line.txt
+ v(ck_in) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
+ v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26)
+ v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39)
+ v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52)
+ v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)
+ v(xmaster.m_out) v(xmaster.r_out) v(ck_fine) v(fine_light) v(fine_heavy)
.endc
.end
