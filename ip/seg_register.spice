* seg_register: segment code register with latch-based clock gate, on vdd
* The register and its clock gate draw from vdd, not from the line's filtered vline. On vline a
* load window took 3 to 5 pC through the 16 to 25 ohm filter: vline dipped about 3 mV at every
* window and the 360 deg tap followed, 7 ps pp at tt and 15 at ss at the logic rate. The outputs
* now swing to vdd, above vline, which holds the mux and fine-load switches harder off or on. The
* gate's clock is the segment's output, a vline-level edge; its first inverter sees at most
* vdd - vline (under 50 mV) on its pfet while the output is high.
*
* Preset state for .ic, with b the bit (vdd for 1, 0 for 0) and <bit> one of th1 .. th7, f0 .. f5:
* xb_<bit>.m = b, xb_<bit>.mb = not b, xb_<bit>.sb = not b, and the output net itself = b.
* From a segment deck these read v(xseg.xreg.xb_th3.sb) and so on. xgate.l = 0 leaves the flops
* unclocked until the window opens.

.subckt seg_register_bit d q ck ckb rst_n vdd vss

* master, transparent while ck low (min: drives one gate)
xtm_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm_p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master NAND, rst_n low forces mb high (the stored 0)
* 2x min: charges the output inverter's gate through the slave TG
xmb_p1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb_p2 mb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb_n1 mb m mbx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb_n2 mbx rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master keeper, closed while ck high
* L = 0.5 um: weak, so the input TG wins during the gclk/gclkb overlap
xmf_p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtk_n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtk_p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, transparent while ck high (2x min: charges the output inverter's 5.9 um of gate; at
* minimum the drawn sb rose 190 ps after gclkb fell, at ss and 125 C)
xts_n mb ck sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts_p mb ckb sb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter (8x/6x min, drawn as three fingers): a bit drives up to 30 fF of fine_load gate,
* and the drawn f3 to f5 carry 40 fF of wire across the register and the fine decode besides. At
* 4x/2x min a falling f5 settled 0.35 ns after the slave at ss and 125 C, after the falling edge
* had reached the mux. The nfet is low-threshold: at ss and -40 C a standard one left f5 at 17% of
* vdd when the falling edge reached the mux after a load from (2, 63) to (3, 0).
xq_p q sb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xq_n q sb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* slave keeper, closed while ck low (L = 0.5 um: weak, loses to the slave TG and to the reset pfet)
xqf_p qf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqf_n qf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq_n qf ckb sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtq_p qf ck sb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave reset: pulls sb high against the weak keeper while ck is low; the master NAND does it
* through the slave TG while ck is high (2x min)
xrs sb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends seg_register_bit

.subckt seg_register_gate clk win gclk gclkb vdd vss

* clk complement (min: keeps the tap load small)
xcb_p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb_n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable latch, transparent while clk low (min)
xtl_n win clkb l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl_p win clk l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb_p lb l vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb_n lb l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n en lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtf_n en clk l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtf_p en clkb l vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk and en (8x min: drives the gclk drivers and the gclkb predriver, 25 um of gate, and in the
* drawing 14 fF of wire; at 4x min gn fell 170 ps after the output edge at ss and 125 C)
xg_p1 gn clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xg_p2 gn en vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xg_n1 gn clk gx vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xg_n2 gx en vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* gated clock pair, about 110 fF a phase in the drawing with 13 bits' gates
* 13.44/6.72: at 10.08/5.04 the drawn gclk rose 330 ps after the segment's output edge at ss and
* 125 C (230 ps on the schematic with its wire estimate)
xgk_p gclk gn vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xgk_n gclk gn vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* gclkb has its own predriver. Driven from gclk it fell 520 ps after the output edge at ss and
* 125 C, and the slave gate's pfet then held every rising sb back. 8x/4x min: at 4x/2x the drawn
* gnb (9 fF of wire and 15 um of driver gates) rose 200 ps after gn fell, at ss and 125 C.
xgp_p gnb gn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgp_n gnb gn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgb_p gclkb gnb vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xgb_n gclkb gnb vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends seg_register_gate

.subckt seg_register clk win rst_n dth1 dth2 dth3 dth4 dth5 dth6 dth7
+ df0 df1 df2 df3 df4 df5 th1 th2 th3 th4 th5 th6 th7 f0 f1 f2 f3 f4 f5 vdd vss

xgate clk win gclk gclkb vdd vss seg_register_gate

* coarse thermometer
xb_th1 dth1 th1 gclk gclkb rst_n vdd vss seg_register_bit
xb_th2 dth2 th2 gclk gclkb rst_n vdd vss seg_register_bit
xb_th3 dth3 th3 gclk gclkb rst_n vdd vss seg_register_bit
xb_th4 dth4 th4 gclk gclkb rst_n vdd vss seg_register_bit
xb_th5 dth5 th5 gclk gclkb rst_n vdd vss seg_register_bit
xb_th6 dth6 th6 gclk gclkb rst_n vdd vss seg_register_bit
xb_th7 dth7 th7 gclk gclkb rst_n vdd vss seg_register_bit

* fine code
xb_f0 df0 f0 gclk gclkb rst_n vdd vss seg_register_bit
xb_f1 df1 f1 gclk gclkb rst_n vdd vss seg_register_bit
xb_f2 df2 f2 gclk gclkb rst_n vdd vss seg_register_bit
xb_f3 df3 f3 gclk gclkb rst_n vdd vss seg_register_bit
xb_f4 df4 f4 gclk gclkb rst_n vdd vss seg_register_bit
xb_f5 df5 f5 gclk gclkb rst_n vdd vss seg_register_bit
.ends seg_register
