bias_ref testbench: vref, line filter, reference-activity detector
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/bias_ref.spice
.include ../../ip/pd_strongarm.spice

vdd vdd 0 {vdd}
vddl vddl 0 dc {vdd} ac 1
vss vss 0 0

* reference: toggles 0-200 ns, stops with ckref high, returns 400-600 ns, then stops low
vrefa src1 0 pulse(0 {vdd} 2n 50p 50p 950p 2n 99)
vrefb src2 src1 pulse(0 {vdd} 400n 50p 50p 950p 2n 100)
vrefc src src2 pwl(0 0 601.5n 0 601.55n {vdd})
rsrc src ckin 100
xdn ckref ckin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp ckref ckin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vdd vddl vline vref ckref ref_ok vss bias_ref

* vref's load: the detector's reference input, clocked by the same reference
xpd ckref inp vref q qb vdd vss pd_strongarm
rinp vdd inp 10k
cinp inp vss 1p

* ref_ok into the logic's input bridge: wire only
cok ref_ok vss 5f

* line load: 500 MHz switching of a MOS capacitor from vline, about 1.2 mA
xln lsw ckref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp lsw ckref vline vline sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlc1 vss lsw vss vss sky130_fd_pr__nfet_01v8 w=38 l=4 ad=11.02 as=11.02 pd=76.58 ps=76.58
xlc2 vline lsw vline vline sky130_fd_pr__pfet_01v8 w=38 l=4 ad=11.02 as=11.02 pd=76.58 ps=76.58

.control
set num_threads=1
ac dec 20 1e5 1e9
meas ac hmag find vm(vline) at=10e6
meas ac fcorner when vdb(vline)=-3.0103
let h10 = hmag
let corner_mhz = fcorner/1e6
print h10 corner_mhz

tran 40p 760n
meas tran vddavg avg v(vdd) from=100n to=200n
meas tran vrefavg avg v(vref) from=100n to=200n
meas tran vrefmax max v(vref) from=100n to=200n
meas tran vrefmin min v(vref) from=100n to=200n
meas tran iline avg i(vddl) from=100n to=200n
meas tran vlineavg avg v(vline) from=100n to=200n
meas tran tlasthi when v(ckref)=0.9 cross=last from=150n to=300n
meas tran toff1 when v(ref_ok)=0.9 fall=1 from=150n
meas tran ton1 when v(ref_ok)=0.9 rise=1 from=350n
meas tran tlastlo when v(ckref)=0.9 cross=last from=550n to=700n
meas tran toff2 when v(ref_ok)=0.9 fall=1 from=550n
meas tran okhigh min v(ref_ok) from=50n to=200n
let vref_mv_error = (vrefavg - vddavg/2)*1000
let vref_kick_mv = (vrefmax - vrefmin)*1000
let line_ma = -iline*1000
let drop_mv = (vddavg - vlineavg)*1000
let rline_ohm = (vddavg - vlineavg)/(-iline)
let drop_1p2ma_mv = rline_ohm*1.2e-3*1000
let stop_high_ns = (toff1 - tlasthi)*1e9
let stop_low_ns = (toff2 - tlastlo)*1e9
let restart_ns = (ton1 - 400n)*1e9
print vrefavg vref_mv_error vref_kick_mv line_ma drop_mv rline_ohm drop_1p2ma_mv okhigh
print stop_high_ns stop_low_ns restart_ns
.endc
.end
