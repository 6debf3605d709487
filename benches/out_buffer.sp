DISTAL output buffer bench: rise less fall delay into the 1 pF spine, and the combiner held by ck_en

* SUPPLY AND EDGES
* 400 MHz set and reset edges, each through two inverters of the fine line's output size. The
* combiner and the buffer have their own supplies, so their charge can be taken apart.
* The control section sets the case: reset half a period after set with ck_en high, or reset on
* the set edge (both paths at tap 0 and fine 0 after reset) with ck_en high or low.
.param period=2.5n edge=100p reset_delay={period/2} enable=1
vdd vdd 0 {vdd}
vcomb vcomb 0 {vdd}
vbuf vbuf 0 {vdd}
vset set_src 0 pulse(0 {vdd} 200p {edge} {edge} {period/2 - edge} {period})
vreset reset_src 0 pulse(0 {vdd} {200p + reset_delay} {edge} {edge} {period/2 - edge} {period})
ven ck_en 0 {vdd * enable}

xns1 set_b set_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps1 set_b set_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xns2 set set_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xps2 set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cws set 0 5f   $ 50 um from the fine line
xnr1 reset_b reset_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 reset_b reset_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr2 reset reset_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwr reset 0 5f   $ 50 um from the fine line

* COMBINER, BUFFER AND SPINE
xrs vcomb 0 set reset ck_en ck_mid rs_combiner
xdrv vbuf 0 ck_mid ck_out out_buffer
cspine ck_out 0 1p

.csparam step_limit = {step_limit}
.csparam stop = {200p + 6 * period}
.csparam half = {vdd / 2}
.csparam supply = {vdd}
.csparam run_period = {period}
.csparam measure_start = {200p + 3 * period}
.csparam measure_end = {200p + 5 * period}
.options noinit

* CASES
* The edges and the charge are taken from the fourth cycle on, once the first set edge has
* defined the latch.
.control
tran 1p $&stop 0 $&step_limit
let points = length(time)
echo "time points: $&points"
meas tran buffer_rise trig v(ck_mid) val=$&half td=$&measure_start rise=1 targ v(ck_out) val=$&half td=$&measure_start rise=1
meas tran buffer_fall trig v(ck_mid) val=$&half td=$&measure_start fall=1 targ v(ck_out) val=$&half td=$&measure_start fall=1
meas tran path_rise trig v(set) val=$&half td=$&measure_start rise=1 targ v(ck_out) val=$&half td=$&measure_start rise=1
meas tran path_fall trig v(reset) val=$&half td=$&measure_start rise=1 targ v(ck_out) val=$&half td=$&measure_start fall=1
meas tran comb_charge integ i(vcomb) from=$&measure_start to=$&measure_end
meas tran buf_charge integ i(vbuf) from=$&measure_start to=$&measure_end
let rise_less_fall_ps = (buffer_rise - buffer_fall) * 1e12
let path_rise_less_fall_ps = (path_rise - path_fall) * 1e12
let buffer_rise_ps = buffer_rise * 1e12
let buffer_fall_ps = buffer_fall * 1e12
let combiner_uw = -comb_charge * supply / (2 * run_period) * 1e6
let buffer_uw = -buf_charge * supply / (2 * run_period) * 1e6
echo "rise_less_fall_ps = $&rise_less_fall_ps"
echo "buffer_rise_ps = $&buffer_rise_ps"
echo "buffer_fall_ps = $&buffer_fall_ps"
echo "path_rise_less_fall_ps = $&path_rise_less_fall_ps"
echo "combiner_uw = $&combiner_uw"
echo "buffer_spine_uw = $&buffer_uw"

* Set and reset together with ck_en high: the fight that ck_en removes.
alterparam reset_delay = 0
reset
tran 1p $&stop 0 $&step_limit
meas tran fight_charge integ i(vcomb) from=$&measure_start to=$&measure_end
let fight_uw = -fight_charge * supply / (2 * run_period) * 1e6
echo "coincident_enabled_combiner_uw = $&fight_uw"

* Set and reset together with ck_en low: no fight, ck_out low throughout.
alterparam enable = 0
reset
tran 1p $&stop 0 $&step_limit
meas tran held_charge integ i(vcomb) from=$&measure_start to=$&measure_end
meas tran held_peak max v(ck_out) from=0 to=$&stop
meas tran held_mid_peak max v(ck_mid) from=0 to=$&stop
let held_uw = -held_charge * supply / (2 * run_period) * 1e6
let held_out_max_mv = held_peak * 1e3
let held_mid_max_mv = held_mid_peak * 1e3
echo "held_combiner_uw = $&held_uw"
echo "held_out_max_mv = $&held_out_max_mv"
echo "held_mid_max_mv = $&held_mid_max_mv"
.endc
.end
