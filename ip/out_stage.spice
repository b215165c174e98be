* yucquadspine out_stage: segment output driver, also the 0 deg and detector branch ends

.subckt out_stage in out vline vss
* 1.6x unit: small load on the fine node
X1n mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1p mid in vline vline sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3x the first: drives the tap load, about 30 fF
X2n out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
X2p out mid vline vline sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends out_stage
