bias_ref line-supply filter: corner and 10 MHz gain
* The reference is held low; the line's own capacitance on vline (a few pF) is left out against
* the filter's 2.4 nF.

vdd vdd 0 {vdd}
vddl vddl 0 dc {vdd} ac 1
vss vss 0 0
vck ckref 0 0

xdut vdd vddl vline vref ckref ref_ok vss bias_ref

.control
set num_threads=1
ac dec 40 1e5 1e9
meas ac corner_hz when vdb(vline)=-3.0103
meas ac gain_10mhz find vm(vline) at=10e6
let filter_corner_mhz = corner_hz/1e6
print filter_corner_mhz
.endc
.end
