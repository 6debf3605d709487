master path offset and fine step under one set of simulator options

.include spice/master.sp

* OPTIONS UNDER STUDY
* Variant 1 is the first loop's setting, 3 the chosen one and 4 the chosen one halved.
.param study_trtol={variant == 1 ? 15 : variant == 4 ? 3.5 : 7}
.param study_step={variant == 1 ? 25p : variant == 2 ? 10p : variant == 3 ? 5p : 2.5p}
.options trtol={study_trtol}
.param period=2.5n m_coarse=28 m_fine=17

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsrc ck_ref_src 0 pulse(0 {vdd} 200p 100p 100p {period/2 - 100p} {period})
rsrc ck_ref_src ck_ref 50
vrst rst_n 0 pwl(0 {vdd} 100p {vdd} 200p 0 2n 0 2.1n {vdd})
xrx vdd 0 ck_ref ck_in rx
xrx_fine vdd 0 ck_ref ck_fine rx

* CODES
vb0 b0 0 0
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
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
vmload m_load 0 {vdd}
vcal cal 0 0

* MASTER LINE AND PATHS
xmaster
+ vdd vdd vdd vdd vdd 0 ck_in b0 en0 en1 en2 en3 en4 en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1
+ m_f2 m_f3 m_f4 m_load rst_n cal early t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ master

* CHANNEL MUX LOADS
xload_s
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd unused_s unused_s_tick tap_mux
xload_r
+ vdd 0 ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd unused_r unused_r_tick tap_mux

* FINE STEP
* Fine lines at codes 0 and 16 into a detector, as in the master path.
xfine_light
+ vdd 0 ck_fine fine_light 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xfine_heavy
+ vdd 0 ck_fine fine_heavy vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0
+ 0 0 fine_line
xpd_fine vdd 0 fine_light fine_heavy fine_early pd

.tran 1p 38n 0 {study_step}

.meas tran replica1 when v(xmaster.r_out)={vdd/2} rise=1 td=30n
.meas tran master1 when v(xmaster.m_out)={vdd/2} rise=1 td=30n
.meas tran light1 when v(fine_light)={vdd/2} rise=1 td=30n
.meas tran heavy1 when v(fine_heavy)={vdd/2} rise=1 td=30n
.meas tran offset1_ps param='1e12*(master1 - replica1 - period*floor((master1 - replica1)/period + 0.5))'
.meas tran step1_ps param='1e12*(heavy1 - light1 - period*floor((heavy1 - light1)/period + 0.5))/16'
.meas tran replica2 when v(xmaster.r_out)={vdd/2} rise=1 td=32.5n
.meas tran master2 when v(xmaster.m_out)={vdd/2} rise=1 td=32.5n
.meas tran light2 when v(fine_light)={vdd/2} rise=1 td=32.5n
.meas tran heavy2 when v(fine_heavy)={vdd/2} rise=1 td=32.5n
.meas tran offset2_ps param='1e12*(master2 - replica2 - period*floor((master2 - replica2)/period + 0.5))'
.meas tran step2_ps param='1e12*(heavy2 - light2 - period*floor((heavy2 - light2)/period + 0.5))/16'
.meas tran replica3 when v(xmaster.r_out)={vdd/2} rise=1 td=35n
.meas tran master3 when v(xmaster.m_out)={vdd/2} rise=1 td=35n
.meas tran light3 when v(fine_light)={vdd/2} rise=1 td=35n
.meas tran heavy3 when v(fine_heavy)={vdd/2} rise=1 td=35n
.meas tran offset3_ps param='1e12*(master3 - replica3 - period*floor((master3 - replica3)/period + 0.5))'
.meas tran step3_ps param='1e12*(heavy3 - light3 - period*floor((heavy3 - light3)/period + 0.5))/16'

* In batch mode ngspice runs the .tran card after the control section, so the control
* section holds no run of its own (one there ran the whole deck twice).
.control
rusage all
.endc
.end
