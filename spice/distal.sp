.subckt distal
+ vdd vss ck_ref rst_n ck_out ck_ctl early b0 en0 en1 en2 en3 en4 en5 en6 en7
+ m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1 m_f2 m_f3 m_f4 m_load cal s_c0 s_c1 s_c2 s_c3 s_c4
+ s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3 r_c4 r_c5 r_f0 r_f1 r_f2 r_f3 r_f4 ch_load
+ ck_en
xcore
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vss ck_ref rst_n ck_out ck_ctl early b0 en0 en1 en2 en3
+ en4 en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1 m_f2 m_f3 m_f4 m_load cal s_c0 s_c1
+ s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3 r_c4 r_c5 r_f0 r_f1 r_f2 r_f3
+ r_f4 ch_load ck_en distal_core
.ends distal

* Every block type on its own supply, so that a bench can read the power of each.
.subckt distal_core
+ vdd_rx vdd_div vdd_line vdd_mux vdd_fine vdd_reg vdd_pd vdd_comb vdd_buf vss ck_ref rst_n
+ ck_out ck_ctl early b0 en0 en1 en2 en3 en4 en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1
+ m_f2 m_f3 m_f4 m_load cal s_c0 s_c1 s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2
+ r_c3 r_c4 r_c5 r_f0 r_f1 r_f2 r_f3 r_f4 ch_load ck_en

* RECEIVER AND LOGIC CLOCK
xrx vdd_rx vss ck_ref ck_in rx
xdiv vdd_div vss ck_in rst_n ck_ctl div4

* MASTER LINE, REPLICA AND DETECTOR
xmaster
+ vdd_line vdd_mux vdd_fine vdd_reg vdd_pd vss ck_in b0 en0 en1 en2 en3 en4 en5 en6 en7 m_c0
+ m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1 m_f2 m_f3 m_f4 m_load rst_n cal early t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 master

* CHANNEL
xchannel
+ vdd_mux vdd_fine vdd_reg vdd_comb vdd_buf vss ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63 s_c0 s_c1 s_c2 s_c3 s_c4 s_c5 s_f0 s_f1 s_f2 s_f3 s_f4 r_c0 r_c1 r_c2 r_c3
+ r_c4 r_c5 r_f0 r_f1 r_f2 r_f3 r_f4 ch_load rst_n ck_out ck_en channel

.ends distal_core
