fine_load testbench: delay against the fine code, codes stepped inside one run, tt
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
xnext t0 t1 vline vline vss delay_pair

* the mux on tap 0 drives the fine node
xmux t0 t1 vss vss vss vss vss vss vss vss vss vss vss vss vss fine vline vss tap_mux

* code bits as the register drives them: an inverter on vline behind 100 ohm
.subckt bit_driver in out vline vss
xp out in vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bit_driver

* codes 0 1 2 3 4 7 8 31 32 63, two periods each, changed while the fine node is high
vf0 fs0 0 pwl(0 {vdd} 5.10n {vdd} 5.16n 0 9.10n 0 9.16n {vdd} 13.10n {vdd} 13.16n 0 17.10n 0 17.16n {vdd} 21.10n {vdd} 21.16n 0 25.10n 0 25.16n {vdd} 29.10n {vdd} 29.16n 0 33.10n 0 33.16n {vdd} 37.10n {vdd} 37.16n 0)
rf0 fs0 fr0 100
xf0 fr0 f0 vline vss bit_driver
vf1 fs1 0 pwl(0 {vdd} 5.10n {vdd} 5.16n {vdd} 9.10n {vdd} 9.16n 0 13.10n 0 13.16n 0 17.10n 0 17.16n {vdd} 21.10n {vdd} 21.16n 0 25.10n 0 25.16n {vdd} 29.10n {vdd} 29.16n 0 33.10n 0 33.16n {vdd} 37.10n {vdd} 37.16n 0)
rf1 fs1 fr1 100
xf1 fr1 f1 vline vss bit_driver
vf2 fs2 0 pwl(0 {vdd} 5.10n {vdd} 5.16n {vdd} 9.10n {vdd} 9.16n {vdd} 13.10n {vdd} 13.16n {vdd} 17.10n {vdd} 17.16n 0 21.10n 0 21.16n 0 25.10n 0 25.16n {vdd} 29.10n {vdd} 29.16n 0 33.10n 0 33.16n {vdd} 37.10n {vdd} 37.16n 0)
rf2 fs2 fr2 100
xf2 fr2 f2 vline vss bit_driver
vf3 fs3 0 pwl(0 {vdd} 5.10n {vdd} 5.16n {vdd} 9.10n {vdd} 9.16n {vdd} 13.10n {vdd} 13.16n {vdd} 17.10n {vdd} 17.16n {vdd} 21.10n {vdd} 21.16n {vdd} 25.10n {vdd} 25.16n 0 29.10n 0 29.16n 0 33.10n 0 33.16n {vdd} 37.10n {vdd} 37.16n 0)
rf3 fs3 fr3 100
xf3 fr3 f3 vline vss bit_driver
vf4 fs4 0 pwl(0 {vdd} 5.10n {vdd} 5.16n {vdd} 9.10n {vdd} 9.16n {vdd} 13.10n {vdd} 13.16n {vdd} 17.10n {vdd} 17.16n {vdd} 21.10n {vdd} 21.16n {vdd} 25.10n {vdd} 25.16n {vdd} 29.10n {vdd} 29.16n 0 33.10n 0 33.16n {vdd} 37.10n {vdd} 37.16n 0)
rf4 fs4 fr4 100
xf4 fr4 f4 vline vss bit_driver
vf5 fs5 0 pwl(0 {vdd} 5.10n {vdd} 5.16n {vdd} 9.10n {vdd} 9.16n {vdd} 13.10n {vdd} 13.16n {vdd} 17.10n {vdd} 17.16n {vdd} 21.10n {vdd} 21.16n {vdd} 25.10n {vdd} 25.16n {vdd} 29.10n {vdd} 29.16n {vdd} 33.10n {vdd} 33.16n 0 37.10n 0 37.16n 0)
rf5 fs5 fr5 100
xf5 fr5 f5 vline vss bit_driver

* device under test
xdut fine f0 f1 f2 f3 f4 f5 vdd vss fine_load
cfine fine vss 12.5f

* load: the output stage into a tap load
xout fine out vline vss out_stage
cout out vss 30f

.control
set num_threads=1
option trtol=1
tran 5p 40.5n
meas tran rise0 trig v(t0) val=0.9 rise=1 td=2.4n targ v(out) val=0.9 rise=1 td=2.4n
meas tran fall0 trig v(t0) val=0.9 fall=1 td=3.4n targ v(out) val=0.9 fall=1 td=3.4n
meas tran rise1 trig v(t0) val=0.9 rise=1 td=6.4n targ v(out) val=0.9 rise=1 td=6.4n
meas tran fall1 trig v(t0) val=0.9 fall=1 td=7.4n targ v(out) val=0.9 fall=1 td=7.4n
meas tran rise2 trig v(t0) val=0.9 rise=1 td=10.4n targ v(out) val=0.9 rise=1 td=10.4n
meas tran fall2 trig v(t0) val=0.9 fall=1 td=11.4n targ v(out) val=0.9 fall=1 td=11.4n
meas tran rise3 trig v(t0) val=0.9 rise=1 td=14.4n targ v(out) val=0.9 rise=1 td=14.4n
meas tran fall3 trig v(t0) val=0.9 fall=1 td=15.4n targ v(out) val=0.9 fall=1 td=15.4n
meas tran rise4 trig v(t0) val=0.9 rise=1 td=18.4n targ v(out) val=0.9 rise=1 td=18.4n
meas tran fall4 trig v(t0) val=0.9 fall=1 td=19.4n targ v(out) val=0.9 fall=1 td=19.4n
meas tran rise7 trig v(t0) val=0.9 rise=1 td=22.4n targ v(out) val=0.9 rise=1 td=22.4n
meas tran fall7 trig v(t0) val=0.9 fall=1 td=23.4n targ v(out) val=0.9 fall=1 td=23.4n
meas tran rise8 trig v(t0) val=0.9 rise=1 td=26.4n targ v(out) val=0.9 rise=1 td=26.4n
meas tran fall8 trig v(t0) val=0.9 fall=1 td=27.4n targ v(out) val=0.9 fall=1 td=27.4n
meas tran rise31 trig v(t0) val=0.9 rise=1 td=30.4n targ v(out) val=0.9 rise=1 td=30.4n
meas tran fall31 trig v(t0) val=0.9 fall=1 td=31.4n targ v(out) val=0.9 fall=1 td=31.4n
meas tran rise32 trig v(t0) val=0.9 rise=1 td=34.4n targ v(out) val=0.9 rise=1 td=34.4n
meas tran fall32 trig v(t0) val=0.9 fall=1 td=35.4n targ v(out) val=0.9 fall=1 td=35.4n
meas tran rise63 trig v(t0) val=0.9 rise=1 td=38.4n targ v(out) val=0.9 rise=1 td=38.4n
meas tran fall63 trig v(t0) val=0.9 fall=1 td=39.4n targ v(out) val=0.9 fall=1 td=39.4n
meas tran decode trig v(f3) val=0.9 rise=1 td=25.0n targ v(xdut.u1) val=0.9 rise=1 td=25.0n
let fine0_ps = rise0*1e12
let fine_range_ps = (rise63-rise0)*1e12
let fine_range_fall_ps = (fall63-fall0)*1e12
let mean_count_ps = (rise63-rise0)*1e12/63
let mean = (rise63-rise0)/63
let meanf = (fall63-fall0)/63
let count_0_1 = (rise1-rise0)/mean
let count_1_2 = (rise2-rise1)/mean
let count_3_4 = (rise4-rise3)/mean
let count_7_8 = (rise8-rise7)/mean
let count_31_32 = (rise32-rise31)/mean
let count_fall_1_2 = (fall2-fall1)/meanf
let count_fall_7_8 = (fall8-fall7)/meanf
let count_fall_31_32 = (fall32-fall31)/meanf
let fall_minus_rise_ps = (fall0-rise0)*1e12
let decode_ps = decode*1e12
print fine0_ps fine_range_ps fine_range_fall_ps mean_count_ps count_0_1 count_1_2 count_3_4 count_7_8 count_31_32 count_fall_1_2 count_fall_7_8 count_fall_31_32 fall_minus_rise_ps decode_ps
.endc
.end
