* input_cell: common-gate input with a standing current, cascoded 1:1 PMOS mirror onto the bus

.subckt input_cell icode out ld vbr vcasp vdd vss

* standing-current line ns, 0.33 uA from vbr
xmn1 n1 vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=20 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmn2 ns vbr n1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=20 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmnd ns ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate line vg: a replica of the common-gate device at the same current density,
* standing on about 450 kohm, so icode sits near 0.15 V at code 0 and near
* 0.1 V at full scale
xmg1 g1 vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=20 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmg2 vg vbr g1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=20 ad=0.32 as=0.32 pd=2.78 ps=2.78
* 8/1 drawn as fingers of 4/1, in the model bin of the common-gate fingers
xmgra vg vg sr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgrb vg vg sr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfix sr vss vss sky130_fd_pr__res_high_po w=0.35 l=480
* vg sees about 0.5 Mohm. Each code step couples a few fC into it from icode and dn,
* and with a small capacitance the line would come back over microseconds and
* drag icode, whose 0.5 pF then carries part of the code current. 3.3 pF keeps
* that under 1 nA.
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* input: the diode carries the code current plus about 0.6 uA
* The standing current keeps the common-gate device and the diode away from
* zero current at code 0. The mirror is kept small (W/L = 0.2 at 3.5 um2) so
* that the diode node settles with a time constant near 30 ns at 0.66 uA.
xmd pd dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmdca dn vcasp pd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdcb dn vcasp pd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcga dn vg icode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgb dn vg icode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgc dn vg icode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgd dn vg icode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/2 drawn as two fingers of the diode's 4/2: a single 8/2 falls in another
* model bin and sinks 13 % more than twice the diode
xmsa icode ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb icode ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output: the mirror copy less a replica of the standing current
* The replica sink sits under its own common-gate device, so its drain is at
* the level of icode at code 0 and the two sinks match there.
xmo po dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmoca out vcasp pc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmocb out vcasp pc vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcoa out vg so vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcob out vg so vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcoc out vg so vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcod out vg so vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsoa so ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsob so ns vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ld line
* Outside a transfer with ld high the output branch is off. The input side
* stays on, because the code current keeps flowing and would otherwise charge
* the pin capacitance and dump it into the next LOAD.
xld1 ldb ld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xld2 ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* branch switch between xmo and its cascodes
* With it open, xmo rests in zero-current triode on dn and the cascodes drop
* below threshold, so vcasp only loses their small saturation charge. We did
* not switch the cascode gates to vdd instead, because the gates would then
* bring their charge from vdd into vcasp at every ld rise and take none back
* at the fall, which no anti-phase capacitor cancels.
* lvt at 1.68/0.35 drops 8 mV at typical and 13 mV at slow_cold (code 128), so
* xmo's drain sits that much above xmd's and the cell's gain drops by 0.05 to
* 0.12 %. Every % FS figure is scaled by the cell's own full-scale read, so the
* diode side has no matching switch.
xsw po ldb pc vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94

* kick cancel for vcasp
* Inverted while ld is low, so its channel charge moves against that of the
* cascodes at both edges. It leaves under 1 mV on vcasp 87.5 ns after either
* edge at every corner, against about 3.5 mV without it at typical. At 0.42/1.5
* it overshot to about 1 mV the other way.
xkc ldb vcasp ldb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* out held at vss while ld is low, so the replica sink carries nothing and
* the bus switch opens and closes onto a known level
xdump out ldb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends input_cell
