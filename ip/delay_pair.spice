* yucquadspine delay_pair: one coarse step, a NAND2 and an inverter

.subckt delay_pair in out en vline vss

* first stage, NAND2 of in and en; en low holds mid high and out low
* in devices 1.5x unit: about 4 fF on the tap it hangs from, whether the pair runs or not
X1n mid in x vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
X1p mid in vline vline sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
* enable nfet 4.8 at the bottom of the stack, so x rests at vss while the pair runs. The stack
* slows the rising step: on the old second stage, 1.92 made it 14% longer at ss and 125 C, 3.84 7%.
X1e x en vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* minimum: only holds mid high while the pair is stopped
X1f mid en vline vline sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, drives the next pair, one mux input and, drawn, 7.1 to 8.5 fF of wire, about 27 fF
* pfet 3.9 (3.2 before the enable) wins back most of the rise that the stack costs: against two
* inverters the coarse step is 2.9% shorter to 2.6% longer over the corners, longest at ss and 125 C.
* nfet 1.7 (1.4 before) then keeps each pair's fall within 3.4 ps of its rise at every corner and
* both temperature ends; 1.6 with a 3.8 pfet left it 4 ps behind at ff and -40 C.
X2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
X2p out mid vline vline sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
.ends delay_pair
