* yucquadspine delay_pair: one coarse step, two inverters

.subckt delay_pair in out vline vss
* 1.5x unit: about 4 fF on the tap it hangs from
X1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
X1p mid in vline vline sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* 2.5x unit: drives the next pair, one mux input and 2 fF of wire, about 12 fF
X2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
X2p out mid vline vline sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends delay_pair
