fine_load testbench: fine node delay against the fine code, tt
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
xnext t0 t1 vline vss delay_pair

* the mux on tap 0 drives the fine node
xmux t0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss fine vline vss tap_mux

* device under test
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
xdut fine f0 f1 f2 f3 f4 f5 vline vss fine_load
cfine fine vss 3f

* load: the output stage into a tap load
xout fine out vline vss out_stage
cout out vss 30f

.control
set num_threads=1
tran 10p 8n
meas tran d0 trig v(t0) val=0.9 rise=3 targ v(out) val=0.9 rise=3
meas tran d0f trig v(t0) val=0.9 fall=3 targ v(out) val=0.9 fall=3
alter vf0 dc=1.8
tran 10p 8n
meas tran d1 trig v(t0) val=0.9 rise=3 targ v(out) val=0.9 rise=3
alter vf0 dc=0
alter vf5 dc=1.8
tran 10p 8n
meas tran d32 trig v(t0) val=0.9 rise=3 targ v(out) val=0.9 rise=3
alter vf0 dc=1.8
alter vf1 dc=1.8
alter vf2 dc=1.8
alter vf3 dc=1.8
alter vf4 dc=1.8
tran 10p 8n
meas tran d63 trig v(t0) val=0.9 rise=3 targ v(out) val=0.9 rise=3
meas tran d63f trig v(t0) val=0.9 fall=3 targ v(out) val=0.9 fall=3
let fine0_ps = tran1.d0*1e12
let lsb_ps = (tran2.d1-tran1.d0)*1e12
let msb_ps = (tran3.d32-tran1.d0)*1e12
let fine_range_ps = (d63-tran1.d0)*1e12
let fine_range_fall_ps = (d63f-tran1.d0f)*1e12
print fine0_ps lsb_ps msb_ps fine_range_ps fine_range_fall_ps
.endc
.end
