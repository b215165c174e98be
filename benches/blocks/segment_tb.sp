segment testbench: one segment with its code register, lowest and highest codes, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/delay_pair.spice
.include ../../ip/tap_mux.spice
.include ../../ip/fine_load.spice
.include ../../ip/seg_register.spice
.include ../../ip/out_stage.spice
.include ../../ip/spine_rep.spice
.include ../../ip/segment.spice

vline vline 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* reset releases at 0.15 ns; the register then loads the code on the first output edge
vrst rst_n 0 pwl(0 0 0.1n 0 0.15n {vdd})

* source: one sacrificial pulse, a gap, then 500 MHz from 5 ns, through 100 ohm into an out_stage
vck src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd} 10n {vdd} 10.05n 0)
rsrc src drv 100
xdrive drv in vline vss out_stage

* input tap load: a register clock pin, a spine_rep input, wire
xdreg in vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 vdd vss seg_register
xrepin in repin reptapin vdd vss spine_rep
cin in vss 10f

* device under test, code from static sources
vth1 dth1 0 0
vth2 dth2 0 0
vth3 dth3 0 0
vth4 dth4 0 0
vth5 dth5 0 0
vth6 dth6 0 0
vth7 dth7 0 0
vf0 df0 0 0
vf1 df1 0 0
vf2 df2 0 0
vf3 df3 0 0
vf4 df4 0 0
vf5 df5 0 0
xdut in out dth1 dth2 dth3 dth4 dth5 dth6 dth7 df0 df1 df2 df3 df4 df5 vdd rst_n vdd vline vss segment

* output tap load: next segment input (pair and mux t0), a spine_rep input, wire
xpair out next vline vline vss delay_pair
xmux out vss vss vss vss vss vss vss vline vline vline vline vline vline vline mux vline vss tap_mux
xrepout out repout reptapout vdd vss spine_rep
cout out vss 10f
cnext next vss 12f

.control
set num_threads=1
option noinit
alter vth1 dc=0
alter vth2 dc=0
alter vth3 dc=0
alter vth4 dc=0
alter vth5 dc=0
alter vth6 dc=0
alter vth7 dc=0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
tran 10p 10.5n
meas tran dmin trig v(in) val=0.9 rise=2 td=4.9n targ v(out) val=0.9 rise=2 td=4.9n
meas tran dminf trig v(in) val=0.9 fall=2 td=4.9n targ v(out) val=0.9 fall=2 td=4.9n
alter vth1 dc=0
alter vth2 dc=0
alter vth3 dc=0
alter vth4 dc=0
alter vth5 dc=0
alter vth6 dc=0
alter vth7 dc=0
alter vf0 dc=1.8
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=1.8
alter vf5 dc=1.8
tran 10p 10.5n
meas tran dfine trig v(in) val=0.9 rise=2 td=4.9n targ v(out) val=0.9 rise=2 td=4.9n
alter vth1 dc=1.8
alter vth2 dc=0
alter vth3 dc=0
alter vth4 dc=0
alter vth5 dc=0
alter vth6 dc=0
alter vth7 dc=0
alter vf0 dc=0
alter vf1 dc=0
alter vf2 dc=0
alter vf3 dc=0
alter vf4 dc=0
alter vf5 dc=0
tran 10p 10.5n
meas tran dstep trig v(in) val=0.9 rise=2 td=4.9n targ v(out) val=0.9 rise=2 td=4.9n
alter vth1 dc=1.8
alter vth2 dc=1.8
alter vth3 dc=1.8
alter vth4 dc=1.8
alter vth5 dc=1.8
alter vth6 dc=1.8
alter vth7 dc=1.8
alter vf0 dc=1.8
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=1.8
alter vf5 dc=1.8
tran 10p 10.5n
meas tran dmax trig v(in) val=0.9 rise=2 td=4.9n targ v(out) val=0.9 rise=2 td=4.9n
meas tran dmaxf trig v(in) val=0.9 fall=2 td=4.9n targ v(out) val=0.9 fall=2 td=4.9n
let min_delay_ps = tran1.dmin*1e12
let max_delay_ps = dmax*1e12
let coarse_step_ps = (tran3.dstep-tran1.dmin)*1e12
let fine_range_ps = (tran2.dfine-tran1.dmin)*1e12
let fine_per_coarse = (tran2.dfine-tran1.dmin)/(tran3.dstep-tran1.dmin)
let fall_minus_rise_min_ps = (tran1.dminf-tran1.dmin)*1e12
let fall_minus_rise_max_ps = (dmaxf-dmax)*1e12
print min_delay_ps max_delay_ps coarse_step_ps fine_range_ps fine_per_coarse fall_minus_rise_min_ps fall_minus_rise_max_ps
.endc
.end
