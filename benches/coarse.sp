DISTAL coarse cell chain: delay a cell, band ratios and rise-fall difference

* SUPPLY, SOURCE AND BANDS
* The control section sets the band and its period (400 MHz in band 0, slower by 1.6 a band).
.param band0=0 band1=0 band2=0 band_period=2.5n
vdd vdd 0 {vdd}
vsrc ck_src 0 pulse(0 {vdd} 200p 100p 100p {0.4 * band_period - 100p} {band_period})
rsrc ck_src ck_in 50
vb0 b0 0 {vdd * band0}
vb1 b1 0 {vdd * band1}
vb2 b2 0 {vdd * band2}

* TAP LOAD
* Four unselected first-level mux inputs, as every tap of the line drives (tap_mux: branch held
* high by its select pfets, the stack below the tap's nfet off).
.subckt tap_load vdd vss tap
xn1 vdd tap stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xn2 stack vss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=4
xp1 vdd tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
.ends tap_load

* CHAIN
* Cell 1 shapes the source's edge. Taps 4 to 20 are measured, and two cells past tap 24 load it.
xc1 vdd 0 ck_in t1 vdd b0 b1 b2 coarse_cell
xc2 vdd 0 t1 t2 vdd b0 b1 b2 coarse_cell
xc3 vdd 0 t2 t3 vdd b0 b1 b2 coarse_cell
xc4 vdd 0 t3 t4 vdd b0 b1 b2 coarse_cell
xc5 vdd 0 t4 t5 vdd b0 b1 b2 coarse_cell
xc6 vdd 0 t5 t6 vdd b0 b1 b2 coarse_cell
xc7 vdd 0 t6 t7 vdd b0 b1 b2 coarse_cell
xc8 vdd 0 t7 t8 vdd b0 b1 b2 coarse_cell
xc9 vdd 0 t8 t9 vdd b0 b1 b2 coarse_cell
xc10 vdd 0 t9 t10 vdd b0 b1 b2 coarse_cell
xc11 vdd 0 t10 t11 vdd b0 b1 b2 coarse_cell
xc12 vdd 0 t11 t12 vdd b0 b1 b2 coarse_cell
xc13 vdd 0 t12 t13 vdd b0 b1 b2 coarse_cell
xc14 vdd 0 t13 t14 vdd b0 b1 b2 coarse_cell
xc15 vdd 0 t14 t15 vdd b0 b1 b2 coarse_cell
xc16 vdd 0 t15 t16 vdd b0 b1 b2 coarse_cell
xc17 vdd 0 t16 t17 vdd b0 b1 b2 coarse_cell
xc18 vdd 0 t17 t18 vdd b0 b1 b2 coarse_cell
xc19 vdd 0 t18 t19 vdd b0 b1 b2 coarse_cell
xc20 vdd 0 t19 t20 vdd b0 b1 b2 coarse_cell
xc21 vdd 0 t20 t21 vdd b0 b1 b2 coarse_cell
xc22 vdd 0 t21 t22 vdd b0 b1 b2 coarse_cell
xc23 vdd 0 t22 t23 vdd b0 b1 b2 coarse_cell
xc24 vdd 0 t23 t24 vdd b0 b1 b2 coarse_cell
xc25 vdd 0 t24 t25 vdd b0 b1 b2 coarse_cell
xc26 vdd 0 t25 t26 vdd b0 b1 b2 coarse_cell
xl1 vdd 0 t1 tap_load
xl2 vdd 0 t2 tap_load
xl3 vdd 0 t3 tap_load
xl4 vdd 0 t4 tap_load
xl5 vdd 0 t5 tap_load
xl6 vdd 0 t6 tap_load
xl7 vdd 0 t7 tap_load
xl8 vdd 0 t8 tap_load
xl9 vdd 0 t9 tap_load
xl10 vdd 0 t10 tap_load
xl11 vdd 0 t11 tap_load
xl12 vdd 0 t12 tap_load
xl13 vdd 0 t13 tap_load
xl14 vdd 0 t14 tap_load
xl15 vdd 0 t15 tap_load
xl16 vdd 0 t16 tap_load
xl17 vdd 0 t17 tap_load
xl18 vdd 0 t18 tap_load
xl19 vdd 0 t19 tap_load
xl20 vdd 0 t20 tap_load
xl21 vdd 0 t21 tap_load
xl22 vdd 0 t22 tap_load
xl23 vdd 0 t23 tap_load
xl24 vdd 0 t24 tap_load
xl25 vdd 0 t25 tap_load

* The transient step limit of every timing deck comes from the configuration.
.csparam step_limit = {step_limit}
.csparam half = {vdd / 2}

* BANDS
* Each band's second edges are measured, so that the first edge through the idle chain is left out.
* rise_fall_ps is the magnitude of the rise less fall delay a cell, the narrowing or widening of a
* high pulse as it passes one cell.
.control
foreach band 0 1 2 3
  let period = 2.5e-9 * 1.6^$band
  let bound = 3.2 * period
  let on0 = $band gt 0
  let on1 = $band gt 1
  let on2 = $band gt 2
  alterparam band_period = $&period
  alterparam band0 = $&on0
  alterparam band1 = $&on1
  alterparam band2 = $&on2
  reset
  tran 1p $&bound 0 $&step_limit
  meas tran rise_start when v(t4)=$&half rise=2
  meas tran rise_end when v(t20)=$&half rise=2
  meas tran fall_start when v(t4)=$&half fall=2
  meas tran fall_end when v(t20)=$&half fall=2
  let rise = (rise_end - rise_start) / 16 * 1e12
  let fall = (fall_end - fall_start) / 16 * 1e12
  let mean = (rise + fall) / 2
  let difference = abs(rise - fall)
  set cell$band = "$&mean"
  echo "cell_ps_band$band = $&mean"
  echo "rise_fall_ps = $&difference"
  destroy all
end
let ratio = $cell1 / $cell0
echo "band_ratio_1_to_0 = $&ratio"
let ratio = $cell2 / $cell1
echo "band_ratio_2_to_1 = $&ratio"
let ratio = $cell3 / $cell2
echo "band_ratio_3_to_2 = $&ratio"
.endc
.end
