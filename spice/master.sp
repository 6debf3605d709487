.subckt master
+ vdd_line vdd_mux vdd_fine vdd_reg vdd_pd vss ck_in b0 en0 en1 en2 en3 en4 en5 en6 en7 m_c0 m_c1 m_c2 m_c3 m_c4 m_c5
+ m_f0 m_f1 m_f2 m_f3 m_f4 m_load rst_n cal early t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59
+ t60 t61 t62 t63

* COARSE LINE
* Tap t0 is ck_in itself. Cell 64 drives nothing and only loads t63 like every other tap.
xc1 vdd_line vss ck_in t1 en0 b0 coarse_cell
xc2 vdd_line vss t1 t2 en0 b0 coarse_cell
xc3 vdd_line vss t2 t3 en0 b0 coarse_cell
xc4 vdd_line vss t3 t4 en0 b0 coarse_cell
xc5 vdd_line vss t4 t5 en0 b0 coarse_cell
xc6 vdd_line vss t5 t6 en0 b0 coarse_cell
xc7 vdd_line vss t6 t7 en0 b0 coarse_cell
xc8 vdd_line vss t7 t8 en0 b0 coarse_cell
xc9 vdd_line vss t8 t9 en1 b0 coarse_cell
xc10 vdd_line vss t9 t10 en1 b0 coarse_cell
xc11 vdd_line vss t10 t11 en1 b0 coarse_cell
xc12 vdd_line vss t11 t12 en1 b0 coarse_cell
xc13 vdd_line vss t12 t13 en1 b0 coarse_cell
xc14 vdd_line vss t13 t14 en1 b0 coarse_cell
xc15 vdd_line vss t14 t15 en1 b0 coarse_cell
xc16 vdd_line vss t15 t16 en1 b0 coarse_cell
xc17 vdd_line vss t16 t17 en2 b0 coarse_cell
xc18 vdd_line vss t17 t18 en2 b0 coarse_cell
xc19 vdd_line vss t18 t19 en2 b0 coarse_cell
xc20 vdd_line vss t19 t20 en2 b0 coarse_cell
xc21 vdd_line vss t20 t21 en2 b0 coarse_cell
xc22 vdd_line vss t21 t22 en2 b0 coarse_cell
xc23 vdd_line vss t22 t23 en2 b0 coarse_cell
xc24 vdd_line vss t23 t24 en2 b0 coarse_cell
xc25 vdd_line vss t24 t25 en3 b0 coarse_cell
xc26 vdd_line vss t25 t26 en3 b0 coarse_cell
xc27 vdd_line vss t26 t27 en3 b0 coarse_cell
xc28 vdd_line vss t27 t28 en3 b0 coarse_cell
xc29 vdd_line vss t28 t29 en3 b0 coarse_cell
xc30 vdd_line vss t29 t30 en3 b0 coarse_cell
xc31 vdd_line vss t30 t31 en3 b0 coarse_cell
xc32 vdd_line vss t31 t32 en3 b0 coarse_cell
xc33 vdd_line vss t32 t33 en4 b0 coarse_cell
xc34 vdd_line vss t33 t34 en4 b0 coarse_cell
xc35 vdd_line vss t34 t35 en4 b0 coarse_cell
xc36 vdd_line vss t35 t36 en4 b0 coarse_cell
xc37 vdd_line vss t36 t37 en4 b0 coarse_cell
xc38 vdd_line vss t37 t38 en4 b0 coarse_cell
xc39 vdd_line vss t38 t39 en4 b0 coarse_cell
xc40 vdd_line vss t39 t40 en4 b0 coarse_cell
xc41 vdd_line vss t40 t41 en5 b0 coarse_cell
xc42 vdd_line vss t41 t42 en5 b0 coarse_cell
xc43 vdd_line vss t42 t43 en5 b0 coarse_cell
xc44 vdd_line vss t43 t44 en5 b0 coarse_cell
xc45 vdd_line vss t44 t45 en5 b0 coarse_cell
xc46 vdd_line vss t45 t46 en5 b0 coarse_cell
xc47 vdd_line vss t46 t47 en5 b0 coarse_cell
xc48 vdd_line vss t47 t48 en5 b0 coarse_cell
xc49 vdd_line vss t48 t49 en6 b0 coarse_cell
xc50 vdd_line vss t49 t50 en6 b0 coarse_cell
xc51 vdd_line vss t50 t51 en6 b0 coarse_cell
xc52 vdd_line vss t51 t52 en6 b0 coarse_cell
xc53 vdd_line vss t52 t53 en6 b0 coarse_cell
xc54 vdd_line vss t53 t54 en6 b0 coarse_cell
xc55 vdd_line vss t54 t55 en6 b0 coarse_cell
xc56 vdd_line vss t55 t56 en6 b0 coarse_cell
xc57 vdd_line vss t56 t57 en7 b0 coarse_cell
xc58 vdd_line vss t57 t58 en7 b0 coarse_cell
xc59 vdd_line vss t58 t59 en7 b0 coarse_cell
xc60 vdd_line vss t59 t60 en7 b0 coarse_cell
xc61 vdd_line vss t60 t61 en7 b0 coarse_cell
xc62 vdd_line vss t61 t62 en7 b0 coarse_cell
xc63 vdd_line vss t62 t63 en7 b0 coarse_cell
xc64 vdd_line vss t63 t64 en7 b0 coarse_cell

* MASTER PATH
xmux_m
+ vdd_mux vss ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 mq_hi0
+ mq_hi1 mq_hi2 mq_hi3 mq_hi4 mq_hi5 mq_hi6 mq_hi7 mq_lo0 mq_lo1 mq_lo2 mq_lo3 mq_lo4
+ mq_lo5 mq_lo6 mq_lo7 m_hold_n m_mux m_tick tap_mux
xfine_m
+ vdd_fine vss m_mux m_out mq_th0 mq_th1 mq_th2 mq_th3 mq_th4 mq_th5 mq_th6 mq_th7 mq_th8 mq_th9
+ mq_th10 mq_th11 mq_th12 mq_th13 mq_th14 mq_th15 mq_th16 mq_th17 mq_th18 mq_th19 fine_line
xreg_m
+ vdd_reg vss m_tick m_hold_n m_load rst_n m_c0 m_c1 m_c2 m_c3 m_c4 m_c5 m_f0 m_f1 m_f2 m_f3 m_f4 mq_lo0
+ mq_lo1 mq_lo2 mq_lo3 mq_lo4 mq_lo5 mq_lo6 mq_lo7 mq_hi0 mq_hi1 mq_hi2 mq_hi3 mq_hi4 mq_hi5
+ mq_hi6 mq_hi7 mq_th0 mq_th1 mq_th2 mq_th3 mq_th4 mq_th5 mq_th6 mq_th7 mq_th8 mq_th9 mq_th10
+ mq_th11 mq_th12 mq_th13 mq_th14 mq_th15 mq_th16 mq_th17 mq_th18 mq_th19 code_reg

* REPLICA PATH
* Held at tap 0 with the master's mux and fine line, so fixed delays cancel in the comparison.
xmux_r
+ vdd_mux vss ck_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vdd_mux vss
+ vss vss vss vss vss vss vdd_mux vss vss vss vss vss vss vss vdd_mux r_mux r_tick tap_mux
xfine_r
+ vdd_fine vss r_mux r_out cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ cal cal fine_line
xdummy_n ck_dummy r_tick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ the master's holding register clock input
xdummy_p ck_dummy r_tick vdd_reg vdd_reg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DETECTOR
xpd vdd_pd vss r_out m_out early pd

.ends master
