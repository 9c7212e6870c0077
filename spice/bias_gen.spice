* bias_gen: cascode bias lines from the 1 uA bench reference

.subckt bias_gen iref vbp vcasp vcasn vref vbr vcasn_ref vdd vss

* reference diode, the bench sources iref into it
* Each mirror carries 164 kohm in its source. The channel noise of xmn0 and
* xmn1 reaches every register source through vbp, and degeneration cuts it to
* about a third, at the cost of 0.18 V more on iref.
xmn0 iref iref s0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn0 s0 vss vss sky130_fd_pr__res_high_po w=0.35 l=164

* NMOS mirrors, long L and uncascoded so no loop runs through vcasn
xmn1 vbp iref s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn1 s1 vss vss sky130_fd_pr__res_high_po w=0.35 l=164
* less than twice the resistor, because xmn2 runs near triode at the
* slow-PMOS cold corners and vcasp must not rise there
xmn2 vcasp iref s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn2 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=240
xmn3 vbr iref s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn3 s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=164

* vbp master at 1 uA, the register source (W/L = 0.2, 2.5 uA) at 0.4 times W/L
xmp0 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmp0c vbp vcasp p0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
* 6.6 pF against gm near 3.3 uS gives tau_b of 2 us, so vbp noise is the same at write and read
xcbp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vcasp: a weak lvt diode at 0.5 uA, about 1.25 V under vdd, so the
* register source keeps about 0.65 V across it
xmpc vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpc vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* vbr for the readout source, own line so the readout never kicks vbp
xmpr pr vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmprc vbr vcasp pr vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xcbr vbr vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vref: four times Mf with its resistor and cascode, at 4 J_f = 1.2 uA
* The fourfold current makes vref recover from the first fine-gate resets after
* power-up in about 1 us rather than 4 us, at the same level.
* two L = 20 devices in series, W/L near 0.11 for 1.2 uA
xmpf pf1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
xmpf2 pf vbp pf1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=20 ad=1.28 as=1.28 pd=9.38 ps=9.38
xmpfc vref vcasp pf vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1.5 ad=1.39 as=1.39 pd=10.2 ps=10.2
xmfc vref vcasn df vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
xmf df vref sf_deg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrf sf_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=42
* 4 pF, so resetting a fine gate onto vref moves it by a few mV only
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* vcasn: a weak NMOS diode at 2 uA, fed by a quasi-floating-gate PMOS source
* whose gate a slow OTA holds to a replica of the diode
* A register that turns on takes about 37 fC from this line for its cascode
* gates and dumps it to vss when it turns off, so every turn-on a transfer
* loads the line with about 0.1 uA. With the source's current fixed by a
* replica, that load came out of the diode and moved vcasn with what the
* registers did, and a held register read back another current. The source's
* gate (qg) is held to vcasn by xcqg, so on a dip the source pulls up like a
* diode of gm/ID near 16, and the OTA sets qg's dc level so that the diode
* stays at the replica's current density whatever the load.
xmnc vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26
* six units for 2 uA at 0.083 uA/um, gm/ID near 16, 60 fF of gate
xmqn0 vcasn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn1 vcasn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn2 vcasn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn3 vcasn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn4 vcasn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn5 vcasn qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.8 pF against 60 fF of gate, so qg follows vcasn to about 93 %
xcqg qg vcasn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* replica of the diode at a quarter of its W/L and current, brought out as a
* pin for the loop bench
xmnr vcasn_ref vcasn_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half the master's W/L for 0.5 uA, two in series as L ends at 20 um
xmrs1 pq vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmrs2 vcasn_ref vbp pq vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* OTA on qg, 0.3 uA tail
* Its gm and the 0.8 pF of xcqg put the loop's unity gain near 0.4 MHz, with
* about 82 deg of margin. The tail runs just below saturation, which costs
* only dc gain (36 dB or more).
* twice xrn2 at twice xmn2's length, so xmn4 sinks half of xmn2's current (0.3 uA)
xmn4 ot iref s4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrn4 s4 vss vss sky130_fd_pr__res_high_po w=0.35 l=480
xmoa oa vcasn ot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmob qg vcasn_ref ot vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb qg oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_gen
