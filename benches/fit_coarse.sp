DISTAL fit coarse chains: tap delays and high-time growth of the coarse line in both bands

* SUPPLY
* Both bands run side by side, each chain from its own source and receiver, with the loads of ck_in
* (cell 1, four mux inputs and div4) and of every tap (the next cell and four mux inputs).
.param period=2.5n duty=0.4 start=0.4n stop=9n
vdd vdd 0 {vdd}

* TAP LOAD
* Unselected first-level mux inputs: the branch is held high by its select pfets and the stack
* below the tap's nfet is off.
.include benches/tap_load.sp

* BAND 0 CHAIN
vsrc0 src0 0 pulse(0 {vdd} {start - 50p} 100p 100p {duty * period - 100p} {period})
rsrc0 src0 pad0 50
xrx0 vdd 0 pad0 band0_0 rx
xdiv0 vdd 0 band0_0 vdd ctl0 div4
xload0_0 vdd 0 band0_0 tap_load inputs=4
xc0_1 vdd 0 band0_0 band0_1 vdd 0 coarse_cell
xc0_2 vdd 0 band0_1 band0_2 vdd 0 coarse_cell
xc0_3 vdd 0 band0_2 band0_3 vdd 0 coarse_cell
xc0_4 vdd 0 band0_3 band0_4 vdd 0 coarse_cell
xc0_5 vdd 0 band0_4 band0_5 vdd 0 coarse_cell
xc0_6 vdd 0 band0_5 band0_6 vdd 0 coarse_cell
xc0_7 vdd 0 band0_6 band0_7 vdd 0 coarse_cell
xc0_8 vdd 0 band0_7 band0_8 vdd 0 coarse_cell
xc0_9 vdd 0 band0_8 band0_9 vdd 0 coarse_cell
xc0_10 vdd 0 band0_9 band0_10 vdd 0 coarse_cell
xc0_11 vdd 0 band0_10 band0_11 vdd 0 coarse_cell
xc0_12 vdd 0 band0_11 band0_12 vdd 0 coarse_cell
xc0_13 vdd 0 band0_12 band0_13 vdd 0 coarse_cell
xc0_14 vdd 0 band0_13 band0_14 vdd 0 coarse_cell
xc0_15 vdd 0 band0_14 band0_15 vdd 0 coarse_cell
xc0_16 vdd 0 band0_15 band0_16 vdd 0 coarse_cell
xc0_17 vdd 0 band0_16 band0_17 vdd 0 coarse_cell
xc0_18 vdd 0 band0_17 band0_18 vdd 0 coarse_cell
xc0_19 vdd 0 band0_18 band0_19 vdd 0 coarse_cell
xc0_20 vdd 0 band0_19 band0_20 vdd 0 coarse_cell
xc0_21 vdd 0 band0_20 band0_21 vdd 0 coarse_cell
xc0_22 vdd 0 band0_21 band0_22 vdd 0 coarse_cell
xc0_23 vdd 0 band0_22 band0_23 vdd 0 coarse_cell
xc0_24 vdd 0 band0_23 band0_24 vdd 0 coarse_cell
xc0_25 vdd 0 band0_24 band0_25 vdd 0 coarse_cell
xload0_1 vdd 0 band0_1 tap_load inputs=4
xload0_2 vdd 0 band0_2 tap_load inputs=4
xload0_3 vdd 0 band0_3 tap_load inputs=4
xload0_4 vdd 0 band0_4 tap_load inputs=4
xload0_5 vdd 0 band0_5 tap_load inputs=4
xload0_6 vdd 0 band0_6 tap_load inputs=4
xload0_7 vdd 0 band0_7 tap_load inputs=4
xload0_8 vdd 0 band0_8 tap_load inputs=4
xload0_9 vdd 0 band0_9 tap_load inputs=4
xload0_10 vdd 0 band0_10 tap_load inputs=4
xload0_11 vdd 0 band0_11 tap_load inputs=4
xload0_12 vdd 0 band0_12 tap_load inputs=4
xload0_13 vdd 0 band0_13 tap_load inputs=4
xload0_14 vdd 0 band0_14 tap_load inputs=4
xload0_15 vdd 0 band0_15 tap_load inputs=4
xload0_16 vdd 0 band0_16 tap_load inputs=4
xload0_17 vdd 0 band0_17 tap_load inputs=4
xload0_18 vdd 0 band0_18 tap_load inputs=4
xload0_19 vdd 0 band0_19 tap_load inputs=4
xload0_20 vdd 0 band0_20 tap_load inputs=4
xload0_21 vdd 0 band0_21 tap_load inputs=4
xload0_22 vdd 0 band0_22 tap_load inputs=4
xload0_23 vdd 0 band0_23 tap_load inputs=4
xload0_24 vdd 0 band0_24 tap_load inputs=4
xload0_25 vdd 0 band0_25 tap_load inputs=4

* BAND 1 CHAIN
vsrc1 src1 0 pulse(0 {vdd} {start - 50p} 100p 100p {duty * period - 100p} {period})
rsrc1 src1 pad1 50
xrx1 vdd 0 pad1 band1_0 rx
xdiv1 vdd 0 band1_0 vdd ctl1 div4
xload1_0 vdd 0 band1_0 tap_load inputs=4
xc1_1 vdd 0 band1_0 band1_1 vdd vdd coarse_cell
xc1_2 vdd 0 band1_1 band1_2 vdd vdd coarse_cell
xc1_3 vdd 0 band1_2 band1_3 vdd vdd coarse_cell
xc1_4 vdd 0 band1_3 band1_4 vdd vdd coarse_cell
xc1_5 vdd 0 band1_4 band1_5 vdd vdd coarse_cell
xc1_6 vdd 0 band1_5 band1_6 vdd vdd coarse_cell
xc1_7 vdd 0 band1_6 band1_7 vdd vdd coarse_cell
xc1_8 vdd 0 band1_7 band1_8 vdd vdd coarse_cell
xc1_9 vdd 0 band1_8 band1_9 vdd vdd coarse_cell
xc1_10 vdd 0 band1_9 band1_10 vdd vdd coarse_cell
xc1_11 vdd 0 band1_10 band1_11 vdd vdd coarse_cell
xc1_12 vdd 0 band1_11 band1_12 vdd vdd coarse_cell
xc1_13 vdd 0 band1_12 band1_13 vdd vdd coarse_cell
xc1_14 vdd 0 band1_13 band1_14 vdd vdd coarse_cell
xc1_15 vdd 0 band1_14 band1_15 vdd vdd coarse_cell
xc1_16 vdd 0 band1_15 band1_16 vdd vdd coarse_cell
xc1_17 vdd 0 band1_16 band1_17 vdd vdd coarse_cell
xc1_18 vdd 0 band1_17 band1_18 vdd vdd coarse_cell
xc1_19 vdd 0 band1_18 band1_19 vdd vdd coarse_cell
xc1_20 vdd 0 band1_19 band1_20 vdd vdd coarse_cell
xc1_21 vdd 0 band1_20 band1_21 vdd vdd coarse_cell
xc1_22 vdd 0 band1_21 band1_22 vdd vdd coarse_cell
xc1_23 vdd 0 band1_22 band1_23 vdd vdd coarse_cell
xc1_24 vdd 0 band1_23 band1_24 vdd vdd coarse_cell
xc1_25 vdd 0 band1_24 band1_25 vdd vdd coarse_cell
xload1_1 vdd 0 band1_1 tap_load inputs=4
xload1_2 vdd 0 band1_2 tap_load inputs=4
xload1_3 vdd 0 band1_3 tap_load inputs=4
xload1_4 vdd 0 band1_4 tap_load inputs=4
xload1_5 vdd 0 band1_5 tap_load inputs=4
xload1_6 vdd 0 band1_6 tap_load inputs=4
xload1_7 vdd 0 band1_7 tap_load inputs=4
xload1_8 vdd 0 band1_8 tap_load inputs=4
xload1_9 vdd 0 band1_9 tap_load inputs=4
xload1_10 vdd 0 band1_10 tap_load inputs=4
xload1_11 vdd 0 band1_11 tap_load inputs=4
xload1_12 vdd 0 band1_12 tap_load inputs=4
xload1_13 vdd 0 band1_13 tap_load inputs=4
xload1_14 vdd 0 band1_14 tap_load inputs=4
xload1_15 vdd 0 band1_15 tap_load inputs=4
xload1_16 vdd 0 band1_16 tap_load inputs=4
xload1_17 vdd 0 band1_17 tap_load inputs=4
xload1_18 vdd 0 band1_18 tap_load inputs=4
xload1_19 vdd 0 band1_19 tap_load inputs=4
xload1_20 vdd 0 band1_20 tap_load inputs=4
xload1_21 vdd 0 band1_21 tap_load inputs=4
xload1_22 vdd 0 band1_22 tap_load inputs=4
xload1_23 vdd 0 band1_23 tap_load inputs=4
xload1_24 vdd 0 band1_24 tap_load inputs=4
xload1_25 vdd 0 band1_25 tap_load inputs=4

* RUN
* The fit reads the second pulse, so the first edge through the idle chains is left out. The
* step limit comes from the fit (max_step).
.csparam max_step = {max_step}
.csparam stop = {stop}
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&max_step
rusage all
wrdata fit_coarse.txt band0_0 band0_1 band0_2 band0_3 band0_4 band0_5 band0_6 band0_7 band0_8 band0_9 band0_10 band0_11 band0_12 band0_13 band0_14 band0_15 band0_16 band0_17 band0_18 band0_19 band0_20 band0_21 band0_22 band0_23 band0_24 band1_0 band1_1 band1_2 band1_3 band1_4 band1_5 band1_6 band1_7 band1_8 band1_9 band1_10 band1_11 band1_12 band1_13 band1_14 band1_15 band1_16 band1_17 band1_18 band1_19 band1_20 band1_21 band1_22 band1_23 band1_24
.endc

.end
