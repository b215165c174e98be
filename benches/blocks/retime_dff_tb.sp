retime_dff testbench: clock-to-q at the window and logic loads, hold with enable low, tt 500 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 25
.include ../../ip/retime_dff.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ck: pulse through 50 ohm into a copy of ref_buf's divider-branch driver; falls at 0.5 + 2k ns
vck cksrc 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rck cksrc ckdrv 50
xckn ck ckdrv vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xckp ck ckdrv vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* data and enable through 100 ohm into min inverters, changing 0.3 ns after a ck edge
* da: 4 cycles period; dc: 6 cycles period; en: high across the falling edges at 14.5 + 16k ns
vda dasrc 0 pulse({vdd} 0 1.8n 50p 50p 3.95n 8n)
rda dasrc dadrv 100
xdan da dadrv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdap da dadrv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vdc dcsrc 0 pulse({vdd} 0 1.8n 50p 50p 5.95n 12n)
rdc dcsrc dcdrv 100
xdcn dc dcdrv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdcp dc dcdrv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ven ensrc 0 pulse({vdd} 0 12.7n 50p 50p 1.95n 16n)
ren ensrc endrv 100
xenn en endrv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp en endrv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* window flop (40 fF: four seg_register win pins and wire), logic flop (5 fF), hold flop (5 fF)
xwin da vdd ck qwin vdd vss retime_dff
xlog da vdd ck qlog vdd vss retime_dff
xhold dc en ck qhold vdd vss retime_dff
cwin qwin 0 40f
clog qlog 0 5f
chold qhold 0 5f

.control
set num_threads=1
tran 5p 70n 0 10p

* da rises at 1.8 + 8k ns, so q rises at the 2.5 + 8k ns falling edge and falls at 6.5 + 8k
meas tran twr when v(qwin)=0.9 rise=1 from=18n
meas tran twf when v(qwin)=0.9 fall=1 from=18n
meas tran tlr when v(qlog)=0.9 rise=1 from=18n
meas tran tlf when v(qlog)=0.9 fall=1 from=18n
meas tran tckr when v(ck)=0.9 fall=1 from=17.6n
meas tran tckf when v(ck)=0.9 fall=1 from=21.6n

* hold flop: takes 1 at 14.5 ns, keeps it through 30.5 ns, takes 0 at 46.5 ns
meas tran hmin min v(qhold) from=15.5n to=46.4n
meas tran thf when v(qhold)=0.9 fall=1 from=40n
meas tran tckh when v(ck)=0.9 fall=1 from=46n
meas tran lmax max v(qhold) from=47.5n to=62.4n
meas tran thr when v(qhold)=0.9 rise=1 from=55n
meas tran tckl when v(ck)=0.9 fall=1 from=62n

let tcq_win_rise_ps = (twr - tckr) * 1e12
let tcq_win_fall_ps = (twf - tckf) * 1e12
let tcq_logic_rise_ps = (tlr - tckr) * 1e12
let tcq_logic_fall_ps = (tlf - tckf) * 1e12
let tcq_hold_fall_ps = (thf - tckh) * 1e12
let tcq_hold_rise_ps = (thr - tckl) * 1e12
let hold_high_droop_mv = (1.8 - hmin) * 1000
let hold_low_rise_mv = lmax * 1000
echo "tcq_win_rise_ps = $&tcq_win_rise_ps"
echo "tcq_win_fall_ps = $&tcq_win_fall_ps"
echo "tcq_logic_rise_ps = $&tcq_logic_rise_ps"
echo "tcq_logic_fall_ps = $&tcq_logic_fall_ps"
echo "tcq_hold_rise_ps = $&tcq_hold_rise_ps"
echo "tcq_hold_fall_ps = $&tcq_hold_fall_ps"
echo "hold_high_droop_mv = $&hold_high_droop_mv"
echo "hold_low_rise_mv = $&hold_low_rise_mv"
.endc
.end
