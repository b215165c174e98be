* yucquadspine out_stage: segment output driver, also the 0 deg and detector branch ends

.subckt out_stage in out vline vss
* first inverter on the fine node
* nfet 1.5: pulls the middle node down for the rising edge
* pfet 3: lifts it for the falling edge, where the cells give up less charge
X1n mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
X1p mid in vline vline sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives the tap load, about 70 fF with the 22 fF of output wire that the drawing gives inside the segment
* pfet 8 for the rising edge, nfet 4 for the falling edge
X2n out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2p out mid vline vline sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends out_stage
