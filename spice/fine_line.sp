.subckt fine_line vdd vss in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17
+ d18 d19

* CELL 0
xs0n light_select0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0p light_select0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl0n1 light0 in light_stack0 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl0n2 light_stack0 light_select0 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl0p1 light0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34   $ with the combiner, centres rise less fall of mux and line over the code range
xl0p2 light0 light_select0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh0n1 heavy0 in heavy_stack0 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh0n2 heavy_stack0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh0p1 heavy0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh0p2 heavy0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk0n load0 heavy0 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5   $ load only, output left open; 0.46 keeps the step with the wider combiner
xk0p load0 heavy0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc0n1 stage1 light0 join_light0 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67   $ two stacks in opposite order, so both paths see the same stack
xc0n2 join_light0 heavy0 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67   $ kept below the kit's model bin edge at 0.55, which moves rise less fall by up to 1.4 ps a cell
xc0n3 stage1 heavy0 join_heavy0 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc0n4 join_heavy0 light0 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc0p1 stage1 light0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc0p2 stage1 heavy0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 1
xs1n light_select1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p light_select1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl1n1 light1 stage1 light_stack1 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl1n2 light_stack1 light_select1 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl1p1 light1 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl1p2 light1 light_select1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n1 heavy1 stage1 heavy_stack1 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh1n2 heavy_stack1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh1p1 heavy1 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh1p2 heavy1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1n load1 heavy1 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk1p load1 heavy1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc1n1 stage2 light1 join_light1 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc1n2 join_light1 heavy1 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc1n3 stage2 heavy1 join_heavy1 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc1n4 join_heavy1 light1 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc1p1 stage2 light1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc1p2 stage2 heavy1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 2
xs2n light_select2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p light_select2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl2n1 light2 stage2 light_stack2 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl2n2 light_stack2 light_select2 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl2p1 light2 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl2p2 light2 light_select2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2n1 heavy2 stage2 heavy_stack2 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh2n2 heavy_stack2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh2p1 heavy2 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh2p2 heavy2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2n load2 heavy2 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk2p load2 heavy2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc2n1 stage3 light2 join_light2 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc2n2 join_light2 heavy2 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc2n3 stage3 heavy2 join_heavy2 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc2n4 join_heavy2 light2 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc2p1 stage3 light2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc2p2 stage3 heavy2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 3
xs3n light_select3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p light_select3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl3n1 light3 stage3 light_stack3 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl3n2 light_stack3 light_select3 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl3p1 light3 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl3p2 light3 light_select3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh3n1 heavy3 stage3 heavy_stack3 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh3n2 heavy_stack3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh3p1 heavy3 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh3p2 heavy3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3n load3 heavy3 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk3p load3 heavy3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc3n1 stage4 light3 join_light3 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc3n2 join_light3 heavy3 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc3n3 stage4 heavy3 join_heavy3 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc3n4 join_heavy3 light3 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc3p1 stage4 light3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc3p2 stage4 heavy3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 4
xs4n light_select4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p light_select4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl4n1 light4 stage4 light_stack4 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl4n2 light_stack4 light_select4 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl4p1 light4 stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl4p2 light4 light_select4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh4n1 heavy4 stage4 heavy_stack4 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh4n2 heavy_stack4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh4p1 heavy4 stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh4p2 heavy4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4n load4 heavy4 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk4p load4 heavy4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc4n1 stage5 light4 join_light4 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc4n2 join_light4 heavy4 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc4n3 stage5 heavy4 join_heavy4 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc4n4 join_heavy4 light4 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc4p1 stage5 light4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc4p2 stage5 heavy4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 5
xs5n light_select5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5p light_select5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl5n1 light5 stage5 light_stack5 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl5n2 light_stack5 light_select5 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl5p1 light5 stage5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl5p2 light5 light_select5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh5n1 heavy5 stage5 heavy_stack5 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh5n2 heavy_stack5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh5p1 heavy5 stage5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh5p2 heavy5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk5n load5 heavy5 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk5p load5 heavy5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc5n1 stage6 light5 join_light5 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc5n2 join_light5 heavy5 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc5n3 stage6 heavy5 join_heavy5 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc5n4 join_heavy5 light5 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc5p1 stage6 light5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc5p2 stage6 heavy5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 6
xs6n light_select6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6p light_select6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl6n1 light6 stage6 light_stack6 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl6n2 light_stack6 light_select6 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl6p1 light6 stage6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl6p2 light6 light_select6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh6n1 heavy6 stage6 heavy_stack6 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh6n2 heavy_stack6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh6p1 heavy6 stage6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh6p2 heavy6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk6n load6 heavy6 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk6p load6 heavy6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc6n1 stage7 light6 join_light6 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc6n2 join_light6 heavy6 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc6n3 stage7 heavy6 join_heavy6 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc6n4 join_heavy6 light6 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc6p1 stage7 light6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc6p2 stage7 heavy6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 7
xs7n light_select7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7p light_select7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl7n1 light7 stage7 light_stack7 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl7n2 light_stack7 light_select7 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl7p1 light7 stage7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl7p2 light7 light_select7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh7n1 heavy7 stage7 heavy_stack7 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh7n2 heavy_stack7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh7p1 heavy7 stage7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh7p2 heavy7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk7n load7 heavy7 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk7p load7 heavy7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc7n1 stage8 light7 join_light7 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc7n2 join_light7 heavy7 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc7n3 stage8 heavy7 join_heavy7 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc7n4 join_heavy7 light7 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc7p1 stage8 light7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc7p2 stage8 heavy7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 8
xs8n light_select8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8p light_select8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl8n1 light8 stage8 light_stack8 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl8n2 light_stack8 light_select8 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl8p1 light8 stage8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl8p2 light8 light_select8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh8n1 heavy8 stage8 heavy_stack8 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh8n2 heavy_stack8 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh8p1 heavy8 stage8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh8p2 heavy8 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk8n load8 heavy8 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk8p load8 heavy8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc8n1 stage9 light8 join_light8 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc8n2 join_light8 heavy8 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc8n3 stage9 heavy8 join_heavy8 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc8n4 join_heavy8 light8 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc8p1 stage9 light8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc8p2 stage9 heavy8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 9
xs9n light_select9 d9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9p light_select9 d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl9n1 light9 stage9 light_stack9 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl9n2 light_stack9 light_select9 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl9p1 light9 stage9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl9p2 light9 light_select9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh9n1 heavy9 stage9 heavy_stack9 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh9n2 heavy_stack9 d9 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh9p1 heavy9 stage9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh9p2 heavy9 d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk9n load9 heavy9 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk9p load9 heavy9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc9n1 stage10 light9 join_light9 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc9n2 join_light9 heavy9 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc9n3 stage10 heavy9 join_heavy9 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc9n4 join_heavy9 light9 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc9p1 stage10 light9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc9p2 stage10 heavy9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 10
xs10n light_select10 d10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs10p light_select10 d10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl10n1 light10 stage10 light_stack10 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl10n2 light_stack10 light_select10 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl10p1 light10 stage10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl10p2 light10 light_select10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh10n1 heavy10 stage10 heavy_stack10 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh10n2 heavy_stack10 d10 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh10p1 heavy10 stage10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh10p2 heavy10 d10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk10n load10 heavy10 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk10p load10 heavy10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc10n1 stage11 light10 join_light10 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc10n2 join_light10 heavy10 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc10n3 stage11 heavy10 join_heavy10 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc10n4 join_heavy10 light10 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc10p1 stage11 light10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc10p2 stage11 heavy10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 11
xs11n light_select11 d11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs11p light_select11 d11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl11n1 light11 stage11 light_stack11 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl11n2 light_stack11 light_select11 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl11p1 light11 stage11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl11p2 light11 light_select11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh11n1 heavy11 stage11 heavy_stack11 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh11n2 heavy_stack11 d11 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh11p1 heavy11 stage11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh11p2 heavy11 d11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk11n load11 heavy11 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk11p load11 heavy11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc11n1 stage12 light11 join_light11 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc11n2 join_light11 heavy11 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc11n3 stage12 heavy11 join_heavy11 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc11n4 join_heavy11 light11 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc11p1 stage12 light11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc11p2 stage12 heavy11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 12
xs12n light_select12 d12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs12p light_select12 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl12n1 light12 stage12 light_stack12 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl12n2 light_stack12 light_select12 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl12p1 light12 stage12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl12p2 light12 light_select12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh12n1 heavy12 stage12 heavy_stack12 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh12n2 heavy_stack12 d12 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh12p1 heavy12 stage12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh12p2 heavy12 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk12n load12 heavy12 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk12p load12 heavy12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc12n1 stage13 light12 join_light12 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc12n2 join_light12 heavy12 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc12n3 stage13 heavy12 join_heavy12 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc12n4 join_heavy12 light12 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc12p1 stage13 light12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc12p2 stage13 heavy12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 13
xs13n light_select13 d13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs13p light_select13 d13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl13n1 light13 stage13 light_stack13 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl13n2 light_stack13 light_select13 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl13p1 light13 stage13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl13p2 light13 light_select13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh13n1 heavy13 stage13 heavy_stack13 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh13n2 heavy_stack13 d13 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh13p1 heavy13 stage13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh13p2 heavy13 d13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk13n load13 heavy13 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk13p load13 heavy13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc13n1 stage14 light13 join_light13 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc13n2 join_light13 heavy13 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc13n3 stage14 heavy13 join_heavy13 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc13n4 join_heavy13 light13 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc13p1 stage14 light13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc13p2 stage14 heavy13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 14
xs14n light_select14 d14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs14p light_select14 d14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl14n1 light14 stage14 light_stack14 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl14n2 light_stack14 light_select14 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl14p1 light14 stage14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl14p2 light14 light_select14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh14n1 heavy14 stage14 heavy_stack14 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh14n2 heavy_stack14 d14 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh14p1 heavy14 stage14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh14p2 heavy14 d14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk14n load14 heavy14 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk14p load14 heavy14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc14n1 stage15 light14 join_light14 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc14n2 join_light14 heavy14 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc14n3 stage15 heavy14 join_heavy14 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc14n4 join_heavy14 light14 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc14p1 stage15 light14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc14p2 stage15 heavy14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 15
xs15n light_select15 d15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs15p light_select15 d15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl15n1 light15 stage15 light_stack15 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl15n2 light_stack15 light_select15 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl15p1 light15 stage15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl15p2 light15 light_select15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh15n1 heavy15 stage15 heavy_stack15 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh15n2 heavy_stack15 d15 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh15p1 heavy15 stage15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh15p2 heavy15 d15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk15n load15 heavy15 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk15p load15 heavy15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc15n1 stage16 light15 join_light15 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc15n2 join_light15 heavy15 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc15n3 stage16 heavy15 join_heavy15 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc15n4 join_heavy15 light15 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc15p1 stage16 light15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc15p2 stage16 heavy15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 16
xs16n light_select16 d16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs16p light_select16 d16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl16n1 light16 stage16 light_stack16 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl16n2 light_stack16 light_select16 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl16p1 light16 stage16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl16p2 light16 light_select16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh16n1 heavy16 stage16 heavy_stack16 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh16n2 heavy_stack16 d16 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh16p1 heavy16 stage16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh16p2 heavy16 d16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk16n load16 heavy16 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk16p load16 heavy16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc16n1 stage17 light16 join_light16 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc16n2 join_light16 heavy16 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc16n3 stage17 heavy16 join_heavy16 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc16n4 join_heavy16 light16 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc16p1 stage17 light16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc16p2 stage17 heavy16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 17
xs17n light_select17 d17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs17p light_select17 d17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl17n1 light17 stage17 light_stack17 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl17n2 light_stack17 light_select17 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl17p1 light17 stage17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl17p2 light17 light_select17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh17n1 heavy17 stage17 heavy_stack17 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh17n2 heavy_stack17 d17 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh17p1 heavy17 stage17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh17p2 heavy17 d17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk17n load17 heavy17 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk17p load17 heavy17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc17n1 stage18 light17 join_light17 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc17n2 join_light17 heavy17 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc17n3 stage18 heavy17 join_heavy17 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc17n4 join_heavy17 light17 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc17p1 stage18 light17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc17p2 stage18 heavy17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 18
xs18n light_select18 d18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs18p light_select18 d18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl18n1 light18 stage18 light_stack18 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl18n2 light_stack18 light_select18 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl18p1 light18 stage18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl18p2 light18 light_select18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh18n1 heavy18 stage18 heavy_stack18 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh18n2 heavy_stack18 d18 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh18p1 heavy18 stage18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh18p2 heavy18 d18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk18n load18 heavy18 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk18p load18 heavy18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc18n1 stage19 light18 join_light18 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc18n2 join_light18 heavy18 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc18n3 stage19 heavy18 join_heavy18 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc18n4 join_heavy18 light18 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc18p1 stage19 light18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc18p2 stage19 heavy18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* CELL 19
xs19n light_select19 d19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs19p light_select19 d19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl19n1 light19 stage19 light_stack19 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl19n2 light_stack19 light_select19 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xl19p1 light19 stage19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xl19p2 light19 light_select19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh19n1 heavy19 stage19 heavy_stack19 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh19n2 heavy_stack19 d19 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
xh19p1 heavy19 stage19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xh19p2 heavy19 d19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk19n load19 heavy19 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xk19p load19 heavy19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
xc19n1 stage20 light19 join_light19 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc19n2 join_light19 heavy19 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc19n3 stage20 heavy19 join_heavy19 vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc19n4 join_heavy19 light19 vss vss sky130_fd_pr__nfet_01v8 w=0.545 l=0.15 ad=0.158 as=0.158 pd=1.67 ps=1.67
xc19p1 stage20 light19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xc19p2 stage20 heavy19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* MATCH BUFFER
xb1n buffer stage20 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ loads the last cell like a cell input
xb1p buffer stage20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb2n out buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p out buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cws1 stage1 vss 0.4f   $ 4 um of met1 to the next cell
cws2 stage2 vss 0.4f
cws3 stage3 vss 0.4f
cws4 stage4 vss 0.4f
cws5 stage5 vss 0.4f
cws6 stage6 vss 0.4f
cws7 stage7 vss 0.4f
cws8 stage8 vss 0.4f
cws9 stage9 vss 0.4f
cws10 stage10 vss 0.4f
cws11 stage11 vss 0.4f
cws12 stage12 vss 0.4f
cws13 stage13 vss 0.4f
cws14 stage14 vss 0.4f
cws15 stage15 vss 0.4f
cws16 stage16 vss 0.4f
cws17 stage17 vss 0.4f
cws18 stage18 vss 0.4f
cws19 stage19 vss 0.4f
cws20 stage20 vss 0.4f
cwo out vss 5f   $ 50 um to the detector or combiner and the code register

.ends fine_line
