DISTAL tap mux bench: rise and fall delay through the mux at taps 0, 21, 42 and 63

.include benches/tap_load.sp

* SUPPLY AND REFERENCE
* 400 MHz at 40% input duty through 50 ohm and the receiver. The mux has its own supply, so its
* charge can be taken alone.
.param period=2.5n duty_pct=40 max_step={step_limit}
vdd vdd 0 {vdd}
vmux vmux 0 {vdd}
vsrc ck_src 0 pulse(0 {vdd} 200p 100p 100p {duty_pct / 100 * period - 100p} {period})
rsrc ck_src ck_ref 50
xrx vdd 0 ck_ref ck_in rx
xl0 vdd 0 ck_in tap_load inputs=4

* TAP
* Two band 0 coarse cells give the mux the edge of a tap in the line, and a third cell loads it.
* Taps 0, 21, 42 and 63 of the mux all hang on this one node, which then carries four
* first-level inputs as every tap of the line does (in the line, tap 0 is the receiver's output).
* The other taps are held low.
xc1 vdd 0 ck_in t1 vdd 0 coarse_cell
xl1 vdd 0 t1 tap_load inputs=4
xc2 vdd 0 t1 tap vdd 0 coarse_cell
xc3 vdd 0 tap t3 vdd 0 coarse_cell
xl3 vdd 0 t3 tap_load inputs=4

* SELECTS
* Tap 0 passes the first two edges, then taps 21, 42 and 63 one edge each. Each code moves about
* 1 ns after the tap has fallen, once the slowest falling edge has left the mux, and has settled
* 0.35 ns before the tap rises again.
.param move1={period + 2.5n} move2={2 * period + 2.5n} move3={3 * period + 2.5n} ramp=100p
vhi0 hi0 0 pwl(0 {vdd} {move1} {vdd} {move1 + ramp} 0)
vlo0 lo0 0 pwl(0 {vdd} {move1} {vdd} {move1 + ramp} 0)
vhi2 hi2 0 pwl(0 0 {move1} 0 {move1 + ramp} {vdd} {move2} {vdd} {move2 + ramp} 0)
vlo5 lo5 0 pwl(0 0 {move1} 0 {move1 + ramp} {vdd} {move2} {vdd} {move2 + ramp} 0)
vhi5 hi5 0 pwl(0 0 {move2} 0 {move2 + ramp} {vdd} {move3} {vdd} {move3 + ramp} 0)
vlo2 lo2 0 pwl(0 0 {move2} 0 {move2 + ramp} {vdd} {move3} {vdd} {move3 + ramp} 0)
vhi7 hi7 0 pwl(0 0 {move3} 0 {move3 + ramp} {vdd})
vlo7 lo7 0 pwl(0 0 {move3} 0 {move3 + ramp} {vdd})

* MUX
xmux
+ vmux 0 tap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 tap 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tap hi0 0 hi2 0 0 hi5 0 hi7 lo0 0 lo2
+ 0 0 lo5 0 lo7 vdd out tick tap_mux

* FINE LINE INPUT
* Cell 0 of fine_line at code 0 and the branch inputs of cell 1, as the mux output sees them. The sizes follow
* spice/fine_line.sp and must be kept in step with it.
.subckt fine_input vdd vss in
xs0n light_select0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0p light_select0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl0n1 light0 in light_stack0 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl0n2 light_stack0 light_select0 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl0p1 light0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl0p2 light0 light_select0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n1 heavy0 in heavy_stack0 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh0n2 heavy_stack0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh0p1 heavy0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh0p2 heavy0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0n load0 heavy0 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk0p load0 heavy0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc0n1 stage1 light0 join_light0 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc0n2 join_light0 heavy0 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc0n3 stage1 heavy0 join_heavy0 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc0n4 join_heavy0 light0 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc0p1 stage1 light0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc0p2 stage1 heavy0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xl1n1 light1 stage1 light_stack1 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl1n2 light_stack1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl1p1 light1 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh1n1 heavy1 stage1 heavy_stack1 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh1n2 heavy_stack1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh1p1 heavy1 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
cws1 stage1 vss 0.4f
.ends fine_input
xfine vdd 0 out fine_input

.csparam max_step = {max_step}
.csparam stop = {4 * period + 2.6n}
.csparam half = {vdd / 2}
.csparam supply = {vdd}
.csparam charge_start = {move1 + 0.2n}
.csparam charge_end = {move2 - 0.01n}
.csparam run_period = {period}
.options noinit   $ keeps the node listing of the run's start out of the log

* DELAYS
* Edge 1 only wakes the path. Edges 2 to 5 pass taps 0, 21, 42 and 63. The mux's charge is taken
* over tap 21's period, between two code moves, so energy_fj holds one rising and one falling tap.
.control
tran 1p $&stop 0 $&max_step
let points = length(time)
echo "time points: $&points"
meas tran rise0 trig v(tap) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran fall0 trig v(tap) val=$&half fall=2 targ v(out) val=$&half fall=2
meas tran rise21 trig v(tap) val=$&half rise=3 targ v(out) val=$&half rise=3
meas tran fall21 trig v(tap) val=$&half fall=3 targ v(out) val=$&half fall=3
meas tran rise42 trig v(tap) val=$&half rise=4 targ v(out) val=$&half rise=4
meas tran fall42 trig v(tap) val=$&half fall=4 targ v(out) val=$&half fall=4
meas tran rise63 trig v(tap) val=$&half rise=5 targ v(out) val=$&half rise=5
meas tran fall63 trig v(tap) val=$&half fall=5 targ v(out) val=$&half fall=5
meas tran mux_charge integ i(vmux) from=$&charge_start to=$&charge_end
let rise_ps_tap0 = rise0 * 1e12
let rise_ps_tap21 = rise21 * 1e12
let rise_ps_tap42 = rise42 * 1e12
let rise_ps_tap63 = rise63 * 1e12
let fall_ps_tap0 = fall0 * 1e12
let fall_ps_tap21 = fall21 * 1e12
let fall_ps_tap42 = fall42 * 1e12
let fall_ps_tap63 = fall63 * 1e12
compose rises values $&rise_ps_tap0 $&rise_ps_tap21 $&rise_ps_tap42 $&rise_ps_tap63
compose falls values $&fall_ps_tap0 $&fall_ps_tap21 $&fall_ps_tap42 $&fall_ps_tap63
let worst = vecmax(abs(rises - falls))
let spread = vecmax(rises) - vecmin(rises)
let energy = -mux_charge * supply * 1e15
let power = energy / run_period * 1e-9
echo "rise_ps_tap0 = $&rise_ps_tap0"
echo "rise_ps_tap21 = $&rise_ps_tap21"
echo "rise_ps_tap42 = $&rise_ps_tap42"
echo "rise_ps_tap63 = $&rise_ps_tap63"
echo "fall_ps_tap0 = $&fall_ps_tap0"
echo "fall_ps_tap21 = $&fall_ps_tap21"
echo "fall_ps_tap42 = $&fall_ps_tap42"
echo "fall_ps_tap63 = $&fall_ps_tap63"
echo "rise_spread_ps = $&spread"
echo "rise_fall_ps = $&worst"
echo "energy_fj = $&energy"
echo "power_uw = $&power"
rusage all
.endc

.end
