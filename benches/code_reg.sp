DISTAL code_reg bench: taps selected after code changes swept across the write pulse, and mux output pulses on tap changes

* TAPS
* A coarse cell of a 49th of the period puts taps 7 and 56 in phase, so the register's clock, which
* is the mux output, keeps its phase while the sweep toggles between them. Over the sweep every tap
* follows tap 7, so a write cut short clocks the register at the same phase whatever tap it picks.
* For the cases each tap of a case gets its own phase, and every other tap shares one half a period
* from tap 21, high while taps 19 to 24 are low, so that a select passing through a third tap shows
* at the mux output. Each source's edges cost time points, so the phases start only before the cases.
.param period=2.5n cell={period / 49} duty_pct=40 first=1n tap_edge=60p
.param high={duty_pct / 100 * period}
vt7 t7 0 pulse(0 {vdd} {first + 7 * cell - tap_edge / 2} {tap_edge} {tap_edge} {high - tap_edge} {period})
vp19 p19 0 pulse(0 {vdd} {first + late + 19 * cell - tap_edge / 2} {tap_edge} {tap_edge} {high - tap_edge} {period})
vp24 p24 0 pulse(0 {vdd} {first + late + 24 * cell - tap_edge / 2} {tap_edge} {tap_edge} {high - tap_edge} {period})
vp31 p31 0 pulse(0 {vdd} {first + late + 31 * cell - tap_edge / 2} {tap_edge} {tap_edge} {high - tap_edge} {period})
vp32 p32 0 pulse(0 {vdd} {first + late + 32 * cell - tap_edge / 2} {tap_edge} {tap_edge} {high - tap_edge} {period})
vpother pother 0 pulse(0 {vdd} {first + late + 21 * cell + period / 2 - tap_edge / 2} {tap_edge} {tap_edge}
+ {high - tap_edge} {period})
vspread spread 0 pwl(0 0 {entry - period} 0 {entry - period + edge} {vdd})
bt19 t19 0 v = (v(spread) * v(p19) + ({vdd} - v(spread)) * v(t7)) / {vdd}
bt24 t24 0 v = (v(spread) * v(p24) + ({vdd} - v(spread)) * v(t7)) / {vdd}
bt31 t31 0 v = (v(spread) * v(p31) + ({vdd} - v(spread)) * v(t7)) / {vdd}
bt32 t32 0 v = (v(spread) * v(p32) + ({vdd} - v(spread)) * v(t7)) / {vdd}
bother other 0 v = (v(spread) * v(pother) + ({vdd} - v(spread)) * v(t7)) / {vdd}

* SWEEP
* The clock edge of taps 7 and 56 comes about 330 ps after the tap at tt. The code changes once a
* period, from 7 to 56 and back in turn, and each change comes 25 ps later against that edge than the
* one before, from 525 ps before it to 1350 ps after it. The mux delay moves the edge by up to 140 ps
* between corners, and the sweep still reaches 400 ps before the edge and 1150 ps after it at each.
* Every coarse bit flips, the low field falling while the high field rises, so a write cut short can
* leave any mix of the two codes' bits.
.param edge=50p slide=25p start=-525p changes=76 max_step=200p
.param clock={first + 7 * cell + 330p}
.param spacing={period + slide}
.param sweep={clock + 2 * period + start - edge / 2}

* CASES
* After the sweep the code steps through 24, 19, 24, 31, 32, 31 and 24, two periods a code: five
* taps both ways (both taps low at the change that glitched the faulty register), seven taps both
* ways (an eighth of the period and a cell) and one tap both ways as in a carry, 31 to 32 and back,
* which flips every bit. Each change comes 500 ps after a clock edge of taps 7 and 56, when no
* write of taps 19 to 32 is open (a write pulse lasts up to 1.2 ns at ss and -40 C).
.param entry={clock + (changes + 4) * period + 500p} late={(changes + 2) * period}
.param case1={entry + 2 * period} case2={entry + 4 * period} case3={entry + 6 * period}
.param case4={entry + 8 * period} case5={entry + 10 * period} case6={entry + 12 * period}
.param run_end={entry + 14 * period}
.csparam run_end={run_end}
.csparam max_step={max_step}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 300p 0 350p {vdd})
vload load 0 {vdd}

* CODES
* case moves the code from the sweep to the cases, 24 at entry.
vtoggle toggle 0 pulse(0 {vdd} {sweep} {edge} {edge} {spacing - edge} {2 * spacing} {changes / 2})
vcase case 0 pwl(0 0 {entry} 0 {entry + edge} {vdd})
vcase0 case_c0 0 pwl(0 0 {case1} 0 {case1 + edge} {vdd} {case2} {vdd} {case2 + edge} 0 {case3} 0 {case3 + edge} {vdd}
+ {case4} {vdd} {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd} {case6} {vdd} {case6 + edge} 0)
vcase1 case_c1 0 pwl(0 0 {case1} 0 {case1 + edge} {vdd} {case2} {vdd} {case2 + edge} 0 {case3} 0 {case3 + edge} {vdd}
+ {case4} {vdd} {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd} {case6} {vdd} {case6 + edge} 0)
vcase2 case_c2 0 pwl(0 0 {case3} 0 {case3 + edge} {vdd} {case4} {vdd} {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd}
+ {case6} {vdd} {case6 + edge} 0)
vcase3 case_c3 0 pwl(0 {vdd} {case1} {vdd} {case1 + edge} 0 {case2} 0 {case2 + edge} {vdd} {case4} {vdd}
+ {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd})
vcase4 case_c4 0 pwl(0 {vdd} {case4} {vdd} {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd})
vcase5 case_c5 0 pwl(0 0 {case4} 0 {case4 + edge} {vdd} {case5} {vdd} {case5 + edge} 0)
bc0 c0 0 v = (v(case) * v(case_c0) + ({vdd} - v(case)) * ({vdd} - v(toggle))) / {vdd}
bc1 c1 0 v = (v(case) * v(case_c1) + ({vdd} - v(case)) * ({vdd} - v(toggle))) / {vdd}
bc2 c2 0 v = (v(case) * v(case_c2) + ({vdd} - v(case)) * ({vdd} - v(toggle))) / {vdd}
bc3 c3 0 v = (v(case) * v(case_c3) + ({vdd} - v(case)) * v(toggle)) / {vdd}
bc4 c4 0 v = (v(case) * v(case_c4) + ({vdd} - v(case)) * v(toggle)) / {vdd}
bc5 c5 0 v = (v(case) * v(case_c5) + ({vdd} - v(case)) * v(toggle)) / {vdd}

* FINE CODE
* The fine code stays at 13 through the sweep and steps with the cases through 7, 8, 7, 15, 16, 15
* and 7: a carry of four bits both ways, one bit, and a carry of all five bits both ways.
vf0 f0 0 pwl(0 {vdd} {case1} {vdd} {case1 + edge} 0 {case2} 0 {case2 + edge} {vdd} {case4} {vdd} {case4 + edge} 0
+ {case5} 0 {case5 + edge} {vdd})
vf1 f1 0 pwl(0 0 {entry} 0 {entry + edge} {vdd} {case1} {vdd} {case1 + edge} 0 {case2} 0 {case2 + edge} {vdd}
+ {case4} {vdd} {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd})
vf2 f2 0 pwl(0 {vdd} {case1} {vdd} {case1 + edge} 0 {case2} 0 {case2 + edge} {vdd} {case4} {vdd} {case4 + edge} 0
+ {case5} 0 {case5 + edge} {vdd})
vf3 f3 0 pwl(0 {vdd} {entry} {vdd} {entry + edge} 0 {case1} 0 {case1 + edge} {vdd} {case2} {vdd} {case2 + edge} 0
+ {case3} 0 {case3 + edge} {vdd} {case4} {vdd} {case4 + edge} 0 {case5} 0 {case5 + edge} {vdd} {case6} {vdd}
+ {case6 + edge} 0)
vf4 f4 0 pwl(0 0 {case4} 0 {case4 + edge} {vdd} {case5} {vdd} {case5 + edge} 0)

* REGISTER AND ITS MUX
* The fine selects carry a fine cell's select gates (1.94 um, about 2.9 fF) as capacitors.
xreg vdd 0 ck hold_n load rst_n c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0
+ hi1 hi2 hi3 hi4 hi5 hi6 hi7 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
+ th15 th16 th17 th18 th19 code_reg
xmux
+ vdd 0 other other other other other other other t7 other other other other other other other
+ other other other other t19 other other other other t24 other other other other other other t31
+ t32 other other other other other other other other other other other other other other other
+ other other other other other other other other t7 other other other other other other other
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hold_n mux_out ck tap_mux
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

* The post script reads the clock, the code and the selects, takes every write of the sweep just
* before the next clock edge and counts those with no tap or two taps. Over the cases it counts the
* mux output's pulses and misplaced rising edges, and every fine select crossing that a monotone
* change of the fine code would not make. The reset must select tap 0 before the first edge.
.control
save ck c0 c1 c2 c3 c4 c5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 case mux_out
save f0 f1 f2 f3 f4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
tran 1p $&run_end 0 $&max_step
let points = length(time)
echo "time points: $&points"
rusage all
set wr_singlescale
set wr_vecnames
wrdata code_reg.txt ck c0 c1 c2 c3 c4 c5 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 case mux_out
+ f0 f1 f2 f3 f4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19
.endc
.end
