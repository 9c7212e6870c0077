* readout: cascoded NMOS diode input, PMOS cascode mirror into res_high_po

.subckt readout in vout vbr vcasn vcasp en vdd vss

* enable: cascode gates at vcasn when on, vss when off
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen3 end enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen4 end enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcgn ncg end vcasn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgp ncg enb vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgd ncg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* J_r = 3 uA, so the input accepts -FS..+FS and the diode never runs below
* about 1 uA, where the mirror compresses at fs_cold
xmj pj vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=5 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmjc in vcasp pj vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input diode, Mc's length at W/L = 0.67, so the bus stays near the register
* X level up to 4.7 uA
xmic in ncg di vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi di in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS to PMOS mirror, 1:1
xmoc pn ncg dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo dn in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pair twice as wide for 4.7 uA at the same Vsg
xmpd pm pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=6 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmpdc pn vcasp pm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpo po pn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=6 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmpoc vout vcasp po vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* kick cancel for vbr and vcasp
* When en falls, xmj and the PMOS cascodes drop into zero-current triode and
* their gates take charge from vbr and vcasp, and en rising gives it back. The
* lines recover slowly, so a read 3.2 us after a wake still saw the kick. These
* caps are inverted only while en is high, so their charge moves the other way.
xcn1 cancel enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 cancel enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* a quarter of the xmj gate, because xmj at 3 uA keeps about three quarters
* of its channel charge in saturation (4.6 fC returned at slow_cold). W is the
* minimum, so L is shorter than xmj's.
xkr cancel vbr cancel vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.27 times one cascode gate at the same L, drawn as two fingers
* The three cascodes give back 41 fC at slow_cold, 68 fC at typical and 80 fC
* at fast_hot, which no single cap follows. This one gives 48 to 61 fC and
* favours the cold corners, where the wake error was largest.
xkca cancel vcasp cancel vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=1.5 ad=1.1 as=1.1 pd=8.18 ps=8.18
xkcb cancel vcasp cancel vdd sky130_fd_pr__pfet_01v8_lvt w=3.8 l=1.5 ad=1.1 as=1.1 pd=8.18 ps=8.18

* load, about 140 kohm at 320 ohm/sq, so VOUT stays under 0.7 V, where the
* output cascode still has room at 1.62 V
xrl vout vss vss sky130_fd_pr__res_high_po w=0.35 l=140

.ends readout
