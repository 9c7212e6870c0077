* bank: register bank of one processing element

.subckt bank vdd vss iref icode vout en0 en1 en2 en3 b0 b1 b2 b3 sc0 sc1 sc2 sc3
+ sf0 sf1 sf2 sf3 sr0 sr1 sr2 sr3 ld rd ron
xbias iref vbp vcasp vcasn vref vbr vcasn_ref vdd vss bias_gen
xinput icode xin ld vbr vcasp vdd vss input_cell
xcore xin xrd en0 en1 en2 en3 b0 b1 b2 b3 sc0 sc1 sc2 sc3 sf0 sf1 sf2 sf3
+ sr0 sr1 sr2 sr3 ld rd vbp vcasp vcasn vref vdd vss core
xread xrd vout vbr vcasn vcasp ron vdd vss readout
.ends bank
