* noise rank test case: two fingers of one device, one other device and a resistor
.subckt core x gc dc px vbp sc_deg vdd vss
X0 dc gc vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=1
X1 dc gc vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=1
X2 px vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.35 pd=2.98 as=0.35 ps=2.98 w=1.2 l=6
X3 vss sc_deg vss sky130_fd_pr__res_high_po_0p35 l=25
.ends core
