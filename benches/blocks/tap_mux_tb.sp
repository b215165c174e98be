tap_mux testbench: lowest and highest tap through the mux into the fine node, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/delay_pair.spice
.include ../../ip/tap_mux.spice
.include ../../ip/fine_load.spice
.include ../../ip/out_stage.spice

vline vline 0 {vdd}
vss vss 0 0

* source: 500 MHz pulse through 100 ohm into an out_stage, as a segment input
vck src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rsrc src drv 100
xdrive drv t0 vline vss out_stage

* the coarse chain gives each tap its real driver and load
xp1 t0 t1 vline vss delay_pair
xp2 t1 t2 vline vss delay_pair
xp3 t2 t3 vline vss delay_pair
xp4 t3 t4 vline vss delay_pair
xp5 t4 t5 vline vss delay_pair
xp6 t5 t6 vline vss delay_pair
xp7 t6 t7 vline vss delay_pair
xp8 t7 t8 vline vss delay_pair
xp9 t8 t9 vline vss delay_pair
xp10 t9 t10 vline vss delay_pair
xp11 t10 t11 vline vss delay_pair
xpd t11 dummy vline vss delay_pair

* device under test, code from static sources
vth1 th1 0 0
vth2 th2 0 0
vth3 th3 0 0
vth4 th4 0 0
vth5 th5 0 0
vth6 th6 0 0
vth7 th7 0 0
vth8 th8 0 0
vth9 th9 0 0
vth10 th10 0 0
vth11 th11 0 0
xdut t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 fine vline vss tap_mux

* load: fine loads switched out, the output stage
xfine fine vss vss vss vss vss vss vline vss fine_load
cfine fine vss 3f
xout fine out vline vss out_stage
cout out vss 30f

.control
set num_threads=1
tran 10p 8n
meas tran t0rise trig v(t0) val=0.9 rise=3 targ v(fine) val=0.9 rise=3
meas tran t0fall trig v(t0) val=0.9 fall=3 targ v(fine) val=0.9 fall=3
alter vth1 dc=1.8
alter vth2 dc=1.8
alter vth3 dc=1.8
alter vth4 dc=1.8
alter vth5 dc=1.8
alter vth6 dc=1.8
alter vth7 dc=1.8
alter vth8 dc=1.8
alter vth9 dc=1.8
alter vth10 dc=1.8
alter vth11 dc=1.8
tran 10p 8n
meas tran t11rise trig v(t11) val=0.9 rise=3 targ v(fine) val=0.9 rise=3
meas tran t11fall trig v(t11) val=0.9 fall=3 targ v(fine) val=0.9 fall=3
let tap0_rise_ps = tran1.t0rise*1e12
let tap0_fall_ps = tran1.t0fall*1e12
let tap11_rise_ps = t11rise*1e12
let tap11_fall_ps = t11fall*1e12
print tap0_rise_ps tap0_fall_ps tap11_rise_ps tap11_fall_ps
.endc
.end
