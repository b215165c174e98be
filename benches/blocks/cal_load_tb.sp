cal_load testbench: detector clock delay with the load off, on and off again in one run, tt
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
xdac trim0 0 0 0 0 0 vline 0 offset_dac
xdacpd trimpd 0 0 0 0 0 vline 0 offset_dac
xcal trimpd cal_en vline 0 cal_load
xcal0 trim0 0 vline 0 cal_load

* cal_en through 1 kohm: high for the edges at 5 and 7 ns
* It rises and falls 0.5 ns after an edge, while trimpd is high, and each state is judged
* at its second edge.
vcal calsrc 0 pwl(0 0 3.5n 0 3.6n {vdd} 7.5n {vdd} 7.6n 0)
rcal calsrc cal_en 1k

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
tran 5p 12n
meas tran ti_off when v(ref_in)=0.9 rise=2
meas tran tp_off when v(ckpd)=0.885 rise=2
meas tran tc_off when v(ck0)=0.885 rise=2
meas tran ti_on when v(ref_in)=0.9 rise=4
meas tran tp_on when v(ckpd)=0.885 rise=4
meas tran tc_on when v(ck0)=0.885 rise=4
meas tran ti_after when v(ref_in)=0.9 rise=6
meas tran tp_after when v(ckpd)=0.885 rise=6
let cal_off_delay_ps = (tp_off - ti_off)*1e12
let cal_on_delay_ps = (tp_on - ti_on)*1e12
let cal_load_ps = cal_on_delay_ps - cal_off_delay_ps
let cal_off_skew_ps = (tc_off - tp_off)*1e12
let cal_on_skew_ps = (tc_on - tp_on)*1e12
let cal_off_drift_ps = (tp_after - ti_after)*1e12 - cal_off_delay_ps
print cal_off_delay_ps cal_on_delay_ps cal_load_ps cal_off_skew_ps cal_on_skew_ps cal_off_drift_ps
.endc
.end
