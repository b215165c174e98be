ref_buf testbench: branch skew at offset code 0 with the real tap loads, delays and power, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vline=1.77
.temp 25
.include ../../ip/ref_buf.spice
.include ../../ip/offset_dac.spice
.include ../../ip/cal_load.spice
.include ../../ip/out_stage.spice
.include ../../ip/pd_strongarm.spice
.include ../../ip/delay_pair.spice
.include ../../ip/tap_mux.spice
.include ../../ip/seg_register.spice
.include ../../ip/spine_rep.spice

* supplies, the block on its own sources for the power figure
vvdd vdd 0 {vdd}
vvline vline 0 {vline}
vdut_dd vdd_rb 0 {vdd}
vdut_line vline_rb 0 {vline}

* reference: 500 MHz, 80 ps edges through 50 ohm
vsrc src 0 pulse(0 {vdd} 0.96n 80p 80p 920p 2n)
rsrc src ref_in 50
xdut ref_in ck0 ckpd ckdiv trim0 trimpd vline_rb vdd_rb 0 ref_buf
xdac trim0 0 0 0 0 0 vline 0 offset_dac
xdacpd trimpd 0 0 0 0 0 vline 0 offset_dac
* calibration loads, both off
xcal trimpd 0 vline 0 cal_load
xcal0 trim0 0 vline 0 cal_load

* ck0 tap load: segment 0's input, register clock gate, spine repeater, wires
xnext ck0 nx vline vline 0 delay_pair
cnx nx 0 4f
xmux ck0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mx vline 0 tap_mux
cmx mx 0 4f
xgate ck0 0 gk gkb vdd 0 seg_register_gate
cin ck0 0 2f
xsp ck0 sp st vdd 0 spine_rep
csp sp 0 30f
cst st 0 20f
* wire, about 10 fF
cw0 ck0 0 10f

* vref: kit poly divider and MOS decoupling
xrtop vdd vref 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbot vref 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcref 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* the second detector samples ck0
xpd0 ckpd ck0 vref q0 q0b vdd 0 pd_strongarm

* ckpd load: both detector clocks, the top level's dummies, wire
xpd ckpd vref vref q qb vdd 0 pd_strongarm
xdumn0 dum0 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump0 dum0 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum0 dum0 0 2f
xdumn1 dum1 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump1 dum1 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum1 dum1 0 2f
xdumn2 dum2 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdump2 dum2 ckpd vline vline sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdum2 dum2 0 2f
xdumn3 dum3 ckpd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump3 dum3 ckpd vline vline sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cdum3 dum3 0 2f
cwpd ckpd 0 10f

* ckdiv load, about 20 fF: divider clock input and retime flop clocks as one gate and wire
xdivn dv ckdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xdivp dv ckdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cdv dv 0 2f
cwdiv ckdiv 0 16f

.control
set num_threads=1
tran 5p 9n
meas tran t_ref when v(ref_in)=0.9 rise=3
meas tran t_ck0 when v(ck0)=0.885 rise=3
meas tran t_ckpd when v(ckpd)=0.885 rise=3
meas tran t_ck0f when v(ck0)=0.885 fall=3
meas tran t_ckpdf when v(ckpd)=0.885 fall=3
meas tran t_div when v(ckdiv)=0.9 rise=3
meas tran i_dd avg i(vdut_dd) from=3n to=7n
meas tran i_line avg i(vdut_line) from=3n to=7n
let branch_skew_rise_ps = (t_ckpd - t_ck0)*1e12
let branch_skew_fall_ps = (t_ckpdf - t_ck0f)*1e12
let ck0_delay_ps = (t_ck0 - t_ref)*1e12
let ckdiv_delay_ps = (t_div - t_ref)*1e12
let ref_buf_power_uw = -(i_dd*1.8 + i_line*1.77)*1e6
print branch_skew_rise_ps branch_skew_fall_ps ck0_delay_ps ckdiv_delay_ps ref_buf_power_uw
.endc
.end
