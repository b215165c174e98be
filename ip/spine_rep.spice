* yucquadspine spine_rep: spine repeater and lane tap buffer
.subckt spine_rep in out tap vdd vss

* input stage
* near-unit inverter, about 3 fF on the line's tap; kept light so its output edge is fast
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* repeater
* 2x input stage: drives 150 um of met3 (32 fF) and the next input stage
* p/n of 2.3 with the tap stage's 2.3 balances rise and fall from ss to ff
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tap buffer
* drives the lane's 20 fF clock load
xn3 tap mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
.ends spine_rep
