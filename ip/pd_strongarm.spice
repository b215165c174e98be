* pd_strongarm: StrongARM sense amplifier with an SR latch, fires on every rising clk edge
.subckt pd_strongarm clk inp inn q qb vdd vss

* tail
* lvt and wide: it conducts early in the clk edge, which pulls the sampling instant toward the clk midpoint
xtail cs clk vss vss sky130_fd_pr__nfet_01v8_lvt w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* lvt, 4 um: fast discharge of dp and dn keeps the integration short, inn sits at vdd/2
xinp dp inp cs vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn cs vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration
* dp and dn have no precharge device and reset to about vdd - vt through these, so regeneration starts at once
xnlp on op dp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnln op on dn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* min: light load on the sense nodes, only holds the winning side
xplp on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpln op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge
* min: a whole half period to reset
xpcop op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcon on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR latch, on low sets q
* min: light and equal load on on and op
xpq1 q on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnq1 q on sq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnq2 sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb1 qb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb1 qb op sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 sb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pd_strongarm
