DISTAL code_reg bench: taps selected after code changes swept across the write pulse

* SWEEP
* The code changes once a clock period, from 7 to 56 and back in turn, and each change comes 25 ps
* later against its clock edge than the one before, from 425 ps before the edge to 1200 ps after
* it, past the end of the write window at ss (about 1.05 ns). Each direction is therefore swept in
* 50 ps steps, 25 ps apart from the other's. Every coarse bit flips, the low field falling while
* the high field rises, so a write cut short can leave any mix of the two codes' bits.
.param period=2.5n first=1n edge=50p slide=25p start=-425p changes=66 max_step=200p
.param spacing={period + slide}
.param sweep={first + 2 * period + start - edge / 2}
.param run_end={first + (changes + 2) * period - 25p}
.csparam run_end={run_end}
.csparam max_step={max_step}

* SUPPLY, CLOCK AND CONTROLS
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {first - 50p} 100p 100p {period / 2 - 100p} {period})
vrst rst_n 0 pwl(0 0 300p 0 350p {vdd})
vload load 0 {vdd}

* CODES
vtoggle toggle 0 pulse(0 {vdd} {sweep} {edge} {edge} {spacing - edge} {2 * spacing})
bc0 c0 0 v = {vdd} - v(toggle)
bc1 c1 0 v = {vdd} - v(toggle)
bc2 c2 0 v = {vdd} - v(toggle)
bc3 c3 0 v = v(toggle)
bc4 c4 0 v = v(toggle)
bc5 c5 0 v = v(toggle)
vf0 f0 0 {vdd}
vf1 f1 0 0
vf2 f2 0 {vdd}
vf3 f3 0 {vdd}
vf4 f4 0 0

* REGISTER AND ITS LOADS
* Every tap is tied high, so each select line sees the mux's first level as in the line. The
* fine selects carry a fine cell's select gates (1.94 um, about 2.9 fF) as capacitors, since the
* sweep holds the fine code (13).
xreg vdd 0 ck load rst_n c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0
+ hi1 hi2 hi3 hi4 hi5 hi6 hi7 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
+ th15 th16 th17 th18 th19 code_reg
xmux
+ vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd hi0 hi1 hi2 hi3 hi4 hi5 hi6
+ hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mux_out tap_mux
cth0 th0 0 2.9f
cth1 th1 0 2.9f
cth2 th2 0 2.9f
cth3 th3 0 2.9f
cth4 th4 0 2.9f
cth5 th5 0 2.9f
cth6 th6 0 2.9f
cth7 th7 0 2.9f
cth8 th8 0 2.9f
cth9 th9 0 2.9f
cth10 th10 0 2.9f
cth11 th11 0 2.9f
cth12 th12 0 2.9f
cth13 th13 0 2.9f
cth14 th14 0 2.9f
cth15 th15 0 2.9f
cth16 th16 0 2.9f
cth17 th17 0 2.9f
cth18 th18 0 2.9f
cth19 th19 0 2.9f

* The post script reads the clock, the code and the selects, takes every write's result just
* before the next clock edge and counts those with no tap or two taps. The reset must select tap 0
* before the first edge.
.control
save ck c0 c1 c2 c3 c4 c5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
tran 1p $&run_end 0 $&max_step
let points = length(time)
echo "time points: $&points"
rusage all
set wr_singlescale
set wr_vecnames
wrdata code_reg.txt ck c0 c1 c2 c3 c4 c5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
.endc
.end
