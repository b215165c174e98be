* yucquadspine fine_load: six binary switched MOS-capacitor loads

.subckt fine_load node f0 f1 f2 f3 f4 f5 vline vss
* unit: nfet switch in series with an nfet gate capacitor of 0.42 x 0.40 um, about 1.3 fF
* bits 2 to 5 scale the switch at half the capacitor's rate: half the off-state
* drain load on the fine node, the switch RC stays under 10 ps

* bit 0: 1 unit
Xsw0 node f0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcap0 vss c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: 2 units
Xsw1 node f1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcap1 vss c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bit 2: 4 units
Xsw2 node f2 c2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcap2 vss c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bit 3: 8 units
Xsw3 node f3 c3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcap3 vss c3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* bit 4: 16 units
Xsw4 node f4 c4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcap4 vss c4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.4 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* bit 5: 32 units
Xsw5 node f5 c5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcap5 vss c5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.4 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
.ends fine_load
