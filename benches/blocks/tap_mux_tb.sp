tap_mux testbench: lowest and highest tap through the mux into the fine node, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/delay_pair.spice
.include ../../ip/tap_mux.spice
.include ../../ip/fine_load.spice
.include ../../ip/out_stage.spice

vline vline 0 {vdd}
vdd vdd 0 {vdd}
vss vss 0 0

* source: 500 MHz pulse through 100 ohm into an out_stage, as a segment input
vck src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rsrc src drv 100
xdrive drv t0 vline vss out_stage

* the coarse chain gives each tap its real driver and load, with the segment's tap wires
xp1 t0 t1 vline vline vss delay_pair
xp2 t1 t2 vline vline vss delay_pair
xp3 t2 t3 vline vline vss delay_pair
xp4 t3 t4 vline vline vss delay_pair
xp5 t4 t5 vline vline vss delay_pair
xp6 t5 t6 vline vline vss delay_pair
xp7 t6 t7 vline vline vss delay_pair
xpd t7 dummy vline vline vss delay_pair
ct0 t0 vss 4.1f
ct1 t1 vss 5.4f
ct2 t2 vss 5.4f
ct3 t3 vss 5.4f
ct4 t4 vss 5.4f
ct5 t5 vss 5.4f
ct6 t6 vss 5.4f
ct7 t7 vss 5.4f

* device under test, code from static sources
vth1 th1 0 0
vth2 th2 0 0
vth3 th3 0 0
vth4 th4 0 0
vth5 th5 0 0
vth6 th6 0 0
vth7 th7 0 0
xdut t0 t1 t2 t3 t4 t5 t6 t7 th1 th2 th3 th4 th5 th6 th7 fine vline vss tap_mux

* load: fine loads switched out, the fine node's wire, the output stage
xfine fine vss vss vss vss vss vss vdd vss fine_load
cfine fine vss 12.5f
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
tran 10p 8n
meas tran t7rise trig v(t7) val=0.9 rise=3 targ v(fine) val=0.9 rise=3
meas tran t7fall trig v(t7) val=0.9 fall=3 targ v(fine) val=0.9 fall=3
let tap0_rise_ps = tran1.t0rise*1e12
let tap0_fall_ps = tran1.t0fall*1e12
let tap7_rise_ps = t7rise*1e12
let tap7_fall_ps = t7fall*1e12
print tap0_rise_ps tap0_fall_ps tap7_rise_ps tap7_fall_ps
.endc
.end
