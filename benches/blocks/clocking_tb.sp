clocking testbench: clk_logic, hold enable and load window against the falling ckdiv edges, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param period=2n
.temp 25
.include ../../ip/retime_dff.spice
.include ../../ip/div8_tspc.spice

* the divider and the retime flops on their own sources for the current figures
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vrt vrt 0 {vdd}
vss vss 0 0

* ckdiv: 500 MHz pulse through 50 ohm into a copy of ref_buf's divider-branch driver
vck src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
rck src drv 50
xdn ckdiv drv vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdp ckdiv drv vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* detector latch output stand-in: a min inverter, changing 0.3 ns after the rising ckdiv edge,
* three cycles high and three low so the held decision changes from one logic cycle to the next
vq qsrc 0 pulse({vdd} 0 0.8n 50p 50p {3*period-50p} {6*period})
rq qsrc qdrv 100
xqn q qdrv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp q qdrv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xdiv ckdiv dclk dhold dwin vdiv vss div8_tspc
xrclk dclk vrt ckdiv clk_logic vrt vss retime_dff
xrhold dhold vrt ckdiv hold_en vrt vss retime_dff
xrwin dwin vrt ckdiv win vrt vss retime_dff
xhold q hold_en ckdiv decision vrt vss retime_dff

* loads: logic input and a standard-cell buffer; four seg_register win pins and wire
cclk clk_logic 0 5f
cwin win 0 40f
cdec decision 0 5f

.control
set num_threads=1
tran 5p 100n 0 10p

* logic cycle 0: the falling ckdiv edge that raises clk_logic
meas tran tclk when v(clk_logic)=0.9 rise=1 from=40n
let from = tclk - 0.9n
meas tran tf0 when v(ckdiv)=0.9 fall=1 from=$&from
meas tran tclkf when v(clk_logic)=0.9 fall=1 from=tclk
meas tran tclk2 when v(clk_logic)=0.9 rise=1 from=tclkf

* load window
meas tran twr when v(win)=0.9 rise=1 from=tclk
let from = twr - 0.9n
meas tran tfwr when v(ckdiv)=0.9 fall=1 from=$&from
meas tran twf when v(win)=0.9 fall=1 from=twr
let from = twf - 0.9n
meas tran tfwf when v(ckdiv)=0.9 fall=1 from=$&from

* hold enable
meas tran thr when v(hold_en)=0.9 rise=1 from=tclk
let from = thr - 0.9n
meas tran tfhr when v(ckdiv)=0.9 fall=1 from=$&from
meas tran thf when v(hold_en)=0.9 fall=1 from=thr

* hold flop: the first decision change after cycle 0
meas tran tdec when v(decision)=0.9 cross=1 from=tclk
let from = tdec - 0.9n
meas tran tfdec when v(ckdiv)=0.9 fall=1 from=$&from

* currents over two logic cycles
meas tran idiv avg i(vdiv) from=40n to=72n
meas tran irt avg i(vrt) from=40n to=72n

let cycle = 2n
let clk_delay_ps = (tclk - tf0) * 1e12
let clk_logic_period_cycles = (tclk2 - tclk) / cycle
let clk_logic_duty = (tclkf - tclk) / (tclk2 - tclk)
let win_delay_rise_ps = (twr - tfwr) * 1e12
let win_delay_fall_ps = (twf - tfwf) * 1e12
let win_open_cycle = (tfwr - tf0) / cycle
let win_width_cycles = (tfwf - tfwr) / cycle
let hold_en_delay_ps = (thr - tfhr) * 1e12
let hold_en_cycle = (tfhr - tf0) / cycle
let hold_en_width_cycles = (thf - thr) / cycle
let capture = (tfdec - tf0) / cycle
let hold_capture_cycle = capture - 8 * floor(capture / 8 + 0.01)
let hold_cq_ps = (tdec - tfdec) * 1e12
let div_current_ua = -idiv * 1e6
let retime_current_ua = -irt * 1e6
echo "clk_delay_ps = $&clk_delay_ps"
echo "clk_logic_period_cycles = $&clk_logic_period_cycles"
echo "clk_logic_duty = $&clk_logic_duty"
echo "win_delay_rise_ps = $&win_delay_rise_ps"
echo "win_delay_fall_ps = $&win_delay_fall_ps"
echo "win_open_cycle = $&win_open_cycle"
echo "win_width_cycles = $&win_width_cycles"
echo "hold_en_delay_ps = $&hold_en_delay_ps"
echo "hold_en_cycle = $&hold_en_cycle"
echo "hold_en_width_cycles = $&hold_en_width_cycles"
echo "hold_capture_cycle = $&hold_capture_cycle"
echo "hold_cq_ps = $&hold_cq_ps"
echo "div_current_ua = $&div_current_ua"
echo "retime_current_ua = $&retime_current_ua"
.endc
.end
