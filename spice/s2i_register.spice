* s2i_register: S2I switched-current memory cell with bias-off hold
* Junction areas assume 0.29 um diffusion ends (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).

.subckt s2i_register x en sc sf sr vbp vcasp vcasn vref vdd vss

* phase drivers, minimum inverters; the first stage drives the dummies
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen3 end enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen4 end enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsc1 scb sc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc2 scb sc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsc3 scd scb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc4 scd scb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsf1 sfb sf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf2 sfb sf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsf3 sfd sfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf4 sfd sfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsr1 srb sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr2 srb sr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsr3 srd srb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr4 srd srb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cascode gates follow en: vcasn when on, vss when off (hold)
* a transmission gate, because vcasn (0.92 V) sits mid-rail
xcgn ncg end vcasn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgp ncg enb vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgd ncg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias source J = J_c + J_f, 2.5 uA
* lvt with W/L = 0.2 gives gm/ID near 3.3 and leaves 0.86 V for X at 1.62 V
xmp px vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6 ad=0.35 as=0.35 pd=2.98 ps=2.98
* wide cascode for a low Vsg, so vcasp stays above 0 V at ss; L = 1.5 for gain
xmpc x vcasp px vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* coarse memory Mc, 0.5 to 3.9 uA
* 26 kohm of degeneration brings the noise power at J_c, resistor included,
* to 0.63 of a plain lvt 1.5/3, and the full-scale gate 45 mV lower at fs_cold.
* The cascode is a regular nfet so that dc sits low enough for it to stay
* saturated when X falls to 0.38 V (fast_hot, Mc at its lowest current).
xmcc x ncg dc vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc dc gc sc_deg vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrc sc_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=25

* fine memory Mf, J_f = 0.3 uA
* a 0.15 scale copy of Mc and its resistor, so vref (its replica in bias_gen)
* follows the mid-code coarse level at every corner
xmfc x ncg df vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmf df gf sf_deg vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=1 ad=0.217 as=0.217 pd=2.08 ps=2.08
xrf sf_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=167

* gate switches with dummies on the storage side
* minimum-length lvt: 0.3 V of overdrive at a 0.75 V node at 1.62 V and
* about 0.3 fC of channel charge
xssc x scd gc vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The coarse dummy is 5/8 of the switch, not half, because the switch's
* charge does not split evenly between gc and X. The width was set on the
* extracted core with the copy and gain programs at every corner.
xdsc gc scb gc vss sky130_fd_pr__nfet_01v8_lvt w=0.525 l=0.15 ad=0.15 as=0.15 pd=1.63 ps=1.63
xssf x sfd gf vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsf gf sfb gf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssr vref srd gf vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdsr gf srb gf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick cancel for vbp and vcasp
* When en falls, xmp and xmpc drop into zero-current triode and their gates
* take charge from vbp and vcasp (vcasp moved by about 50 mV); en rising gives
* it back. These caps sit on the same lines and are inverted only while en is
* high, so at each edge their charge moves the other way.
xcn1 cancel enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 cancel enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* a third of the xmp gate at the same L, as xmp keeps about 2/3 of its channel charge in saturation
xkp cancel vbp cancel vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.93 of the xmpc gate at the same L, because xmpc runs at a low overdrive in saturation
xkc cancel vcasp cancel vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=1.5 ad=1.62 as=1.62 pd=11.78 ps=11.78

* coarse gate capacitor
* The degenerated Mc bootstraps most of its own gate capacitance, so 40 fF of
* MIM keeps the sc charge and the storage-gate leakage at the old error level.
xcgc gc vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* fine gate capacitor
* An inverted lvt NMOS sets tau_f to 111 ns at fast_hot and 124 ns at
* slow_cold. A MIM of the same value spreads tau_f by 1.34:1 over the corners,
* because its cap corners add to the spread of gm_f, and noise wants the
* shortest tau_f long while the fine residual wants the longest one short.
xcgm vss gf vss vss sky130_fd_pr__nfet_01v8_lvt w=6.35 l=6.35 ad=1.84 as=1.84 pd=13.3 ps=13.3

.ends s2i_register
