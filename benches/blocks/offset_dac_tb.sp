offset_dac testbench: added ck0 delay at codes 0, 1, 15, 16, 30 and 31 in one run, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vline=1.77
.temp 25
.include ../../ip/ref_buf.spice
.include ../../ip/offset_dac.spice
.include ../../ip/cal_load.spice
.include ../../ip/out_stage.spice
.include ../../ip/delay_pair.spice
.include ../../ip/spine_rep.spice

vvdd vdd 0 {vdd}
vvline vline 0 {vline}

* reference: 500 MHz, 80 ps edges through 50 ohm, rising at 1 + 2k ns
vsrc src 0 pulse(0 {vdd} 0.96n 80p 80p 920p 2n)
rsrc src ref_in 50
xdut ref_in ck0 ckpd ckdiv trim0 trimpd vline vdd 0 ref_buf
xdac trim0 o0 o1 o2 o3 o4 vline 0 offset_dac
xdacpd trimpd 0 0 0 0 0 vline 0 offset_dac
* calibration loads, both off
xcal trimpd 0 vline 0 cal_load
xcal0 trim0 0 vline 0 cal_load

* code lines through 1 kohm, one code a reference edge: 0 0 1 15 16 30 31 0
* Each code changes half a period before its edge, after ck0's falling edge.
vo0 os0 0 pwl(0 0 4.5n {0*vdd} 4.6n {1*vdd} 8.5n {1*vdd} 8.6n {0*vdd} 12.5n {0*vdd} 12.6n {1*vdd} 14.5n {1*vdd} 14.6n {0*vdd})
ro0 os0 o0 1k
vo1 os1 0 pwl(0 0 6.5n {0*vdd} 6.6n {1*vdd} 8.5n {1*vdd} 8.6n {0*vdd} 10.5n {0*vdd} 10.6n {1*vdd} 14.5n {1*vdd} 14.6n {0*vdd})
ro1 os1 o1 1k
vo2 os2 0 pwl(0 0 6.5n {0*vdd} 6.6n {1*vdd} 8.5n {1*vdd} 8.6n {0*vdd} 10.5n {0*vdd} 10.6n {1*vdd} 14.5n {1*vdd} 14.6n {0*vdd})
ro2 os2 o2 1k
vo3 os3 0 pwl(0 0 6.5n {0*vdd} 6.6n {1*vdd} 8.5n {1*vdd} 8.6n {0*vdd} 10.5n {0*vdd} 10.6n {1*vdd} 14.5n {1*vdd} 14.6n {0*vdd})
ro3 os3 o3 1k
vo4 os4 0 pwl(0 0 8.5n {0*vdd} 8.6n {1*vdd} 14.5n {1*vdd} 14.6n {0*vdd})
ro4 os4 o4 1k

* ck0 and ckpd loads: a segment input, a spine repeater and wire each
xnext ck0 nx vline vline 0 delay_pair
cnx nx 0 12f
xsp ck0 sp st vdd 0 spine_rep
csp sp 0 30f
cst st 0 20f
cw0 ck0 0 30f
xnextpd ckpd nxpd vline vline 0 delay_pair
cnxpd nxpd 0 12f
xsppd ckpd sppd stpd vdd 0 spine_rep
csppd sppd 0 30f
cstpd stpd 0 20f
cwpd ckpd 0 30f
cdiv ckdiv 0 20f

.control
set num_threads=1
tran 5p 16n
meas tran tc1 when v(ck0)=0.885 rise=2
meas tran tp1 when v(ckpd)=0.885 rise=2
meas tran tc2 when v(ck0)=0.885 rise=3
meas tran tp2 when v(ckpd)=0.885 rise=3
meas tran tc3 when v(ck0)=0.885 rise=4
meas tran tp3 when v(ckpd)=0.885 rise=4
meas tran tc4 when v(ck0)=0.885 rise=5
meas tran tp4 when v(ckpd)=0.885 rise=5
meas tran tc5 when v(ck0)=0.885 rise=6
meas tran tp5 when v(ckpd)=0.885 rise=6
meas tran tc6 when v(ck0)=0.885 rise=7
meas tran tp6 when v(ckpd)=0.885 rise=7
meas tran tc7 when v(ck0)=0.885 rise=8
meas tran tp7 when v(ckpd)=0.885 rise=8
let d1 = tc1 - tp1
let d2 = tc2 - tp2
let d3 = tc3 - tp3
let d4 = tc4 - tp4
let d5 = tc5 - tp5
let d6 = tc6 - tp6
let d7 = tc7 - tp7
let dac_step_first_ps = (d2 - d1)*1e12
let dac_step_msb_ps = (d4 - d3)*1e12
let dac_step_last_ps = (d6 - d5)*1e12
let dac_range_ps = (d6 - d1)*1e12
let dac_zero_drift_ps = (d7 - d1)*1e12
let ck0_skew_ps = d1*1e12
print dac_step_first_ps dac_step_msb_ps dac_step_last_ps dac_range_ps dac_zero_drift_ps ck0_skew_ps
.endc
.end
