pd_strongarm testbench: decision time and power with a real tap edge 100 ps from the clock, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vline=1.77
.temp 25
.include ../../ip/pd_strongarm.spice
.include ../../ip/out_stage.spice

* supplies, the detector on its own source for the power figure
vvdd vdd 0 {vdd}
vvline vline 0 {vline}
vdut vdd_pd 0 {vdd}

* clock: 500 MHz through 100 ohm into an out_stage, as the detector branch
vck cksrc 0 pulse(0 {vline} 0.975n 50p 50p 950p 2n)
rck cksrc ckin 100
xck ckin clk vline 0 out_stage
cwck clk 0 25f

* data: a 250 MHz tap, so the detector sees high then low, 100 ps either side of the clock edge
vdat dsrc 0 pulse(0 {vline} 0.875n 50p 50p 1.95n 4n)
rdat dsrc din 100
xdat din inp vline 0 out_stage
cwdat inp 0 25f

* vref: kit poly divider and MOS decoupling
xrtop vdd vref 0 sky130_fd_pr__res_high_po w=0.35 l=10
xrbot vref 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcref 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

xdut clk inp vref q qb vdd_pd 0 pd_strongarm
cq q 0 3f
cqb qb 0 1f

.control
set num_threads=1
tran 5p 11n
meas tran t_ckr when v(clk)=0.885 rise=1 td=4.5n
meas tran t_qr when v(q)=0.9 rise=1 td=4.5n
meas tran t_ckf when v(clk)=0.885 rise=1 td=6.5n
meas tran t_qf when v(q)=0.9 fall=1 td=6.5n
meas tran i_pd avg i(vdut) from=3n to=11n
meas tran v_ref avg v(vref) from=3n to=11n
let decision_rise_ps = (t_qr - t_ckr)*1e12
let decision_fall_ps = (t_qf - t_ckf)*1e12
let pd_power_uw = -i_pd*1.8e6
let vref_v = v_ref
print decision_rise_ps decision_fall_ps pd_power_uw vref_v
.endc
.end
