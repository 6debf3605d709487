DISTAL detector bench: offset and aperture of pd from a vernier sweep of d across clk

* SUPPLY AND SOURCES
* d runs one step a period longer than clk, so its edge walks across the clk edge from 20 ps
* early to 20 ps late in 0.5 ps steps. With direction -1 it walks back.
.param period=2.5n step=0.5p span=20p direction=1
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100p} {period})
rclk clk_src clk_pad 50
vd d_src 0 pulse(0 {vdd} {1n - direction * span} 100p 100p {period / 2 - 100p} {period + direction * step})
rd d_src d_pad 50

* PATH END STAGES
* The replica and master paths reach pd through their fine lines, here at code 0.
xfine_clk
+ vdd 0 clk_pad clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xfine_d
+ vdd 0 d_pad d 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_line
xreg_clk_n clk_register clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ replica dummy
xreg_clk_p clk_register clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreg_d_n d_register d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ master register clock input
xreg_d_p d_register d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DETECTOR AND ITS NEXT STAGE
xpd vdd 0 clk d early pd
xsync_n sync early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ synchroniser flop input
xsync_p sync early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_early early 0 10f   $ 100 um to the logic

* The transient step limit of every timing deck comes from the configuration.
.csparam step_limit = {step_limit}
.options noinit   $ keeps the node listing of each sweep's start out of the log

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v(early)

* SWEEPS
* 81 decisions a sweep, and the last is read half a period after its clk edge.
tran 1p 212n 0 $&step_limit
rusage time
wrdata detector_up.txt clk d early
destroy all
alterparam direction = -1
reset
tran 1p 212n 0 $&step_limit
rusage time
wrdata detector_down.txt clk d early
.endc

.end
