div8_tspc testbench: divide ratio, decode settling after the rising ck edge, current, tt 500 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param period=2n
.temp 25
.include ../../ip/retime_dff.spice
.include ../../ip/div8_tspc.spice

vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
vss vss 0 0

* ckdiv: pulse through 50 ohm into a copy of ref_buf's divider-branch driver
vck src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
rck src drv 50
xdn ck drv vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdp ck drv vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

xdiv ck dclk dhold dwin vdiv vss div8_tspc

* real next stage: the three retime flops and their loads
xrclk dclk vdd ck clk_logic vdd vss retime_dff
xrhold dhold vdd ck hold_en vdd vss retime_dff
xrwin dwin vdd ck win vdd vss retime_dff
cclk clk_logic 0 5f
cwin win 0 40f

.control
set num_threads=1
tran 5p 80n 0 10p

* count 7 to 0 (full ripple): dclk rises
meas tran tclk when v(dclk)=0.9 rise=1 from=30n
meas tran tclk2 when v(dclk)=0.9 rise=1 from=$&tclk
let from = tclk - 0.95n
meas tran tck0 when v(ck)=0.9 rise=1 from=$&from

* count 3 to 4 (full ripple): the last dwin rise before the falling edge that opens win
meas tran twin when v(win)=0.9 rise=1 from=30n
let from = twin - 0.9n
meas tran tfall when v(ck)=0.9 fall=1 from=$&from
let from = tfall - 1n
meas tran tck4 when v(ck)=0.9 rise=1 from=$&from
meas tran tdwin when v(dwin)=0.9 rise=last from=$&tck4 to=$&tfall

meas tran idiv avg i(vdiv) from=32n to=64n

let cycle = 2n
let div_ratio = (tclk2 - tclk) / cycle
let dclk_settle_ps = (tclk - tck0) * 1e12
let dwin_settle_ps = (tdwin - tck4) * 1e12
let div_current_ua = -idiv * 1e6
echo "div_ratio = $&div_ratio"
echo "dclk_settle_ps = $&dclk_settle_ps"
echo "dwin_settle_ps = $&dwin_settle_ps"
echo "div_current_ua = $&div_current_ua"
.endc
.end
