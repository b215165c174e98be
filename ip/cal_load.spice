* yucquadspine cal_load: switched load on the detector clock branch, for step-up calibration

.subckt cal_load node en vline vss

* enable
* enb falls through a weak long nfet, and the pfet from g back to enb carries g's rise back onto
* it, so g rises over about 0.3 ns. Switched on at once while node was high, the cells pulled
* node down to about 1.0 V, close to the out_stage's threshold.
* 0.42/2: weak pull-down, about 0.4 to 1 ns before g starts to rise
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* min: switching off needs no care
xenb_p enb en vline vline sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1 x 1 um, about 8 fF from g to enb while g is low
xmiller enb g enb vline sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.68: holds g within 0.2 V of vline against the switches' channels on every node edge
xg_p g enb vline vline sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* min: holds the switches off
xg_n g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* three cells: lvt switch, nfet gate capacitor, and a clamp that holds the capacitor at 0 V while off
* The switch is lvt and 4 um so that it passes the rising edge up to the crossing at every
* corner. A 1 um switch hid the capacitor most at ss, and the delay's ratio to the coarse step
* then varied 1.32 times over tt, ss and ff at -40 and 125 C, against 1.21 with these.
* 4 x 2 um capacitor: three cells make 1.7 to 2.1 coarse steps
xs0 node g c0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc0 vss c0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd0 c0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1 node g c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 vss c1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1 c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 node g c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 vss c2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 c2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cal_load
