out_stage testbench: segment output driver into the tap load, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/delay_pair.spice
.include ../../ip/tap_mux.spice
.include ../../ip/seg_register.spice
.include ../../ip/spine_rep.spice
.include ../../ip/out_stage.spice

vline vline 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* source: 500 MHz pulse through 100 ohm, shaped by one pair like a mux output
vck src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rsrc src drv 100
xshape drv a vline vline vss delay_pair
ca a vss 8f

* device under test
xdut a b vline vss out_stage

* tap load: next segment input (pair and mux t0), a register clock pin, a spine_rep input, wire
xpair b c vline vline vss delay_pair
xmux b vss vss vss vss vss vss vss vline vline vline vline vline vline vline mux vline vss tap_mux
xreg b vss vdd vss vss vss vss vss vss vss vss vss vss vss vss vss q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss seg_register
xrep b rep reptap vdd vss spine_rep
cb b vss 10f
* output wire inside the segment
cbw b vss 13.2f
cc c vss 12f

.control
set num_threads=1
tran 10p 8n
meas tran trise trig v(a) val=0.9 rise=3 targ v(b) val=0.9 rise=3
meas tran tfall trig v(a) val=0.9 fall=3 targ v(b) val=0.9 fall=3
meas tran slew trig v(b) val=0.18 rise=3 targ v(b) val=1.62 rise=3
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let slew_ps = slew*1e12
print rise_ps fall_ps slew_ps
.endc
.end
