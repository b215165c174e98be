spine testbench: four phases through four lanes at 500 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/spine_rep.spice
.include ../../ip/spine.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* quadrature edges, each through 100 ohm into an output-stage inverter
v0 src0 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
v90 src90 0 pulse(0 {vdd} 500p 50p 50p 950p 2n)
v180 src180 0 pulse(0 {vdd} 1000p 50p 50p 950p 2n)
v270 src270 0 pulse(0 {vdd} 1500p 50p 50p 950p 2n)
r0 src0 in0 100
r90 src90 in90 100
r180 src180 in180 100
r270 src270 in270 100
xn0 ck0 in0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 ck0 in0 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn90 ck90 in90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp90 ck90 in90 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn180 ck180 in180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp180 ck180 in180 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn270 ck270 in270 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp270 ck270 in270 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* tap wire, estimated 10 fF each
cw0 ck0 vss 10f
cw90 ck90 vss 10f
cw180 ck180 vss 10f
cw270 ck270 vss 10f

xdut ck0 ck90 ck180 ck270 l0c0 l0c90 l0c180 l0c270 l1c0 l1c90 l1c180 l1c270
+ l2c0 l2c90 l2c180 l2c270 l3c0 l3c90 l3c180 l3c270 vdd vss spine

* lane clock loads: interpolator inputs and wire, estimated 20 fF each
cl00 l0c0 vss 20f
cl01 l0c90 vss 20f
cl02 l0c180 vss 20f
cl03 l0c270 vss 20f
cl10 l1c0 vss 20f
cl11 l1c90 vss 20f
cl12 l1c180 vss 20f
cl13 l1c270 vss 20f
cl20 l2c0 vss 20f
cl21 l2c90 vss 20f
cl22 l2c180 vss 20f
cl23 l2c270 vss 20f
cl30 l3c0 vss 20f
cl31 l3c90 vss 20f
cl32 l3c180 vss 20f
cl33 l3c270 vss 20f

.control
set num_threads=1
tran 2p 24n

* sixth cycle, after start-up; ck0 and the taps start high, so a high pulse runs
* from the sixth rise to the seventh fall
meas tran d0 trig v(ck0) val=0.9 rise=6 targ v(l0c0) val=0.9 rise=6
meas tran d1 trig v(ck0) val=0.9 rise=6 targ v(l1c0) val=0.9 rise=6
meas tran d2 trig v(ck0) val=0.9 rise=6 targ v(l2c0) val=0.9 rise=6
meas tran d3 trig v(ck0) val=0.9 rise=6 targ v(l3c0) val=0.9 rise=6
meas tran d3f trig v(ck0) val=0.9 fall=6 targ v(l3c0) val=0.9 fall=6
meas tran d3q90 trig v(ck90) val=0.9 rise=6 targ v(l3c90) val=0.9 rise=6
meas tran d3q180 trig v(ck180) val=0.9 rise=6 targ v(l3c180) val=0.9 rise=6
meas tran d3q270 trig v(ck270) val=0.9 rise=6 targ v(l3c270) val=0.9 rise=6
meas tran hin trig v(ck0) val=0.9 rise=6 targ v(ck0) val=0.9 fall=7
meas tran pin trig v(ck0) val=0.9 rise=6 targ v(ck0) val=0.9 rise=7
meas tran h3 trig v(l3c0) val=0.9 rise=6 targ v(l3c0) val=0.9 fall=7
meas tran p3 trig v(l3c0) val=0.9 rise=6 targ v(l3c0) val=0.9 rise=7
meas tran ispine avg i(vdd) from=12n to=22n

let lane0_ps = d0*1e12
let lane1_ps = d1*1e12
let lane2_ps = d2*1e12
let lane3_ps = d3*1e12
let lane3_fall_ps = d3f*1e12
let lane3_rise_fall_ps = (d3 - d3f)*1e12
let lane3_90_ps = d3q90*1e12
let lane3_180_ps = d3q180*1e12
let lane3_270_ps = d3q270*1e12
let duty_in_pct = hin/pin*100
let duty_lane3_pct = h3/p3*100
let spine_ma = -ispine*1000
print lane0_ps lane1_ps lane2_ps lane3_ps lane3_fall_ps lane3_rise_fall_ps
print lane3_90_ps lane3_180_ps lane3_270_ps duty_in_pct duty_lane3_pct spine_ma
.endc
.end
