* bank with its phase pins held by DC sources, for small-signal analyses
* Every pin starts low; the deck raises the pins of the phase it studies.
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vsc0 sc0 0 0
vsc1 sc1 0 0
vsc2 sc2 0 0
vsc3 sc3 0 0
vsf0 sf0 0 0
vsf1 sf1 0 0
vsf2 sf2 0 0
vsf3 sf3 0 0
vsr0 sr0 0 0
vsr1 sr1 0 0
vsr2 sr2 0 0
vsr3 sr3 0 0
vld ld 0 0
vrd rd 0 0

* the bank's blocks at deck level, as in spice/bank.spice, so that probes into
* the core reach the extracted netlist's flat names too
xbias iref vbp vcasp vcasn vref vbr vcasn_ref vdd 0 bias_gen
xinput icode xin ld vbr vcasp vdd 0 input_cell
xcore xin xrd en0 en1 en2 en3 b0 b1 b2 b3 sc0 sc1 sc2 sc3 sf0 sf1 sf2 sf3
+ sr0 sr1 sr2 sr3 ld rd vbp vcasp vcasn vref vdd 0 core
xread xrd vout vbr vcasn vcasp vdd vdd 0 readout

iref 0 iref 1u
rref iref 0 10meg
cref iref 0 0.5p
rcode icode 0 10meg
ccode icode 0 0.5p
cvout vout 0 0.2p
