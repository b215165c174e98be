* ref_buf: reference receiver and its three branches
.subckt ref_buf ref_in ck0 ckpd ckdiv trim0 trimpd vline vdd vss

* 0 deg branch
* The branches split at ref_in, so the offset DAC on trim0 delays ck0 alone. trim0 rises with
* ck0 because an nfet switch passes the bottom of a swing at full strength: on a falling trim
* node the unit capacitors sat at vline - vt, and codes 7 and 8 came out in the wrong order.
* receiver, 2x min: light load on the off-block source
xn0a rx0b ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp0a rx0b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* Its pfet sets the DAC step, about 1.8 ps a unit at tt (a 2 um pfet gave 5 ps).
xn0b trim0 rx0b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp0b trim0 rx0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout0 trim0 ck0 vline vss out_stage

* detector branch, a copy of the 0 deg branch
xnpda rxpdb ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xppda rxpdb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnpdb trimpd rxpdb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xppdb trimpd rxpdb vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutpd trimpd ckpd vline vss out_stage

* divider branch
* min first two stages: keep ckdiv near ck0 (about 16 ps ahead at tt), as before the split
xnr1 rxb ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 rxb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr2 rx rxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr2 rx rxb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min
xnd1 dvb rx vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpd1 dvb rx vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* drives the divider clock and the retime flops, about 20 fF
xnd2 ckdiv dvb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpd2 ckdiv dvb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends ref_buf
