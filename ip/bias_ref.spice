* yucquadspine bias_ref: vref divider, line-supply filter, reference-activity detector
.subckt bias_ref vdd vddl vline vref ckref ref_ok vss

* vref divider
* 2 kohm/sq at the 0.69 um drawn width, about 95 kohm each: 9.5 uA, equal halves track over corners
xrtop vdd vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=30
xrbot vref vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=30
* 3.9 pF: holds the sense amplifier's kick to a few mV
xcref vss vref vss vss sky130_fd_pr__nfet_01v8 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58

* line-supply filter
* 48 ohm/sq poly, 20 ohm: 24 mV at the line's 1.2 mA; 20 um wide for the current
xrline vddl vline sky130_fd_pr__res_generic_po w=20 l=8.3
* 100 x 15.7 pF of gate, 0.2 mm2, with two MIM layers stacked over it: 2.4 nF, so the corner
* stays near 4 MHz at ff and -40 C, where the resistor and the MIM are lowest
xcline0 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline1 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline2 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline3 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline4 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline5 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline6 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline7 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline8 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline9 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline10 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline11 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline12 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline13 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline14 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline15 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline16 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline17 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline18 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline19 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline20 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline21 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline22 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline23 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline24 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline25 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline26 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline27 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline28 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline29 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline30 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline31 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline32 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline33 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline34 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline35 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline36 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline37 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline38 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline39 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline40 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline41 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline42 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline43 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline44 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline45 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline46 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline47 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline48 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline49 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline50 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline51 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline52 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline53 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline54 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline55 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline56 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline57 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline58 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline59 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline60 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline61 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline62 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline63 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline64 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline65 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline66 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline67 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline68 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline69 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline70 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline71 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline72 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline73 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline74 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline75 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline76 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline77 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline78 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline79 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline80 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline81 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline82 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline83 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline84 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline85 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline86 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline87 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline88 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline89 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline90 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline91 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline92 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline93 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline94 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline95 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline96 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline97 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline98 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
xcline99 vss vline vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29.0 as=29.0 pd=200.58 ps=200.58
* 8 pF each, over two gate rows
xcmim0 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim1 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim2 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim3 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim4 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim5 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim6 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim7 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim8 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim9 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim10 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim11 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim12 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim13 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim14 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim15 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim16 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim17 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim18 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim19 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim20 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim21 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim22 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim23 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim24 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim25 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim26 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim27 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim28 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim29 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim30 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim31 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim32 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim33 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim34 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim35 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim36 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim37 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim38 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim39 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim40 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim41 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim42 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim43 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim44 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim45 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim46 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim47 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim48 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmim49 vline vss sky130_fd_pr__cap_mim_m3_1 w=100 l=40
xcmimt0 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt1 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt2 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt3 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt4 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt5 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt6 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt7 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt8 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt9 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt10 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt11 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt12 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt13 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt14 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt15 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt16 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt17 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt18 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt19 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt20 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt21 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt22 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt23 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt24 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt25 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt26 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt27 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt28 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt29 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt30 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt31 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt32 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt33 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt34 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt35 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt36 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt37 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt38 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt39 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt40 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt41 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt42 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt43 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt44 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt45 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt46 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt47 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt48 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40
xcmimt49 vline vss sky130_fd_pr__cap_mim_m3_2 w=100 l=40

* activity detector input
* unit inverter: about 2 fF on ckref
xna ea ckref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa ea ckref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge delay chain
* long channels stretch each edge pulse to a few hundred ps
xnd1 e1 ea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1 e1 ea vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd2 e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd3 e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd4 e4 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 e4 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd5 e5 e4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 e5 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pump: two series pfet pairs, each on for a few stage delays after one edge of ea
* falling ea: ea and e5 both low for five stage delays
xpf1 pf ea vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf2 hold e5 pf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* rising ea: e1 and e4 both low for three stage delays
xpr1 pr e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 hold e4 pr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold node and leak
* 225 kohm with about 200 fF: hold decays below the trigger about 45 ns after the last edge
xrleak hold vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=71
xchold vss hold vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* schmitt trigger
* hysteresis keeps the slow hold ramp from chattering ref_ok
xsn1 sn hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 st hold sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 vdd st sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1 sp hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 st hold sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 vss st sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
* 2x unit: drives the logic's input and its wire
xno ref_ok st vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpo ref_ok st vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bias_ref
