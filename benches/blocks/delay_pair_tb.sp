delay_pair testbench: one coarse step with its real load, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/delay_pair.spice
.include ../../ip/tap_mux.spice

vline vline 0 {vdd}
vss vss 0 0

* source: 500 MHz pulse through 100 ohm, shaped by one pair
vck src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rsrc src drv 100
xshape drv a vline vline vss delay_pair
ca a vss 5.4f

* device under test
xdut a b vline vline vss delay_pair
cb b vss 5.4f

* load: next pair and one tap_mux input (tap 7 selected, so the output stays quiet)
xnext b c vline vline vss delay_pair
xmux b vss vss vss vss vss vss vss vline vline vline vline vline vline vline mux vline vss tap_mux
cc c vss 12f

.control
set num_threads=1
tran 10p 8n
meas tran trise trig v(a) val=0.9 rise=3 targ v(b) val=0.9 rise=3
meas tran tfall trig v(a) val=0.9 fall=3 targ v(b) val=0.9 fall=3
meas tran iavg avg i(vline) from=4n to=8n
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let mean_ps = (trise+tfall)*0.5e12
let current_ua = -iavg*1e6
print rise_ps fall_ps mean_ps current_ua
.endc
.end
