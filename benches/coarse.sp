DISTAL coarse cell chain: delay a cell in both bands and rise-fall difference

* SUPPLY, SOURCE AND BAND
* The control section sets the band and its period, 400 MHz in band 0 and 200 MHz in band 1.
.param band=0 band_period=2.5n
vdd vdd 0 {vdd}
vcells vcells 0 {vdd}   $ cells 5 to 20 alone, for their switched capacitance
vsrc ck_src 0 pulse(0 {vdd} 200p 100p 100p {0.4 * band_period - 100p} {band_period})
rsrc ck_src ck_in 50
vb0 b0 0 {vdd * band}

* TAP LOAD
* Four unselected first-level mux inputs, as every tap of the line drives.
.include benches/tap_load.sp

* CHAIN
* Cells 1 to 3 shape the source's edge, taps 4 to 20 are measured, and cells 21 and 22 load tap 20
* as the line does.
xc1 vdd 0 ck_in t1 vdd b0 coarse_cell
xc2 vdd 0 t1 t2 vdd b0 coarse_cell
xc3 vdd 0 t2 t3 vdd b0 coarse_cell
xc4 vdd 0 t3 t4 vdd b0 coarse_cell
xc5 vcells 0 t4 t5 vdd b0 coarse_cell
xc6 vcells 0 t5 t6 vdd b0 coarse_cell
xc7 vcells 0 t6 t7 vdd b0 coarse_cell
xc8 vcells 0 t7 t8 vdd b0 coarse_cell
xc9 vcells 0 t8 t9 vdd b0 coarse_cell
xc10 vcells 0 t9 t10 vdd b0 coarse_cell
xc11 vcells 0 t10 t11 vdd b0 coarse_cell
xc12 vcells 0 t11 t12 vdd b0 coarse_cell
xc13 vcells 0 t12 t13 vdd b0 coarse_cell
xc14 vcells 0 t13 t14 vdd b0 coarse_cell
xc15 vcells 0 t14 t15 vdd b0 coarse_cell
xc16 vcells 0 t15 t16 vdd b0 coarse_cell
xc17 vcells 0 t16 t17 vdd b0 coarse_cell
xc18 vcells 0 t17 t18 vdd b0 coarse_cell
xc19 vcells 0 t18 t19 vdd b0 coarse_cell
xc20 vcells 0 t19 t20 vdd b0 coarse_cell
xc21 vdd 0 t20 t21 vdd b0 coarse_cell
xc22 vdd 0 t21 t22 vdd b0 coarse_cell
xl1 vdd 0 t1 tap_load inputs=4
xl2 vdd 0 t2 tap_load inputs=4
xl3 vdd 0 t3 tap_load inputs=4
xl4 vdd 0 t4 tap_load inputs=4
xl5 vdd 0 t5 tap_load inputs=4
xl6 vdd 0 t6 tap_load inputs=4
xl7 vdd 0 t7 tap_load inputs=4
xl8 vdd 0 t8 tap_load inputs=4
xl9 vdd 0 t9 tap_load inputs=4
xl10 vdd 0 t10 tap_load inputs=4
xl11 vdd 0 t11 tap_load inputs=4
xl12 vdd 0 t12 tap_load inputs=4
xl13 vdd 0 t13 tap_load inputs=4
xl14 vdd 0 t14 tap_load inputs=4
xl15 vdd 0 t15 tap_load inputs=4
xl16 vdd 0 t16 tap_load inputs=4
xl17 vdd 0 t17 tap_load inputs=4
xl18 vdd 0 t18 tap_load inputs=4
xl19 vdd 0 t19 tap_load inputs=4
xl20 vdd 0 t20 tap_load inputs=4
xl21 vdd 0 t21 tap_load inputs=4

* The transient step limit of every timing deck comes from the configuration.
.csparam step_limit = {step_limit}
.csparam half = {vdd / 2}
.csparam supply = {vdd}

* BANDS
* The second edges are measured, so that the first edge through the idle chain is left out. The
* run stops once tap 20 has passed them, which needs a cell of at most a twentieth of the period,
* as the search window does. The charge is taken over the second period, in which every cell
* from 5 to 20 rises and falls once.
.control
foreach band 0 1
  let period = 2.5e-9 * (1 + $band)
  let bound = 200e-12 + 2.5 * period
  let charge_start = 200e-12 + period
  let charge_end = 200e-12 + 2 * period
  alterparam band_period = $&period
  alterparam band = $band
  reset
  tran 1p $&bound 0 $&step_limit
  meas tran rise_start when v(t4)=$&half rise=2
  meas tran rise_end when v(t20)=$&half rise=2
  meas tran fall_start when v(t4)=$&half fall=2
  meas tran fall_end when v(t20)=$&half fall=2
  meas tran charge integ i(vcells) from=$&charge_start to=$&charge_end
  let rise = (rise_end - rise_start) / 16 * 1e12
  let fall = (fall_end - fall_start) / 16 * 1e12
  let mean = (rise + fall) / 2
  let difference = abs(rise - fall)
  let switched = -charge / 16 / supply * 1e15
  set cell$band = "$&mean"
  echo "cell_ps_band$band = $&mean"
  echo "rise_fall_ps = $&difference"
  echo "switched_ff_band$band = $&switched"
  destroy all
end
let ratio = $cell1 / $cell0
echo "band_ratio_1_to_0 = $&ratio"
rusage all
.endc
.end
