seg_register block testbench, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.include ../../ip/seg_register.spice

* logic-side buffer on vdd, or the first clock stage on vline (2x min)
.subckt tb_inv in out pwr vss
xp out in pwr pwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* clk driver (5x min: a segment output stage)
.subckt tb_drv in out pwr vss
xp out in pwr pwr sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
.ends

* supplies, the register alone on vreg
vdd vdd 0 1.8
vline vline 0 1.77
vreg vreg 0 1.77

* clk at 500 MHz, stopped high 28.6 to 33.6 ns and low after 43.6 ns
vck ckx 0 pwl(
+ 0n 0 0.5n 0 0.6n 1.77 1.5n 1.77 1.6n 0 2.5n 0
+ 2.6n 1.77 3.5n 1.77 3.6n 0 4.5n 0 4.6n 1.77 5.5n 1.77
+ 5.6n 0 6.5n 0 6.6n 1.77 7.5n 1.77 7.6n 0 8.5n 0
+ 8.6n 1.77 9.5n 1.77 9.6n 0 10.5n 0 10.6n 1.77 11.5n 1.77
+ 11.6n 0 12.5n 0 12.6n 1.77 13.5n 1.77 13.6n 0 14.5n 0
+ 14.6n 1.77 15.5n 1.77 15.6n 0 16.5n 0 16.6n 1.77 17.5n 1.77
+ 17.6n 0 18.5n 0 18.6n 1.77 19.5n 1.77 19.6n 0 20.5n 0
+ 20.6n 1.77 21.5n 1.77 21.6n 0 22.5n 0 22.6n 1.77 23.5n 1.77
+ 23.6n 0 24.5n 0 24.6n 1.77 25.5n 1.77 25.6n 0 26.5n 0
+ 26.6n 1.77 27.5n 1.77 27.6n 0 28.5n 0 28.6n 1.77 33.5n 1.77
+ 33.6n 0 34.5n 0 34.6n 1.77 35.5n 1.77 35.6n 0 36.5n 0
+ 36.6n 1.77 37.5n 1.77 37.6n 0 38.5n 0 38.6n 1.77 39.5n 1.77
+ 39.6n 0 40.5n 0 40.6n 1.77 41.5n 1.77 41.6n 0 42.5n 0
+ 42.6n 1.77 43.5n 1.77 43.6n 0
+ )
rck ckx cks 100
xck1 cks ckb vline 0 tb_inv
xck2 ckb clk vline 0 tb_drv
* wire estimate: 20 um from the output stage
cck clk 0 5f

* window open 6.1 to 10.1, 18.1 to 22.1 and 38.1 to 42.1 ns (the source is inverted)
vwin winx 0 pwl(
+ 0n 1.8 6.1n 1.8 6.2n 0 10.1n 0 10.2n 1.8 18.1n 1.8
+ 18.2n 0 22.1n 0 22.2n 1.8 38.1n 1.8 38.2n 0 42.1n 0
+ 42.2n 1.8
+ )
rwin winx wins 100
xwin wins win vdd 0 tb_inv

* rst_n low to 1.2 ns, 30 to 31 ns with clk stopped high, 45 to 46 ns with clk stopped low
vrst rstx 0 pwl(
+ 0n 1.8 1.2n 1.8 1.3n 0 30n 0 30.1n 1.8 31n 1.8
+ 31.1n 0 45n 0 45.1n 1.8 46n 1.8 46.1n 0
+ )
rrst rstx rsts 100
xrst rsts rst_n vdd 0 tb_inv

* codes A (coarse 3, fine 31) at 2 ns, B (coarse 4, fine 32) at 12 ns, C (coarse 7, fine 42) at 28 ns
vp111 p111 0 pwl(
+ 0n 1.8 2n 1.8 2.1n 0 12n 0 12.1n 0 28n 0
+ 28.1n 0
+ )
vp011 p011 0 pwl(
+ 0n 1.8 2n 1.8 2.1n 1.8 12n 1.8 12.1n 0 28n 0
+ 28.1n 0
+ )
vp001 p001 0 pwl(
+ 0n 1.8 2n 1.8 2.1n 1.8 12n 1.8 12.1n 1.8 28n 1.8
+ 28.1n 0
+ )
vp100 p100 0 pwl(
+ 0n 1.8 2n 1.8 2.1n 0 12n 0 12.1n 1.8 28n 1.8
+ 28.1n 1.8
+ )
vp101 p101 0 pwl(
+ 0n 1.8 2n 1.8 2.1n 0 12n 0 12.1n 1.8 28n 1.8
+ 28.1n 0
+ )
rdth1 p111 sdth1 100
xdth1 sdth1 dth1 vdd 0 tb_inv
rdth2 p111 sdth2 100
xdth2 sdth2 dth2 vdd 0 tb_inv
rdth3 p111 sdth3 100
xdth3 sdth3 dth3 vdd 0 tb_inv
rdth4 p011 sdth4 100
xdth4 sdth4 dth4 vdd 0 tb_inv
rdth5 p001 sdth5 100
xdth5 sdth5 dth5 vdd 0 tb_inv
rdth6 p001 sdth6 100
xdth6 sdth6 dth6 vdd 0 tb_inv
rdth7 p001 sdth7 100
xdth7 sdth7 dth7 vdd 0 tb_inv
rdf0 p100 sdf0 100
xdf0 sdf0 df0 vdd 0 tb_inv
rdf1 p101 sdf1 100
xdf1 sdf1 df1 vdd 0 tb_inv
rdf2 p100 sdf2 100
xdf2 sdf2 df2 vdd 0 tb_inv
rdf3 p101 sdf3 100
xdf3 sdf3 df3 vdd 0 tb_inv
rdf4 p100 sdf4 100
xdf4 sdf4 df4 vdd 0 tb_inv
rdf5 p011 sdf5 100
xdf5 sdf5 df5 vdd 0 tb_inv

xreg clk win rst_n dth1 dth2 dth3 dth4 dth5 dth6 dth7 df0 df1 df2 df3 df4 df5 th1 th2 th3 th4 th5 th6 th7 f0 f1 f2 f3 f4 f5 vreg 0 seg_register

* tap_mux decode and enable gates (th1 also drives tap 0's enable pfet, th4 a hold, th7 tap 7's
* enable nfet), fine_load switch gates halving from 30 fF on f5
cth1 th1 0 10f
cth2 th2 0 6f
cth3 th3 0 6f
cth4 th4 0 8f
cth5 th5 0 6f
cth6 th6 0 6f
cth7 th7 0 7f
cf0 f0 0 2f
cf1 f1 0 2f
cf2 f2 0 4f
cf3 f3 0 7.5f
cf4 f4 0 15f
cf5 f5 0 30f

.control
set num_threads=1
tran 20p 48n
let vh = 0.885
let tw = (v(th1) gt vh) + 2*(v(th2) gt vh) + 4*(v(th3) gt vh) + 8*(v(th4) gt vh) + 16*(v(th5) gt vh) + 32*(v(th6) gt vh) + 64*(v(th7) gt vh)
let fw = (v(f0) gt vh) + 2*(v(f1) gt vh) + 4*(v(f2) gt vh) + 8*(v(f3) gt vh) + 16*(v(f4) gt vh) + 32*(v(f5) gt vh)

* code read-back around every window and reset
let bad = 0
meas tran tw0 find tw at=5.5n
meas tran fw0 find fw at=5.5n
if tw0 ne 0 or fw0 ne 0
  echo "failed: A waiting, window closed at 5.5 ns, th word $&tw0, fine $&fw0"
  let bad = bad + 1
end
meas tran tw1 find tw at=11.5n
meas tran fw1 find fw at=11.5n
if tw1 ne 7 or fw1 ne 31
  echo "failed: A loaded at 11.5 ns, th word $&tw1, fine $&fw1"
  let bad = bad + 1
end
meas tran tw2 find tw at=17.5n
meas tran fw2 find fw at=17.5n
if tw2 ne 7 or fw2 ne 31
  echo "failed: B waiting at 17.5 ns, th word $&tw2, fine $&fw2"
  let bad = bad + 1
end
meas tran tw3 find tw at=23.5n
meas tran fw3 find fw at=23.5n
if tw3 ne 15 or fw3 ne 32
  echo "failed: B loaded at 23.5 ns, th word $&tw3, fine $&fw3"
  let bad = bad + 1
end
meas tran tw4 find tw at=29.5n
meas tran fw4 find fw at=29.5n
if tw4 ne 15 or fw4 ne 32
  echo "failed: C waiting, clk stopped high at 29.5 ns, th word $&tw4, fine $&fw4"
  let bad = bad + 1
end
meas tran tw5 find tw at=32n
meas tran fw5 find fw at=32n
if tw5 ne 0 or fw5 ne 0
  echo "failed: reset, clk stopped high at 32 ns, th word $&tw5, fine $&fw5"
  let bad = bad + 1
end
meas tran tw6 find tw at=37.5n
meas tran fw6 find fw at=37.5n
if tw6 ne 0 or fw6 ne 0
  echo "failed: clk running, window closed at 37.5 ns, th word $&tw6, fine $&fw6"
  let bad = bad + 1
end
meas tran tw7 find tw at=43n
meas tran fw7 find fw at=43n
if tw7 ne 127 or fw7 ne 42
  echo "failed: C loaded at 43 ns, th word $&tw7, fine $&fw7"
  let bad = bad + 1
end
meas tran tw8 find tw at=44.5n
meas tran fw8 find fw at=44.5n
if tw8 ne 127 or fw8 ne 42
  echo "failed: clk stopped low at 44.5 ns, th word $&tw8, fine $&fw8"
  let bad = bad + 1
end
meas tran tw9 find tw at=47n
meas tran fw9 find fw at=47n
if tw9 ne 0 or fw9 ne 0
  echo "failed: reset, clk stopped low at 47 ns, th word $&tw9, fine $&fw9"
  let bad = bad + 1
end
echo "read_back_failures = $&bad"

* clk to output on the second window's first edge, and none before it
meas tran tck when v(clk)=0.885 rise=1 td=18n
meas tran tth when v(th4)=0.885 rise=1 td=12n
meas tran tf5 when v(f5)=0.885 rise=1 td=12n
meas tran tf4 when v(f4)=0.885 fall=1 td=12n
let dth = (tth - tck)*1e12
let df5 = (tf5 - tck)*1e12
let df4 = (tf4 - tck)*1e12
let edge_bad = (dth lt 0) + (df5 lt 0) + (df4 lt 0) + (dth gt 1000) + (df5 gt 1000) + (df4 gt 1000)
echo "clk_to_q_th_ps = $&dth"
echo "clk_to_q_f5_rise_ps = $&df5"
echo "clk_to_q_f4_fall_ps = $&df4"
echo "edge_check_failures = $&edge_bad"

* reset with clk stopped high
meas tran trs when v(rst_n)=0.9 fall=1 td=29n
meas tran trq when v(f5)=0.885 fall=1 td=29n
let drq = (trq - trs)*1e12
echo "rst_to_q_ps = $&drq"

* supply current over one 16 ns logic cycle with one load, and idle with clk running
meas tran iload avg i(vreg) from=12n to=28n
meas tran iidle avg i(vreg) from=11n to=17n
let ua = -iload*1e6
let uai = -iidle*1e6
echo "supply_current_ua = $&ua"
echo "idle_current_ua = $&uai"

* win setup to the 4.6 ns clk edge, by bisection on the window's opening
* A word between 0 and the full code means a runt gated clock loaded part of the code.
* Each tran starts a new plot, so the bisection state is kept in variables.
set early = 3.6e-9
set late = 4.8e-9
set partial = 0
repeat 7
  let mid = ($early + $late)/2
  let mid2 = mid + 100p
  set trial = "$&mid"
  alter @vwin[pwl] = [ 0 1.8 $&mid 1.8 $&mid2 0 5.5n 0 5.6n 1.8 ]
  tran 20p 6.4n
  let sw = (v(th1) gt 0.885) + 2*(v(th2) gt 0.885) + 4*(v(th3) gt 0.885) + 8*(v(th4) gt 0.885)
  let sf = (v(f0) gt 0.885) + 2*(v(f1) gt 0.885) + 4*(v(f2) gt 0.885) + 8*(v(f3) gt 0.885) + 16*(v(f4) gt 0.885) + 32*(v(f5) gt 0.885)
  meas tran swa find sw at=6.3n
  meas tran sfa find sf at=6.3n
  if swa eq 7 and sfa eq 31
    set early = $trial
  else
    set late = $trial
    if swa ne 0 or sfa ne 0
      let count = $partial + 1
      set partial = "$&count"
    end
  end
end
let start = $early
let start2 = start + 100p
alter @vwin[pwl] = [ 0 1.8 $&start 1.8 $&start2 0 5.5n 0 5.6n 1.8 ]
tran 20p 6.4n
meas tran sck when v(clk)=0.885 rise=1 td=4n
meas tran swin when v(win)=0.9 rise=1
let setup_ps = (sck - swin)*1e12
echo "win_setup_ps = $&setup_ps"
echo "win_partial_loads = $partial"
.endc
.end
