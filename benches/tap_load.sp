.subckt tap_load vdd vss tap inputs=1

* UNSELECTED FIRST-LEVEL BRANCH
* The branch of tap_mux with its select stack off, so the select pfets hold its node at vdd.
xn1 vdd tap stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={inputs}
xn2 stack vss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m={inputs}
xp1 vdd tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={inputs}

.ends tap_load
