* yucquadspine top level: reference buffer, line, detector, clocking, bias and spine
.subckt yqs_top ref_in rst_n clk_logic decision decision0 ref_ok win
+ th0_1 th0_2 th0_3 th0_4 th0_5 th0_6 th0_7
+ f0_0 f0_1 f0_2 f0_3 f0_4 f0_5
+ th1_1 th1_2 th1_3 th1_4 th1_5 th1_6 th1_7
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5
+ th2_1 th2_2 th2_3 th2_4 th2_5 th2_6 th2_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5
+ th3_1 th3_2 th3_3 th3_4 th3_5 th3_6 th3_7
+ f3_0 f3_1 f3_2 f3_3 f3_4 f3_5
+ o0 o1 o2 o3 o4 cal_en
+ l0c0 l0c90 l0c180 l0c270 l1c0 l1c90 l1c180 l1c270 l2c0 l2c90 l2c180 l2c270 l3c0 l3c90 l3c180 l3c270
+ vddl vdd vss

* bias, line-supply filter, reference activity
xbias vdd vddl vline vref ckdiv ref_ok vss bias_ref

* reference buffer and offset DAC
* The detector branch carries a DAC at code 0, so the two branches match there.
xref ref_in ck0 ckpd ckdiv trim0 trimpd vline vdd vss ref_buf
xdac trim0 o0 o1 o2 o3 o4 vline vss offset_dac
xdacpd trimpd vss vss vss vss vss vline vss offset_dac

* calibration load on the detector branch, on only for a step-up calibration; its copy on the
* 0 deg branch stays off, so that the branches match while it is off
xcal trimpd cal_en vline vss cal_load
xcal0 trim0 vss vline vss cal_load

* line
xseg0 ck0 tap90
+ th0_1 th0_2 th0_3 th0_4 th0_5 th0_6 th0_7
+ f0_0 f0_1 f0_2 f0_3 f0_4 f0_5
+ win rst_n vdd vline vss segment
xseg1 tap90 tap180
+ th1_1 th1_2 th1_3 th1_4 th1_5 th1_6 th1_7
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5
+ win rst_n vdd vline vss segment
xseg2 tap180 tap270
+ th2_1 th2_2 th2_3 th2_4 th2_5 th2_6 th2_7
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5
+ win rst_n vdd vline vss segment
xseg3 tap270 tap360
+ th3_1 th3_2 th3_3 th3_4 th3_5 th3_6 th3_7
+ f3_0 f3_1 f3_2 f3_3 f3_4 f3_5
+ win rst_n vdd vline vss segment

* tap wires, estimate: 10 fF each
cw0 ck0 vss 10f
cw90 tap90 vss 10f
cw180 tap180 vss 10f
cw270 tap270 vss 10f
cw360 tap360 vss 10f

* 0 deg tap: dummy register clock gate, since ck0 clocks no register of its own
xdgate0 ck0 vss dgate0_clk dgate0_clkb vdd vss seg_register_gate

* 360 deg tap: dummies for the next segment's input and its wire, and the spine repeater
* Segment 3's own register is clocked from tap360, so it needs no register dummy.
xdpair360 tap360 dpair360 vline vline vss delay_pair
cdpair360 dpair360 vss 2f
cdin360 tap360 vss 4.1f
xdmux360 tap360 vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss
+ dmux360 vline vss tap_mux
xdspine360 tap360 dspine360 dlane360 vdd vss spine_rep
cdspine360 dspine360 vss 8f
cdlane360 dlane360 vss 20f

* detector clock: ckpd drives both detectors' clocks where ck0 drives the second detector's
* input, segment 0, a register clock gate and the spine. These inverters make up the rest.
xdpdn0 dpd0 ckpd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdpdp0 dpd0 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdpd0 dpd0 vss 2f
xdpdn1 dpd1 ckpd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdpdp1 dpd1 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdpd1 dpd1 vss 2f
xdpdn2 dpd2 ckpd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdpdp2 dpd2 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdpd2 dpd2 vss 2f
* smaller last one: trims ckpd to ck0 at code 0 (ck0 - ckpd 0.1 ps at tt, -0.5 to +1.1 ps over corners)
xdpdn3 dpd3 ckpd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpdp3 dpd3 ckpd vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cdpd3 dpd3 vss 2f
* wire estimate and trim: 14 fF brings ck0 - ckpd to -0.2 to +0.2 ps over the corners with the
* eight-tap segment on ck0 (10 fF left it 2.5 to 4.2 ps)
cwpd ckpd vss 14f

* detectors: 360 deg tap, and 0 deg tap for the offset calibration
xpd ckpd tap360 vref pd_q pd_qb vdd vss pd_strongarm
xpd0 ckpd ck0 vref pd0_q pd0_qb vdd vss pd_strongarm

* clocking: divider, retiming on the falling reference edge, decision hold flop
xdiv ckdiv dclk dhold dwin vdd vss div8_tspc
xrclk dclk vdd ckdiv clk_logic vdd vss retime_dff
xrhold dhold vdd ckdiv hold_en vdd vss retime_dff
xrwin dwin vdd ckdiv win vdd vss retime_dff
xhold pd_q hold_en ckdiv decision vdd vss retime_dff
xhold0 pd0_q hold_en ckdiv decision0 vdd vss retime_dff
* window net to four registers, estimate
cwin win vss 15f

* spine
xspine ck0 tap90 tap180 tap270
+ l0c0 l0c90 l0c180 l0c270 l1c0 l1c90 l1c180 l1c270 l2c0 l2c90 l2c180 l2c270 l3c0 l3c90 l3c180 l3c270
+ vdd vss spine
.ends yqs_top
