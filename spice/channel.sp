.subckt channel
+ vdd_mux vdd_fine vdd_reg vdd_comb vdd_buf vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42
+ t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 s_c0 s_c1
+ s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3 r_c4 r_c5 r_f0 r_f1 r_f2
+ r_f3 r_f4 ch_load rst_n ck_out ck_en

* SET PATH
xmux_s
+ vdd_mux vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 sq_hi0 sq_hi1
+ sq_hi2 sq_hi3 sq_hi4 sq_hi5 sq_hi6 sq_hi7 sq_lo0 sq_lo1 sq_lo2 sq_lo3 sq_lo4 sq_lo5
+ sq_lo6 sq_lo7 s_hold_n s_mux s_tick tap_mux
xfine_s
+ vdd_fine vss s_mux s_edge sq_th0 sq_th1 sq_th2 sq_th3 sq_th4 sq_th5 sq_th6 sq_th7 sq_th8 sq_th9
+ sq_th10 sq_th11 sq_th12 sq_th13 sq_th14 sq_th15 sq_th16 sq_th17 sq_th18 sq_th19 fine_line
xreg_s
+ vdd_reg vss s_tick s_hold_n ch_load rst_n s_c0 s_c1 s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 sq_lo0
+ sq_lo1 sq_lo2 sq_lo3 sq_lo4 sq_lo5 sq_lo6 sq_lo7 sq_hi0 sq_hi1 sq_hi2 sq_hi3 sq_hi4 sq_hi5
+ sq_hi6 sq_hi7 sq_th0 sq_th1 sq_th2 sq_th3 sq_th4 sq_th5 sq_th6 sq_th7 sq_th8 sq_th9 sq_th10
+ sq_th11 sq_th12 sq_th13 sq_th14 sq_th15 sq_th16 sq_th17 sq_th18 sq_th19 code_reg

* RESET PATH
xmux_r
+ vdd_mux vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 rq_hi0 rq_hi1
+ rq_hi2 rq_hi3 rq_hi4 rq_hi5 rq_hi6 rq_hi7 rq_lo0 rq_lo1 rq_lo2 rq_lo3 rq_lo4 rq_lo5
+ rq_lo6 rq_lo7 r_hold_n r_mux r_tick tap_mux
xfine_r
+ vdd_fine vss r_mux r_edge rq_th0 rq_th1 rq_th2 rq_th3 rq_th4 rq_th5 rq_th6 rq_th7 rq_th8 rq_th9
+ rq_th10 rq_th11 rq_th12 rq_th13 rq_th14 rq_th15 rq_th16 rq_th17 rq_th18 rq_th19 fine_line
xreg_r
+ vdd_reg vss r_tick r_hold_n ch_load rst_n r_c0 r_c1 r_c2 r_c3 r_c4 r_c5 r_f0 r_f1 r_f2 r_f3 r_f4 rq_lo0
+ rq_lo1 rq_lo2 rq_lo3 rq_lo4 rq_lo5 rq_lo6 rq_lo7 rq_hi0 rq_hi1 rq_hi2 rq_hi3 rq_hi4 rq_hi5
+ rq_hi6 rq_hi7 rq_th0 rq_th1 rq_th2 rq_th3 rq_th4 rq_th5 rq_th6 rq_th7 rq_th8 rq_th9 rq_th10
+ rq_th11 rq_th12 rq_th13 rq_th14 rq_th15 rq_th16 rq_th17 rq_th18 rq_th19 code_reg

* COMBINER AND SPINE DRIVER
xrs vdd_comb vss s_edge r_edge ck_en ck_mid rs_combiner
xdrv vdd_buf vss ck_mid ck_out out_buffer

.ends channel
