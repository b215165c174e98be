* yucquadspine segment: one quarter of the line
* Its wires are those of the drawing (layout/segment.py), which the models configuration
* simulates extracted; this netlist holds the devices only.

.subckt segment in out dth1 dth2 dth3 dth4 dth5 dth6 dth7 df0 df1 df2 df3 df4 df5 win rst_n vdd vline vss

* coarse chain: tap 0 is the input, taps 1 to 7 follow the pairs
* Pair k runs while th(k-1) is high. The pair after the selected tap therefore still loads it
* as a running pair does, and every pair after that stops with its output low.
Xpair1 in t1 vline vline vss delay_pair
Xpair2 t1 t2 en2 vline vss delay_pair
Xpair3 t2 t3 en3 vline vss delay_pair
Xpair4 t3 t4 en4 vline vss delay_pair
Xpair5 t4 t5 en5 vline vss delay_pair
Xpair6 t5 t6 en6 vline vss delay_pair
Xpair7 t6 t7 en7 vline vss delay_pair
* dummy pair: tap 7 sees the same load as the others
Xpair_dummy t7 dummy en8 vline vss delay_pair

* pair enables, th1 to th7 buffered
* A pair's enable is 5.2 um of gate. Hung on the register outputs directly, it cost 65 ps of
* the settle margin on downward code steps at ss and 125 C (157 against 222 ps).
* first inverters at minimum, the only load they add to th; second 2x min for the enable gates
Xenb2n enb2 th1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb2p enb2 th1 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen2n en2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen2p en2 enb2 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xenb3n enb3 th2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb3p enb3 th2 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen3n en3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen3p en3 enb3 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xenb4n enb4 th3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb4p enb4 th3 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen4n en4 enb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen4p en4 enb4 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xenb5n enb5 th4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb5p enb5 th4 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen5n en5 enb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen5p en5 enb5 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xenb6n enb6 th5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb6p enb6 th5 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen6n en6 enb6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen6p en6 enb6 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xenb7n enb7 th6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb7p enb7 th6 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen7n en7 enb7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen7p en7 enb7 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xenb8n enb8 th7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenb8p enb8 th7 vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen8n en8 enb8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen8p en8 enb8 vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* tap select and fine loads
Xmux in t1 t2 t3 t4 t5 t6 t7 th1 th2 th3 th4 th5 th6 th7 fine vline vss tap_mux
Xfine fine f0 f1 f2 f3 f4 f5 vdd vss fine_load

* output and code register; the register is on vdd, so that a load window draws nothing from vline
Xout fine out vline vss out_stage
Xreg out win rst_n dth1 dth2 dth3 dth4 dth5 dth6 dth7 df0 df1 df2 df3 df4 df5 th1 th2 th3 th4 th5 th6 th7 f0 f1 f2 f3 f4 f5 vdd vss seg_register
.ends segment
