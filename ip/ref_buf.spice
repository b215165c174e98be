* ref_buf: reference receiver and its three branches
.subckt ref_buf ref_in ck0 ckpd ckdiv vline vdd vss

* receiver
* 2x min: light load on the off-block source
xnr1 rxb ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1 rxb ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* drives two out_stage inputs and the divider branch
xnr2 rx rxb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr2 rx rxb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 0 deg branch
xout0 rx ck0 vline vss out_stage

* detector branch, a copy of the 0 deg branch
xoutpd rx ckpd vline vss out_stage

* divider branch
* min: one divider-branch input on rx
xnd1 dvb rx vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xpd1 dvb rx vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* drives the divider clock and the retime flops, about 20 fF
xnd2 ckdiv dvb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpd2 ckdiv dvb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends ref_buf
