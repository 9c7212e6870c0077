* bank driven by its phase lines
* The deck sets vdd, trst (reset release), the code waveform on icode, and
* includes phase_logic.inc (the logic in d_cosim) or phase_replay.inc (the
* logic's phase lines replayed) for the digital lines dron .. den0. Slot k of
* a program starts at t0 + k 400 ns, with t0 = trst + 462.5 ns for a release
* 12.5 ns before a rising clock edge.
*
* XSPICE sets trtol to 1 for a deck with 'A' devices, and each deck sets its
* own with xtrtol, because a second .option does not override the first. The
* bridges need no truncation control, and 14 takes about 30 % fewer time
* points; it moves a mismatch sample of the fpn deck by at most 0.008 % FS from
* a run at reltol 1e-6 with steps up to 0.5 ns (fast_hot, code 128, four
* samples). The hold deck keeps 1.

* phase lines at the bank's pins, 0.3 ns edges
aout [dron dframe drd dld dsr3 dsr2 dsr1 dsr0 dsf3 dsf2 dsf1 dsf0
+ dsc3 dsc2 dsc1 dsc0 db3 db2 db1 db0 den3 den2 den1 den0]
+ [ron frame rd ld sr3 sr2 sr1 sr0 sf3 sf2 sf1 sf0
+ sc3 sc2 sc1 sc0 b3 b2 b1 b0 en3 en2 en1 en0] phase_out
.model phase_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* bank
xbank vdd 0 iref icode vout en0 en1 en2 en3 b0 b1 b2 b3 sc0 sc1 sc2 sc3
+ sf0 sf1 sf2 sf3 sr0 sr1 sr2 sr3 ld rd ron bank

* reference and code sources, 10 Mohm and 0.5 pF each
iref 0 iref 1u
rref iref 0 10meg
cref iref 0 0.5p
rcode icode 0 10meg
ccode icode 0 0.5p

* frame sampler input on VOUT
cvout vout 0 0.2p
