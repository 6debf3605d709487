DISTAL detector bench: offset and aperture of pd behind the tap mux and fine line at 400 MHz

.include benches/tap_load.sp

* SOURCES
* clk and d come from sources of their own, each through a receiver, a tap mux at tap 0 and a fine
* line, as the replica path reaches pd. d walks from 8 ps early to 6 ps late in 1 ps steps, one a
* period, and then back to 6 ps early, and the post script takes each skew at pd's pins. The first
* two decisions only set the detector's state. The sweep spans a picosecond beyond the rows' 5 ps
* either way; a flip outside it, or half of an aperture outside it, finds no sure early or late
* decision on that side, and the post script then fails.
.param duty_pct=40 period=2.5n skew_step=1p skew_span=6p warm=2 max_step=10p cal_on=1
.param first=200p width={duty_pct / 100 * period - 100p}
.param turn={warm + 2 * skew_span / skew_step}
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {first} 100p 100p {width} {period})
rclk clk_src clk_ref 50
vd_up d_up 0 pulse(0 {vdd} {first - skew_span - warm * skew_step} 100p 100p {width} {period + skew_step})
vd_down d_down 0 pulse(0 {vdd} {first + skew_span + turn * skew_step} 100p 100p {width} {period - skew_step})
bd d_src 0 v = time < {first + (turn + 1) * period - (1 - duty_pct / 100) * period / 2} ? v(d_up) : v(d_down)   $ swaps while both are low
rd d_src d_ref 50

* RECEIVERS
* Each receiver drives the first coarse cell and the other three muxes' inputs, as ck_in does.
xrx_clk vdd 0 clk_ref clk_in rx
xcell_clk vdd 0 clk_in clk_t1 vdd 0 coarse_cell
xload_clk vdd 0 clk_in tap_load inputs=3
xrx_d vdd 0 d_ref d_in rx
xcell_d vdd 0 d_in d_t1 vdd 0 coarse_cell
xload_d vdd 0 d_in tap_load inputs=3

* REPLICA PATH TO CLK
* Every cell of both fine lines is heavy, so clk has the replica's low time in calibration, its
* shortest, and the two paths stay alike. cal_on = 0 runs both lines at code 0, as in tracking.
vcal cal 0 {vdd * cal_on}
xmux_clk
+ vdd 0 clk_in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0
+ vdd clk_mux clk_tick tap_mux
xfine_clk
+ vdd 0 clk_mux clk cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ cal fine_line
xreg_clk_n clk_register clk_tick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ dummy of the master's register clock input
xreg_clk_p clk_register clk_tick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MASTER PATH TO D
xmux_d
+ vdd 0 d_in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0
+ vdd d_mux d_tick tap_mux
xfine_d
+ vdd 0 d_mux d cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal cal
+ fine_line
xreg_d_n d_register d_tick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master's holding register clock input
xreg_d_p d_register d_tick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DETECTOR AND ITS NEXT STAGE
xpd vdd 0 clk d early pd
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

.csparam max_step = {max_step}
.csparam sweep_end = {first + (turn + 2 * skew_span / skew_step + 3) * period}
.options noinit   $ keeps the node listing of each run's start out of the log

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v(early)

* DUTIES
* The run ends three periods after the last source edge, which covers the paths' delay and the
* read of the last decision half a period after its clk edge at every corner.
foreach duty 40 60
  alterparam duty_pct = $duty
  reset
  tran 1p $&sweep_end 0 $&max_step
  let points = length(time)
  echo "duty $duty: $&points time points"
  rusage time
  wrdata detector_d{$duty}.txt clk d early
  destroy all
end
rusage all
.endc

.end
