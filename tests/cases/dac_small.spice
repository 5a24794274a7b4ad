* ------------------------------------------------------------------------------
* dac_small.spice   a dac subcircuit with few units, for the netlist reader
* ------------------------------------------------------------------------------
* Every control line drives one unit, except CTLP16 and CTLP15 (three each),
* CTLN14 (two) and CTLN3 (none, its half is missing). Side N has two
* terminations. A MOSFET of another subcircuit shares a control name.

.subckt other A CTLP16 VSS
XM1 A CTLP16 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends other

.SUBCKT dac TOPP TOPN
+ CTLP16 CTLP15 CTLP14 CTLP13 CTLP12 CTLP11 CTLP10 CTLP9 CTLP8 CTLP7 CTLP6 CTLP5 CTLP4 CTLP3 CTLP2 CTLP1 CTLP0
+ CTLN16 CTLN15 CTLN14 CTLN13 CTLN12 CTLN11 CTLN10 CTLN9 CTLN8 CTLN7 CTLN6 CTLN5 CTLN4 CTLN3 CTLN2 CTLN1 CTLN0
+ VREF VSS

* side P drivers
XMPP16 BOTP16 CTLP16 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP16 BOTP16 CTLP16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP15 BOTP15 CTLP15 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP15 BOTP15 CTLP15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP14 BOTP14 CTLP14 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP14 BOTP14 CTLP14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP13 BOTP13 CTLP13 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP13 BOTP13 CTLP13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP12 BOTP12 CTLP12 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP12 BOTP12 CTLP12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP11 BOTP11 CTLP11 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP11 BOTP11 CTLP11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP10 BOTP10 CTLP10 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP10 BOTP10 CTLP10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP9 BOTP9 CTLP9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP9 BOTP9 CTLP9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP8 BOTP8 CTLP8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP8 BOTP8 CTLP8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP7 BOTP7 CTLP7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP7 BOTP7 CTLP7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP6 BOTP6 CTLP6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP6 BOTP6 CTLP6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP5 BOTP5 CTLP5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP5 BOTP5 CTLP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP4 BOTP4 CTLP4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP4 BOTP4 CTLP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP3 BOTP3 CTLP3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP3 BOTP3 CTLP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP2 BOTP2 CTLP2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP2 BOTP2 CTLP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP1 BOTP1 CTLP1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP1 BOTP1 CTLP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPP0 BOTP0 CTLP0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNP0 BOTP0 CTLP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* side P units
XCP16_0 TOPP BOTP16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP16_1 TOPP BOTP16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP16_2 TOPP BOTP16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP15_0 TOPP BOTP15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP15_1 TOPP BOTP15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP15_2 TOPP BOTP15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP14_0 TOPP BOTP14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP13_0 TOPP BOTP13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP12_0 TOPP BOTP12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP11_0 TOPP BOTP11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP10_0 TOPP BOTP10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP9_0 TOPP BOTP9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP8_0 TOPP BOTP8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP7_0 TOPP BOTP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP6_0 TOPP BOTP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_0 TOPP BOTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_0 TOPP BOTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_0 TOPP BOTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_0 TOPP BOTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP1_0 TOPP BOTP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP0_0 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCPT0 TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* side N drivers
XMPN16 BOTN16 CTLN16 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN16 BOTN16 CTLN16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN15 BOTN15 CTLN15 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN15 BOTN15 CTLN15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN14 BOTN14 CTLN14 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN14 BOTN14 CTLN14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN13 BOTN13 CTLN13 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN13 BOTN13 CTLN13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN12 BOTN12 CTLN12 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN12 BOTN12 CTLN12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN11 BOTN11 CTLN11 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN11 BOTN11 CTLN11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN10 BOTN10 CTLN10 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN10 BOTN10 CTLN10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN9 BOTN9 CTLN9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN9 BOTN9 CTLN9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN8 BOTN8 CTLN8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN8 BOTN8 CTLN8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN7 BOTN7 CTLN7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN7 BOTN7 CTLN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN6 BOTN6 CTLN6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN6 BOTN6 CTLN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN5 BOTN5 CTLN5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN5 BOTN5 CTLN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN4 BOTN4 CTLN4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN4 BOTN4 CTLN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN3 BOTN3 CTLN3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN3 BOTN3 CTLN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN2 BOTN2 CTLN2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN2 BOTN2 CTLN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN1 BOTN1 CTLN1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN1 BOTN1 CTLN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN0 BOTN0 CTLN0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
+ ad=0.16 as=0.16 pd=1.68 ps=1.68
XMNN0 BOTN0 CTLN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* side N units
XCN16_0 TOPN BOTN16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN15_0 TOPN BOTN15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN14_0 TOPN BOTN14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN14_1 TOPN BOTN14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN13_0 TOPN BOTN13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN12_0 TOPN BOTN12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN11_0 TOPN BOTN11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN10_0 TOPN BOTN10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN9_0 TOPN BOTN9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN8_0 TOPN BOTN8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN7_0 TOPN BOTN7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN6_0 TOPN BOTN6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_0 TOPN BOTN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_0 TOPN BOTN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN2_0 TOPN BOTN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN1_0 TOPN BOTN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN0_0 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCNT0 TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCNT1 TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ENDS dac
