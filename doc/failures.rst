Design failures
===============

Each note gives what failed, why, and what was done. Figures are from
schematic runs at the typical corner unless a corner is named.

PMOS sources out of headroom
----------------------------
The first register source was pfet_01v8 at W = 1 um, L = 4 um. Its
narrow-width threshold is near 1.0 V, so 2.5 uA needed a source-gate voltage of
1.52 V at 1.8 V and about 1.6 V at ss, 1.62 V: vbp went below 0 V and no
cascode fitted above X. The sources, the input cell and the readout mirrors
are now pfet_01v8_lvt, which needs 1.14 V for the same current at gm/ID 3.3.

No model bin beyond L = 20 um
-----------------------------
The first vref and vcasn mirrors used L = 25 and 40 um, which stops ngspice
with "could not find a valid modelname". The kit's bins end at L = 20.2 um,
so the vref mirror is two L = 20 um devices in series.

Source in triode, X-dependent output current
--------------------------------------------
With vcasp at 0.65 V the source transistor had 0.53 V across it against a
Vdsat of 0.55 V, and the short cascode (L = 0.6 um) had little gain. The
register's current changed by 0.3 uS with X, and the S2I cancellation, which
only holds if X is the same at write and read, did not hide it. vcasp now
comes from an L = 20 um diode (0.40 V at typical, so the source has 0.66 V),
the PMOS cascodes are L = 1.5 um and the NMOS cascodes L = 1 um, with vcasn
raised to 0.92 V. A held register now changes by 13.5 nS with X.

Fine current starved
--------------------
The vref mirror (W = 0.48 um, L = 20 um) delivered 0.15 uA in place of 0.3 uA
because of its narrow width, so Mf ended its fine phase at 0.05 to 0.15 uA and
tau_f grew to 140 to 250 ns. The mirror is now two W = 1.1 um devices in
series (0.33 uA).

vref kicked by the fine-gate reset
----------------------------------
Closing sr shares the fine gate (about 250 fF) with vref. With 0.8 pF on vref
a first write after power-up pulled vref down by 140 mV, which recovered with a
270 ns time constant, so the coarse phase started from a wrong Mf current and
the fine level of X moved by up to 70 mV. vref now carries 4 pF.

vcasn dip when a register turns on
----------------------------------
Each register that turns on charges its cascode gates (about 40 fF) from vcasn.
With 0.2 pF on a 0.5 uA diode the line dipped by 0.18 V and took 70 ns to
recover, which moved the source register's Mc drain during the coarse phase.
That alone was -0.31 % FS per iteration at code 128 (copy bench with vcasn
held ideal for comparison). The vcasn diode now runs at 2 uA, so the dip is
gone within about 20 ns. The copy offset went from -0.68 to -0.34 % FS.

Bias lines kicked by the bias-off hold
--------------------------------------
When a register's en drops, X rises to vdd, and both its source transistor
(xmp) and its PMOS cascode (xmpc) go from saturation to a zero-current triode
state. Their gates then hold more channel charge, which they take from vbp and
vcasp, and they give it back when en rises. The cascode's kick was the larger
one: its 9 um2 gate moved the 0.2 pF vcasp line by about 50 mV. Every other
register's source current then differed by a few nA between its write and its
read. With vcasp held ideal in a probe deck the copy offset at typical, code
128, went from -0.365 to -0.084 % FS per iteration, and with vbp held ideal
only to -0.305. The hold bench at fast_hot read -1.25 % FS at code 0.

Three fixes were tried. A quarter-area source transistor (W = 0.6 um,
L = 3 um) made the offset worse (-0.46 % FS), because its output resistance
fell more than its kick. Switches that isolate the source and cascode gates
while en is low keep their charge in steady state, but the isolated gates
settle near 0.1 V at power-up, so each register's first turn-on pulled vbp
down by 14 mV; pattern then missed (4.4 % FS at typical). The fix that stays
is a pair of PMOS capacitors in each register, on vbp (a third of xmp's gate,
same L) and on vcasp (0.93 of xmpc's gate), whose channel is present only
while en is high, so their charge moves opposite to that of xmp and xmpc at
every edge. The copy offset at typical, code 128, went to -0.034 % FS, at
fast_hot, code 112, to -0.0005 % FS, and the hold drift at fast_hot to
-0.48 % FS. A change of 15 % in the vcasp capacitor moves the offset at typical
by about 0.04 % FS.

Input cell slow at code 0
-------------------------
The first input cell was a cascoded PMOS diode with icode on its gate. After a
step from code 255 to 0 the diode ran out of current while it charged the
bench's 0.5 pF, so it left on a subthreshold tail, and at code 0 the node
settles near 1.1 V (fs_cold), where the bench's 10 Mohm keeps drawing about
0.11 uA through it. For a while the pattern bench stepped to code 0 from code
85 instead, and passed with 1.4 to 1.8 % FS. With code 0 read straight after
code 255 again, the first cell still sourced 17.6 to 23.7 % FS in that
transfer (4.5 to 8.1 % FS of it through the 10 Mohm), and the pattern bench
missed by 9.5 to 10.9 % FS at all five corners (``signoff sim
signoff/bank.toml pattern`` with the first cell and the present bench,
schematic, 2026-12-20).

The cell now has a low-impedance input. icode is the source of a common-gate
NMOS (xmcg) whose drain feeds the PMOS diode, and a sink (xms) draws a
standing 0.66 uA through both, so neither runs at zero current at code 0.
The gate line vg comes from a replica of xmcg at the same current density
standing on 480 um of res_high_po, which puts icode near 0.15 V at code 0 and
0.09 to 0.12 V at full scale. The output mirror passes the standing current
on to a matched sink (xmso) under its own common-gate device (xmco), so the
two sinks see the same drain voltage at code 0. Both lines are fed from vbr.

Two details mattered, both found with a testbench of the cell alone (not kept
in the project). vg is a 0.5 Mohm line. The charge that each code step couples
into it came back over microseconds and dragged icode, whose 0.5 pF then
carried 0.1 to 0.3 % FS of the current 400 ns after the step, so vg now
carries 3.3 pF of MIM. After that the diode node set the settling, with a
time constant near 55 ns at 0.5 uA in a 1.2/6 mirror, so the standing current
went up to 0.66 uA and the mirror down to 0.84/4.2 (the same W/L).

The pattern bench reads code 0 straight after code 255 again and prints what
the cell sources in that transfer. From ``signoff sim signoff/bank.toml
pattern``, schematic, 2026-12-20:

============  ==================  ================  ===========  =========
corner        code0_residual_pct  code0_source_pct  icode_255_v  error_pct
============  ==================  ================  ===========  =========
typical       1.00                0.91              0.109        0.30
slow_cold     0.96                0.96              0.119        0.28
fast_hot      1.18                0.86              0.095        0.61
sf_cold       0.89                0.89              0.107        0.30
fs_cold       0.98                0.87              0.105        0.31
============  ==================  ================  ===========  =========

code0_source_pct is the mean V(icode) in the frame over the source's 10 Mohm,
that is the current that the source itself draws from the cell at 0.15 V. Only
a lower input level reduces it, and that takes compliance from the code source
at full scale and pushes xms out of saturation there. The cell's own share is
at most 0.32 % FS (fast_hot). In the cell testbench about 0.2 % FS of that
is static, because the diode-side cascode runs in triode at 0.66 uA and the two mirror drains then
differ by about 0.1 V. Note that the standing current also turns any mismatch
of the mirror and of the two sinks into an offset at code 0, which these
corner runs do not show.

Every % FS figure of the other benches is scaled by the input cell's own
full-scale read, which was 4 to 7 % higher with the first cell, mostly from
the current that the 10 Mohm drew at full scale. The hold drift at fast_hot,
for example, went from -0.516 to -0.551 % FS with the same drift in volts.
Power at typical went from 33.0 to 36.4 uW.

Noise bench on an inconsistent operating point
----------------------------------------------
The first noise bench took the held gate level from a write at code 0 with
the input cell on, but at code 0 the bench's 10 Mohm still draws about 0.1 uA
through the input diode. In the transfer operating point the destination's
fine transistor then carried 20 to 50 nA in place of 0.3 uA, so gm_f and the
estimate came out low (0.11 to 0.21 % FS rms). The write is now taken with
nothing else on the bus, Mf carries its 0.3 uA, and the estimate is 0.25 to
0.27 % FS rms at every corner, with tau_f at 42 to 48 ns.

Random copy noise
-----------------
The noise row is an estimate from the noise bench (loop, kT/C and bias terms,
unchanged since the first circuit). In the first circuit the loop term was
0.175 to 0.183 % FS per transfer, and at fs_cold 70 % of it came from the
channel noise of the two coarse transistors (0.104 % FS each), then the PMOS
sources (0.043 each), Mf (0.040 each) and the bias mirrors xmn0 and xmn1
through vbp (0.025 each). The loop term goes as the sum of gamma times gm at X
over tau_f, so there are two levers: less gm (or gamma) at X, and a slower fine
loop. A slower fine loop leaves more of the fine step, (C_X dX / tau_f)
e^(-T_f/tau_f) with T_f = 275 ns, and that step is code dependent, so it turns
into gain error. The phase timing is fixed, so tau_f can only grow as far as
the gain error allows.

Mc cannot simply run at a lower gm/ID, because its gate at J_c + FS must stay
under the node ceiling at fs_cold, and with the lvt device that pins W/L and
leaves gm near 20 uS at J_c whatever the length. A source resistor helps: the
resistor's noise is 4kT/R against about 1.8 x 4kT gm for the channel, so a
wider lvt 5/1 over 26 kohm makes 0.63 of the noise power of the plain 1.5/3
at J_c and puts the full-scale gate 45 mV lower. More degeneration lowers the
gate at Mc's lowest current too far (attempt 2 below). Mf is now a 0.15 scale
copy of Mc and its resistor, and the vref replica a copy of Mf, so vref stays at
the mid-code coarse level at every corner.

The attempts are all on the schematic, with the gain bench's interleaved
program. Noise and gain error are % per iteration at fs_cold (fs), fast_hot
(ff), sf_cold (sf) and slow_cold (ss), offsets are % FS per iteration from the
copy bench at codes 0 and 255 (worst of fast_hot and slow_cold), and the node
and overdrive columns are the loop bench at fs_cold. Attempt 1 is from the
first circuit's own notes. The other rows were run with the project's decks in
ngspice on the corner model sets that signoff uses (design runs, not signoff
sim), except the last, which is `signoff run signoff/bank.toml` on this tree
with the offsets taken over all five corners. A dash is a figure that was not
run.

=======  =======================================  ===============  =======================  ===================  ==================  =============================================
attempt  change                                   noise fs / ff    gain error ff / sf / ss  offset code 0 / 255  tau_f ff / fs (ns)  fs_cold node (V), overdrive sc / bus / ld (V)
=======  =======================================  ===============  =======================  ===================  ==================  =============================================
first    first circuit                            0.254 / 0.266    0.056 / 0.122 / 0.065    -0.033 / +0.065      48 / 43             0.789, 0.105 / 0.084 / 0.052
1        150 fF MIM on the fine gate              0.183 (typical)  0.166 / - / -            -                    94 (typical)        as the first circuit
2        Mc lvt 10/1 over 37 kohm, Mf its 0.15    0.151 / 0.178    0.897 / 0.134 / 0.190    -0.047 / -0.787      72 / 80             0.763, 0.120 / 0.103 / 0.080
         copy, 130 fF MIM on the fine gate
3        Mc lvt 5/1 over 26 kohm, regular nfet    0.177 / 0.212    0.127 / 0.074 / 0.071    -0.011 / +0.084      60 / 68             0.724, 0.150 / 0.137 / 0.123
         cascodes, 40 fF MIM on gc, 150 fF on gf
4        as 3, 290 fF MIM on the fine gate        0.135 / 0.162    0.122 / 0.113 / 0.275    -0.062 / +0.054      106 / 121           0.724, 0.150 / 0.137 / 0.123
5        as 4, bias mirrors degenerated           0.124 / 0.151    0.178 / 0.141 / 0.317    -0.066 / -0.022      107 / 121           0.722, 0.151 / 0.139 / 0.125
6        as 5, 225 fF MIM on the fine gate        0.140 / 0.170    0.132 / 0.077 / 0.171    -0.041 / +0.064      85 / 97             0.722, 0.151 / 0.139 / 0.125
7        as 6, lvt NMOS 5.8/5.8 in place of the   0.136 / 0.161    0.137 / 0.057 / 0.134    -0.028 / +0.089      95 / 103            0.725, 0.149 / 0.136 / 0.122
         MIM, vref replica at four times J_f
8        as 7, NMOS 6.35/6.35 (this tree)         0.125 / 0.148    0.172 / 0.081 / 0.196    -0.043 / +0.095      111 / 121           0.725, 0.149 / 0.136 / 0.122
=======  =======================================  ===============  =======================  ===================  ==================  =============================================

tau_f is from the noise bench. In attempts 4 to 6 the fine gate carries MIM
only, whose cap corner moves tau_f the same way as gm_f does, so tau_f spread
1.34:1 from fast_hot (cap low) to slow_cold (cap high). Noise is worst where
tau_f is shortest and the fine step is worst where it is longest, and no MIM
size met both: attempt 6 misses noise at fast_hot with the gain error at
slow_cold already 0.17 %, and attempt 5 misses it by 0.001 % with slow_cold at
0.32 %. The fine gate now carries an inverted lvt NMOS (6.35/6.35), whose
capacitance moves by only 5 % between those corners, and tau_f spreads 1.12:1
(111 to 124 ns). With the bias mirrors degenerated (164 kohm each, attempt 5
on) the bias term fell from 0.027 to 0.013 % at fast_hot, and xmn0 and xmn1
with their resistors now add under 0.010 % each to the loop term, against
0.025 before.

The chosen design (attempt 8) meets the noise row at every corner with little
margin, 0.148 % at fast_hot, and leaves the gain bench at 0.20 % at slow_cold.
Attempt 7 is the same circuit with a 5.8/5.8 capacitor: it keeps more gain
margin and misses noise at fast_hot (0.161 %). The noise bench now prints its
three largest contributors: at fast_hot they are the two coarse transistors
(0.043 % each) and the coarse resistor of the destination (0.040 %).

Degenerated Mc at its lowest current
------------------------------------
Attempt 2 degenerated Mc harder (lvt 10/1 over 37 kohm). Noise fell to 0.151 %
at fs_cold, but the gain bench read 0.90 % at fast_hot. At fast_hot Mc's gate
at its lowest current (0.4 uA) sat at 0.38 V, so during a coarse sample at that
code X fell to the source level of the lvt cascode (0.36 to 0.41 V), the
cascode went into triode, and Mc's drain followed X. When X rose to the fine
level, that drain step coupled into the held coarse gates of both registers on
the bus (4 mV, 77 nA in the source register), which is no longer an error that
the fine step cancels.
The register now uses 26 kohm, and regular nfet cascodes, whose higher
threshold keeps dc about 0.1 V lower. The bare degenerated gate also takes most
of its capacitance from the source node, so the sc charge moved the coarse gate
by 5 mV; 40 fF of MIM on gc brings that back to the old level.

Gain that depends on the program
--------------------------------
The gain bench interleaves two register pairs, so each register is held with
its bias off for two transfers between its own. A probe deck that kept the
drain currents of every Mc, Mf and PMOS source showed where the per-iteration
difference between the pair at code 16 and the pair at code 240 came from (the
gain figure is that difference over 224 codes). In the first circuit at
sf_cold, the coarse transistor of the register at code 240 lost 1.6 to 1.9 nA
over each three-transfer hold and the one at code 16 about 0.4 nA, which is
most of the 0.12 % of gain. The storage gate leaks through the gmin that
ngspice places across every junction (1e-12 S on three terminals: the sc switch
and both ends of its dummy), so 2 pA at 0.7 V pulls a 35 fF gate down by about
70 uV in 1.2 us, and the higher code has both the higher gate and the higher
gm. With gmin = 1e-15
in the probe deck the gain figure fell from 0.122 to 0.045 % at sf_cold and from
0.056 to 0.005 % at fast_hot. The kit's own junction leakage at 0 C is far
below this, so most of the program dependence was the simulator's, but the
bench keeps ngspice's default gmin and the circuit has to live with it.

The bias lines were not the cause. Sampled at the end of every fine phase, vbp
moved by under 0.5 mV over the program, vcasn by 30 uV, and vcasp alternated by
1.7 mV between the first and second transfer of a pair, which is the same for
both pairs and drops out of the gain figure. Holding vbp, vcasp, vcasn or vref
ideal in the probe deck moved the gain figure by 0.02 to 0.03 % and made it
worse, so the kick-cancelling capacitors are left as they are.

In the new register the coarse gate carries 40 fF of MIM and sits 45 mV lower,
so the same gmin leak moves Mc by a fraction of what it did; the gmin part of
the gain figure is now 0.008 % at slow_cold and 0.012 % at fast_hot (probe deck
with gmin = 1e-15). What remains is the fine step of the slower fine loop and
the output conductance of a held register between its own fine level and that
of the register reading it.

Gain figure and integration tolerance
-------------------------------------
The storage gates float, so integration error at the switch edges stays on
them. Run with reltol = 1e-4 in a probe deck, the gain bench reads differently
from the default 1e-3 that signoff uses (gain error in % per iteration, design
runs):

========================  ===========  ===========
design, corner            reltol 1e-3  reltol 1e-4
========================  ===========  ===========
first circuit, fast_hot   0.056        0.156
first circuit, slow_cold  0.065        0.116
attempt 7, fast_hot       0.137        0.192
attempt 7, slow_cold      0.134        0.063
attempt 8, fast_hot       0.172        0.261
attempt 8, slow_cold      0.196        0.124
attempt 8, typical        0.158        0.128
========================  ===========  ===========

So the gain figure carries about 0.1 % of numerical error either way, and at
fast_hot the accurate figure is the larger one. The bench was not changed.

vref after power-up
-------------------
With about 270 fF on each fine gate, the first resets after power-up take
more charge from vref than before. With the old 0.3 uA replica the gain bench
showed vref 30 mV low after the first writes at fast_hot, recovering over about
4 us, and an ideal vref in a probe deck moved the gain figure by 0.01 % at
fast_hot and 0.03 % at slow_cold. The replica now runs at four times J_f with a
four times wider copy of Mf and its resistor, which keeps the level and
recovers about four times faster: in the gain bench vref now dips by 9 mV at
fast_hot and 14 mV at slow_cold and is back within 2 mV by the first read.

Coupling in the first drawing of the core
-----------------------------------------
The first drawing of the core passed DRC and LVS but gave a gain error of
2.0 % per iteration at typical on the extracted core, against 0.10 % on the
schematic (`signoff sim signoff/core.toml gain`, with and without
`--schematic`). Every net then ran on shared metal 2 tracks, so X lay beside
the coarse and fine gates, with about 0.4 fF from X to gc and 0.6 fF from X to
gf in each register. The coupling acts as output conductance of the held
register, which the S2I step does not cancel. The same deck on the extracted
netlist with the X-to-gate capacitors taken out gave 0.08 %, and in a later
drawing 0.034 fF from X to gc still cost 0.09 %.
Magic counts fringe out to 8 um, so distance alone helps little.

The storage nets now stay in their row on metal 2 straps along the gate
contacts. The gate switches have a 0.35 um gap on each side of the gate, local
interconnect at vss over it, and their gate contacts under the storage side.
X to gc is now 0.005 fF. Two more couplings then showed up at other corners.
With 2.5 fF from sfd to the cascode gates (ncg) the error at slow_cold was
0.39 %, and X ran 2 fF from vbp, whose kicks move every source current. ncg
now has its own tracks beside vcasn, between two vss straps where it crosses
the rows, and vbp and vcasp run beside the PMOS row behind vref and empty
tracks.

The whole run of signoff/core.toml then gave 0.07, 0.08, 0.15, 0.17 and
0.002 % at typical, slow_cold, fast_hot, sf_cold and fs_cold on the extracted
core, against 0.10, 0.07, 0.05, 0.09 and 0.11 % on the schematic without wire
loads. No single net accounts for what is left. At sf_cold, taking the wiring
capacitance of any one net out of the extracted netlist lowers the error by
0.1 % at most (cancel, sfd, scd and srb come nearest to that).

Cascode-gate charge in the drawn core
-------------------------------------
The core was redrawn for the resized register. Its two resistors, the MIM on
gc and the MOS capacitor on gf sit in a band between the analog row's vss rail
and a second vss rail, and gc, gf, sc_deg and sf_deg rise to them on metal 2
without running beside any other line. The first version of that drawing
passed DRC and LVS, but the gain bench read 1.24 % per iteration at slow_cold
on the extracted core against 0.18 % on the schematic (`signoff sim
signoff/core.toml gain --corner slow_cold`, with and without `--schematic`).

We took capacitors out of a copy of the extracted netlist (design runs at
slow_cold). With no wiring capacitance at all the bench read 0.26 %. Without
the couplings of the cascode gates (ncg) to other nets it read 0.48 %, and
without ncg's capacitance to vss alone 0.63 %. Taking out the capacitors on
gc, gf or the degenerated sources moved it by 0.06 % at most, and those on X,
0.8 fF to ncg among them, by 0.3 %. ncg then carried 14 fF of wiring in each
register, 5.9 fF of it to vss and 4.0 fF to vcasn, because its crossing from
the cascode-gate switch among the en drivers down to the cascodes now ran
through the band.

The cause lies in the register's bias. When a register turns on, its cascode
gates charge from vcasn through the transmission gate, and vcasn dips. In the
schematic at slow_cold it falls from 0.926 to 0.848 V and is still 9 mV low
when the coarse phase ends. At that corner the coarse memory of the register
that holds code 240 has only 94 mV from drain to source (dc at 0.197 V, sc_deg
at 0.103 V), at the edge of triode, so its current follows the cascode gate,
and the fine phase removes only part of that error. Probe decks on the
schematic gain bench with a capacitor added on ncg in every register (design
runs, not kept) show how little load the register tolerates:

=========  ====================================  ===========================
corner     added on ncg                          gain error, % per iteration
=========  ====================================  ===========================
slow_cold  nothing                               0.176
slow_cold  3 fF to vss                           0.255
slow_cold  6 fF to vss                           0.387
slow_cold  14 fF to vss                          0.956
slow_cold  14 fF to vcasn                        0.550
typical    nothing                               0.209
typical    3 fF to vss                           0.231
typical    6 fF to vss                           0.313
slow_cold  nothing, cascode gates 50 mV higher   0.091
slow_cold  6 fF to vss, cascode gates 50 mV      0.042
           higher
=========  ====================================  ===========================

In the last two rows an ideal 50 mV source between vcasn and the transmission
gate, in the probe deck only, gives the coarse memory more drain headroom, and
the load on ncg no longer matters.

The cascode-gate switch (xcgn, xcgd and xcgp) now sits in the analog rows
between the two cascodes. ncg is a strap along their gate contacts with one
metal 3 riser from the PMOS, and vcasn stays in channel A, away from X, and
crosses once. ncg's wiring fell to 6.1 fF (2.3 fF to vss, 1.2 fF to enb,
0.7 fF to vcasn and 0.5 fF to X). Most of what is left lies within the five
devices on the net, between their gates and contacts, so the drawing cannot
take it much lower. A crossing 0.9 um from the MOS capacitor's gate also put
0.37 fF from sfb on gf. The capacitor now has a vss plate on metal 1 and the
crossings keep 1 um further away, which leaves 0.16 fF between gf and all
phase lines together.

The whole run of signoff/core.toml on this drawing, against the schematic
(`signoff sim signoff/core.toml gain --schematic`), gives in % per iteration:

==========  =================  =========  =====================
corner      extracted core     schematic  extracted, ncg's
                                          capacitors removed
==========  =================  =========  =====================
typical     0.428              0.209      0.133
slow_cold   0.736              0.176      0.197
fast_hot    0.446              0.090      0.210
sf_cold     0.306              0.127      not run
fs_cold     0.322              0.099      not run
==========  =================  =========  =====================

The last column comes from design runs on copies of the extracted netlist. The
row is missed at every corner. What is left on ncg is worth about 0.3 % at
typical and 0.5 % at slow_cold, and the schematic has no margin for even 3 fF
at typical, so the coarse memory needs more drain headroom at slow_cold. That
is a change to the register, not to the drawing.

vcasn without its capacitor
---------------------------
The figures of the previous section were taken at the gain deck's old
reltol of 1e-3. Repeated at 1e-5, the schematic at slow_cold read 0.121 %
per iteration as it stood and 0.880 % with 14 fF added on ncg in every
register, and 0.124 % with that load and vcasn held by an ideal source (a
probe deck only). So the load on ncg matters only through the dip of vcasn.
We tried the line itself in design runs, all on the schematic at slow_cold
with the 14 fF load on ncg:

=============================================  ===========================
vcasn line                                     gain error, % per iteration
=============================================  ===========================
2 uA diode, 0.2 pF MIM (as it stood)           0.880
2 uA, 1.8 pF MIM                               0.958
6 uA, 0.2 pF MIM                               0.013
6 uA, 1.8 pF MIM                               0.482
4 uA, 0.2 pF MIM                               0.120
6 uA, no capacitor                             0.070
4 uA, no capacitor                             0.060
2 uA, no capacitor                             0.131
Mc cascode 2/0.5 in place of 4/1, as it stood  1.52
=============================================  ===========================

A larger capacitor makes the dip smaller but its recovery slower, and what
the coarse sample sees is the part not yet recovered at 75 ns. With no
capacitor the line dips by up to 0.5 V for a few ns and is back within 3 mV
when the coarse phase ends. With the 14 fF load the bare 2 uA line read
0.008, 0.104, 0.040 and 0.051 % at typical, fast_hot, sf_cold and fs_cold,
and the 4 uA one 0.055, 0.043, 0.060 and 0.102 %, for 40.6 uW at typical in
place of about 37. The 6 uA line with its capacitor was the best at
slow_cold but took the power to 43.7 uW, too close to the 45 uW limit. The
line is now bare at 2 uA.

On the drawn core, `signoff run signoff/core.toml` on this tree then read
0.044, 0.015, 0.107, 0.146 and 0.253 % per iteration at typical, slow_cold,
fast_hot, sf_cold and fs_cold, all within the 0.3 % limit.

Bus charge at the start of the fine sample
------------------------------------------
The first whole run of signoff/bank.toml with the drawn core missed the
offset row at 37 of 85 points, worst +0.48 % FS per iteration at fs_cold,
code 224. The error grew in proportion to the code, so it was a gain error
of the single-pair copy program of about +0.5 % per iteration, which the
gain bench's interleaved program did not show. On the schematic core the
same deck read +0.09 % at code 240 (typical).

We cut the copy deck to three iterations and reran it on copies of the
extracted netlist with groups of capacitors taken out (design runs from the
run folders of `signoff sim`, typical, code 240, error A2 - A1 in % FS):

===============================================  ==========
extracted core                                   A2 - A1
===============================================  ==========
as drawn                                         +0.331
coupling removed, capacitance to supplies kept   +0.147
every capacitor removed                          +0.049
capacitors on gf of both registers removed       +0.336
on gc removed                                    +0.374
on ncg removed                                   +0.356
on dc and df removed                             +0.316
on x0 and x1 removed (7 fF each)                 +0.277
on the bus removed (31 fF, 12 fF of it to vref)  +0.105
on x0, x1 and the bus removed                    +0.030
===============================================  ==========

The plan had budgeted this: with sr opening at 87.5 ns and sf closing at
100 ns, X floats after the coarse sample and then shares its charge with
the fine gate. X sits at the coarse gate level, which follows the code, and
the fine loop leaves about 9 % of that step at the end of the phase. The
plan allowed 25 fF on X and the bus, and the drawing has 45 fF.

The fix is in the timing rather than in the drawing. sf now rises at
87.5 ns and sr falls at 100 ns, so for one half period X, the bus and the
fine gate are all held at vref, and the fine sample starts with X and gf at
the same level. sc still opens one half period before sf closes. That
turned the sign of the error and showed what was left, the coarse switch's
own charge, which the half-width dummy did not cancel. A dummy of 0.75 of
the switch width brought it back near zero. Design runs on the extracted
core, error per iteration in % FS at code 240 (fs_cold at code 224):

==========================================  =======  =========  ========  =======  =======
timing and coarse dummy                     typical  slow_cold  fast_hot  sf_cold  fs_cold
==========================================  =======  =========  ========  =======  =======
old timing, half width (copy deck, 6 it.)   +0.335   +0.411     +0.170    +0.332   +0.478
clamp to vref, half width                   -0.268   -0.288     -0.382    -0.206   -0.099
clamp to vref, 0.75 width                   +0.003   -0.109     -0.005    +0.005   +0.119
==========================================  =======  =========  ========  =======  =======

The last two rows are A2 - A1 from the three-iteration deck. At codes 0 and
16 the clamp with the 0.75 dummy read -0.028 to +0.002 %. Three other
changes were tried at slow_cold with the clamp and the half-width dummy,
against its -0.288 %: 80 fF of MIM on gc read -0.640 %, a 5.5/5.5 fine-gate
capacitor for a shorter tau_f -0.193 %, and sf rising on the same edge as
sc falls -0.524 %, because X then pulls on gc before the coarse switch is
fully off. The smaller fine-gate capacitor would also have cost noise.

The gain bench then disagreed. Its program interleaves two register pairs
at codes 16 and 240, so a register is held between its write and its next
use, and at every other transfer two registers turn on at once. With the
clamp and the 0.75 dummy it read 0.563 % per iteration at slow_cold on the
extracted core, where the copy program read -0.109 %. Design runs of the
gain deck at slow_cold on the extracted core, error per iteration in %:

=====================================================  =========  ========
change, from the clamp with the 0.75 dummy             error_pct  G
=====================================================  =========  ========
none                                                   0.563      0.99437
half-width dummy                                       0.688      0.99312
old timing (no clamp)                                  0.117      1.00117
vref capacitor four times larger                       0.579      0.99421
sr and sf switches twice as wide                       0.572      0.99428
clamp 25 ns long (sr off one half period later)        0.599      0.99401
every register's en held on (probe only)               0.412      0.99588
100 pF on vcasn (probe only)                           0.346      0.99654
no capacitors in the extracted core                    0.057      1.00057
coupling capacitors removed                            0.124      0.99876
capacitors on the bus removed                          0.205      0.99795
coarse phase to 87.5 ns, clamp and fine phase later    0.200      0.99800
as above, and en one half period before the transfer   0.055      0.99945
as above with a 5/8 dummy (this tree)                  0.161      0.99839
=====================================================  =========  ========

The clamp settles well enough, since wider switches or a longer clamp
changed nothing, and vref is not the path. What the interleaved program
adds is the dip of vcasn when registers turn on. A larger line capacitor is
no cure, because it slows the recovery. The dip is now given more time
instead: a register turns on in the last half period before its transfer,
while its bus switch is still off, and the coarse sample runs to 87.5 ns,
100 ns after the turn-on. The clamp (100 to 112.5 ns) and the fine phase
(262.5 ns) move with it. A coarse phase shortened to 50 ns, tried the other
way, cost the copy program another 0.48 % at slow_cold.

With the longer coarse phase the 0.75 dummy over-corrected, so we compared
it with a 5/8 dummy on both programs (design runs on the extracted core,
copy program A2 - A1 at code 240, 224 at fs_cold, a dash where not run):

=================  ========  =========  ========  =======  =======
% per iteration    typical   slow_cold  fast_hot  sf_cold  fs_cold
=================  ========  =========  ========  =======  =======
gain, 0.75 dummy   0.034     0.055      0.029     0.050    0.128
copy, 0.75 dummy   +0.125    +0.098     +0.109    -        +0.214
gain, 5/8 dummy    -         0.161      -         -        0.008
copy, 5/8 dummy    -0.042    -0.016     -0.132    -0.040   +0.082
=================  ========  =========  ========  =======  =======

The offset row's 0.25 % is the tighter of the two, so the dummy is 5/8 of
the switch width. The whole run of signoff/bank.toml on this tree, with the
extracted core, then read offsets of -0.191 to +0.108 % FS per iteration
over the 17 codes and five corners (worst at fast_hot, code 255), gain
errors of 0.017 to 0.219 % per iteration, and a fixed-pattern sigma of at
most 0.077 % FS, so every binding row is met.

CI cost of the transient benches
--------------------------------

The whole sign-off run took about 530 CPU-minutes, most of it in the copy
bench (85 runs of 179 s) and the mismatch run (120 runs of 92 s) on the
extracted core. A time point of the extracted bank costs 5 to 6 ms at
reltol 1e-5, and the copy deck needed 28 546 of them for 27 transfers. Two
thirds came from the 40 MHz analog clock: ngspice cuts its step to a tenth
of the distance to the next breakpoint after each one, and every edge of the
clock is two of them. Design runs of the copy deck at code 128, typical, on
the extracted core, run with ngspice alone and not through sign-off, whose
start-up file sets a compatibility mode (offset and frame shift in % FS):

===========================================================  ======  =======  ========
deck                                                         points  offset   shift
===========================================================  ======  =======  ========
as landed (27 transfers, 1 ns step limit)                    28 546  0.0475   0.226
xtrtol = 7 (XSPICE had set trtol to 1)                       23 896  0.0482   0.232
and 4 ns clock ramps, 10 ns step limit                       15 356  0.0490   0.237
clock inside the cosimulation, 10 ns step limit               7 386  0.0482   0.235
reference: reltol 1e-6, 0.2 ns step limit                    81 466  0.0419   0.197
new program (18 transfers), analog clock                     10 553  0.0583   0.283
new program, phase lines replayed from a recording            5 921  0.0592   0.294
===========================================================  ======  =======  ========

A clock inside the cosimulation gave the fewest points, but the Icarus shim
runs ahead of the analog solution to its next output, and when ngspice then
rejects a step it reports "time reversal" (54 times in one copy run), which
voids the run. The decks now replay the phase lines that the same RTL
produces, recorded by `make` into d_source vector files, and keep the logic
in d_cosim only in the pattern bench (tests/test_replay.py checks that both
give the same edges). Later checks ran in sign-off's mode: there the mismatch
deck at reltol 1e-4 moved a sample by up to 0.18 % FS, where ngspice alone
had shown 0.001 %, so it stays at 1e-5; trtol 14 with 50 ns steps moves a
sample by at most 0.008 % FS from a run at reltol 1e-6; and the hold bench
read -2.8 % in place of -0.66 % with them, so it keeps trtol 1 and 2 ns
steps. The copy, fpn and power programs also lost their idle
transfers and the reads between iterations. The change went to a fresh
reviewer (design review, E1 to E8).

Register model too slow, and its draws correlated
-------------------------------------------------

The first register model was one module per register with the bus decoded
in each element, and the model bench's acquisition (17 codes, 20 frame
pairs, R = 1 to 6, 16 x 16) would have taken about 12 minutes per corner in
Icarus. The model now keeps the array's registers in arrays inside one
module and decodes the bus once per transfer, about 2 minutes per corner.

Its mismatch and noise draws first came from one generator per register,
seeded 1, 2, 3 and so on. The first draws of neighbouring seeds of the
Verilog generator are correlated (their sigma over 1024 registers was 0.76),
and scrambling the seeds left neighbours' streams correlated too: the error
separation read a fixed-pattern sigma of 0.023 and then 0.039 % FS from a
model given 0.0315. One generator now serves all mismatch draws and one all
noise draws, and the separation reads 0.032.

Noise ranking split a device in two
-----------------------------------

The extractor names drain and source of a device's two fingers in opposite
orders, so the noise ranking's label, which named the nets in order, counted
Mc as two devices of 0.029 % FS each, and the coarse degeneration resistors
(0.038) looked largest. With the channel nets sorted, Mc is the largest
contributor at fast_hot (0.042 % FS per transfer). The noise figure itself
was not affected; only the ranking was.

Drawn fingers in another model bin
----------------------------------

The input cell's sinks were 8/2 in the schematic and are drawn as two
fingers of 4/2, the size of the standing-current diode they mirror. The
kit's models pick their bin from the finger's width, and a single 8/2 falls
in another bin than 4/2: at typical, with 0.55 V on the gate and 0.6 V on
the drain, one 8/2 carries 0.814 uA and two 4/2 in parallel 0.710 uA. The
extracted cell therefore held icode about 5 mV higher at code 0 than the
schematic (0.156 against 0.151 V), and the sink's standing current was
0.61 uA, not 0.70 uA. The two sinks stay matched to each other either way, so
the pattern row hardly moved (0.611 against 0.615 % FS at sf_cold). The
schematic now lists every finger as its own instance as drawn (sinks, the
common-gate devices, their gate replica and the PMOS cascodes), so that the
schematic runs of the other configurations simulate the cell that is drawn.
LVS merges the parallel fingers on both sides.

Resistor dummies open at one end
--------------------------------

The first extraction of the input cell gave three res_high_po against one,
and two unmatched nets. The 480 um snake's dummy strips were tied to vss at
their lower heads only, so each upper end was a net of its own. Both heads of
each dummy now go to vss, and LVS drops them as shorted dummies. The
extracted snakes are within 0.02 % of the schematics' lengths (input cell
479.97 against 480 um, readout 140.015 against 140 um), and an operating
point at every corner on both versions gave the same resistance within
0.011 %.

vcasn recovery set the gain, and capacitance on it failed the row
-----------------------------------------------------------------

vcasn was a bare NMOS diode fed by a fixed 2 uA. A register that turns on
takes about 37 fC from it, and the line recovered at the rate of that
current, so any capacitance on it stretched the recovery into the coarse
sample: 200 fF of MIM at the bank's top level moved the gain error from
0.118 to 0.418 % at typical and from 0.148 to 0.581 % at slow_cold
(make vcasn, extracted core), and the drawn bias generator and its route add
about that much. Four attempts led to the mend:

1. An NMOS source follower driven from a stacked replica ran out of
   headroom at ss and 0 C: with 0.93 V of body bias the lvt follower needs
   0.55 to 0.67 V, the stack reached 1.45 V, vcasn fell to 0.837 V and the
   gain error read 1.02 and 1.27 % at slow_cold and fs_cold.
2. Coupling the gate of the old 2 uA source to vcasn, with its DC level from
   vbp, moved the gain by 0.094 to 0.138 % with 200 fF: that source runs in
   strong inversion and its gm was too low to help.
3. A quasi-floating-gate source of six lvt 4/1 units at gm/ID near 16, with
   its gate coupled to vcasn by 0.8 pF and held to a replica by a pseudo
   resistor in the vdd well, sat 86 to 137 mV away from the replica at
   slow_cold and sf_cold, and vcasn read 0.76 and 0.63 V.
4. The same with the pseudo resistor in its own well at the replica level
   moved the gain by at most 0.007 % with 200 fF, but the device was off
   while the gate was low. After the supply ramp of the pattern bench the
   gate was left 87 to 147 mV low, vcasn sat at 1.25 V (typical) and 1.53 V
   (fast_hot), and pattern read 2.11 and 7.56 % FS (signoff run of the bank,
   the bias generator as a schematic). Only junction leakage could lift the
   gate again, over milliseconds to hours depending on the corner.

The gate's bias resistor is now a long PMOS in triode (0.55/20, gate at vss,
own well at the replica level), about 1 Mohm (0.6 to 2.5 over the corners).
It passes the dips of tens of ns to the gate, brings the gate back within
about 8 us of power-up at slow_cold, and leaves the move with 200 fF at
+0.018 % at slow_cold and below 0.013 % elsewhere. A 10 Mohm resistor kept
more of the boost but left pattern at 1.04 % FS after the ramp.

Couplings to vcasn in the drawn bias generator
----------------------------------------------

With vcasn on a metal 2 track between vref and vbp, the drawn bias generator
moved the gain by +0.12 % at fast_hot against its schematic. Removing those
couplings in the drawing recovered 0.05 to 0.08 %. vcasn now runs on the top
track beside qg, with a vss track between it and the other lines.

A held register read back another current after the others had copied
----------------------------------------------------------------------

The hold bench held reg0 with the rest of the bank idle. Held for 50 us while
the other three registers copied in turn (2 to 3, 3 to 1, 1 to 2), so that
each of them turned its bias on and off every third transfer, reg0 drifted
-1.29 % FS at fast_hot and -1.18 % FS at slow_cold (70 C, extracted bank),
against -0.54 for the same program with the others idle. The storage gates
drooped alike in both cases. The shared lines did not: a register that turns
on takes about 37 fC from vcasn for its cascode gates and dumps it to vss
when it turns off, so each turn-on a transfer loads vcasn with about 0.1 uA.
The quasi-floating-gate source's dc current was fixed by its replica, so
that load came out of the vcasn diode (about 90 kohm), and vcasn sat at
another level while the registers were busy. The review of that source had
taken such a shift as common to every transfer; it is not common to a write
and a read with a hold between them.

Probes on the busy hold at fast_hot, each with one line held ideal at its
level at the first read (signoff sim, extracted bank): none -1.29, vbp
-1.10, vcasp -1.38, vcasn -0.93, vref -1.29, vbr -1.30, and vbp with vcasn
-0.76 % FS. Three changes were tried before the mend:

1. A larger coarse-gate MIM (68 fF, then 90 fF in a band 2.5 um taller) cut
   the storage-gate droop and the drain's coupling into the gate, and read
   -1.02 and -0.89 % FS at fast_hot. It leaves the lines as they were, and
   with vbp and vcasn held ideal the same core read -0.44.
2. Half the NMOS cascode's width (xmcc 2/1), for less charge a turn-on, read
   -0.95 at fast_hot and -1.13 at slow_cold with the 90 fF MIM, because Mc
   came nearer triode at full scale; the input cell's load switch kept only
   0.08 V of overdrive at fs_cold and slow_cold.
3. An OTA on the source's gate, comparing vcasn with a replica of its diode,
   in place of the replica and the 1 Mohm bias resistor that set the gate's
   dc level. The source then supplies the load and the diode stays at the
   replica's current density. With the core unchanged and the bias generator
   as a schematic, the busy hold read -0.65 % FS at fast_hot and -0.49 at
   slow_cold.

The third is the mend. With the bias generator drawn and extracted, the busy
hold reads -0.47 % FS at fast_hot and -0.46 at slow_cold, and the idle
holds at most -0.66 and -0.49 (CI run of c43a7f1).

The noise that a coarse sample leaves behind
--------------------------------------------

The noise bench held the destination's coarse gate with a noiseless source
and added only the fine loop's terms, so the noise sampled onto the coarse
gate when sc opens was never counted. The fine step takes out all but
exp(-262.5 ns / tau_f) of it, about 0.12, because tau_f is kept long for the
fine loop's own noise. The bench now opens the coarse gate for a coarse phase
(sc and sr on, reg0 the source) and adds its .noise from 100 kHz up, times
gm_c at X and that factor, as a fourth term. On the extracted bank (signoff
sim, 304607f) the estimate is 0.168 % FS rms per iteration at fast_hot,
0.155 at typical, 0.150 at fs_cold, 0.146 at sf_cold and 0.143 at slow_cold.
At fast_hot the coarse gate carries 523 uV rms, gm_c is 18.1 uS and the term
is 0.065 % FS per transfer. Of that gate noise, the two coarse transistors
give 16 and 13 % of the power, their resistors 11 and 10 %, the sc switch
8 %, the NMOS cascodes 12 % together and the PMOS sources and cascodes 18 %.

The fine term goes about as S / (4 tau_f) and the coarse one as
S / (4 tau_c) exp(-2 T_f / tau_f), with S the current noise density at X, so
tau_f (122 ns at fast_hot) is already near its best. Without the coarse term
the estimate at fast_hot would be 0.141, so the coarse term has to lose about
two thirds of its power, or S has to fall. Three changes were tried, the
first two with the core as a schematic (signoff sim at fast_hot, where the
unchanged schematic core reads 0.176):

1. More capacitance on gc. An 82 fF MIM (6.4 by 6.4 um) read 0.165, 160 fF
   (9 by 9 um) 0.158, and 82 fF with the fine-gate capacitor at 6.8/6.8 for
   a longer tau_f 0.167. The other three terms alone come to 0.151 in the
   schematic, and a larger gc also slows the coarse sample (attempt 3).
2. More degeneration, for less S. Mc over 51 kohm read 0.147, but at fs_cold
   a full-scale coarse write drove X to 1.29 V and left the load switch
   -0.48 V of overdrive (loop bench). Over 38 kohm X rose to 0.76 V, Mc's
   drain sat at 0.19 V over 0.14 V on the resistor, 54 mV across Mc, and the
   load switch had -0.05 V. A 12/1 cascode gave Mc back 0.10 V at fs_cold
   and left the cascode itself 49 mV at fast_hot, where X falls to 0.38 V
   at Mc's lowest current.
3. Mc over 38 kohm with the 82 fF MIM, drawn and extracted (clean in DRC and
   LVS, the passive band 3 um longer). The noise row was met: 0.144 at
   fast_hot, 0.130 at typical, 0.125 at fs_cold. The gain row was not:
   0.24 % at typical, 0.53 at slow_cold, 0.39 at fs_cold and 0.23 at
   fast_hot, all with the gain below 1 (signoff sim of the gain bench; the
   core's own configuration read 0.23 to 0.54). Each change alone costs
   about 0.25 % at slow_cold (38 kohm with 40 fF 0.244, 26 kohm with 82 fF
   0.262). The coarse dummy at 0.63, 0.70 and 0.77 um moved it by 0.03 % at
   most. vcasn held ideal at its level read 0.73, and at 1.0 V 0.42. Turning
   sc on one half period earlier (87.5 ns of coarse phase) read 0.41 at
   slow_cold and 0.12 at fast_hot. So the coarse sample no longer settles
   where Mc runs at its lowest current and G_c is smallest (design review,
   R7), and the fine step takes out only nine tenths of what is left.

None was kept, and the random_noise row stays pending at 0.168 % FS. Within
one transfer the coarse sample's noise, its settling and the fine step's
suppression trade against one another, and at 1.62 V the NMOS switches and
the cascode leave X a window of about 0.38 V (fast_hot, lowest current) to
0.72 V (fs_cold, full scale) that has no room for more degeneration. A mend
needs a wider window, for example with transmission-gate switches on gc and
the bus, so that Mc can carry more degeneration and the coarse sample keep
its speed.

Sleeping the readout inside the copy program
--------------------------------------------
The first power-mode copy program put SLEEP after frame A1, WAKE before
iteration 5 and three idle transfers before frame A6, so that the readout
slept over iterations 2 to 4 and woke eight transfers before the read. At
fs_cold its offset row missed at five codes, worst 0.268 % FS per iteration
at code 224, where the program without them reads 0.136 (copy bench on the
extracted bank, signoff sim at fs_cold). Design runs at code 224 split it:

======================================================  ==========
copy program at fs_cold, code 224                       offset_pct
======================================================  ==========
as shipped, readout on, no idle transfer                0.136
SLEEP, WAKE and the idle transfers before A6            0.268
the same with IDLE for SLEEP and WAKE (readout on)      0.218
SLEEP and WAKE each followed by an idle transfer        0.231
the same with IDLE for SLEEP and WAKE (readout on)      0.211
as above, vcasn held by an ideal source at 0.9333 V     0.082
as shipped, vcasn held by an ideal source               0.096
as above (IDLE), bias generator schematic               0.209
the same with the OTA's tail at 0.42/20                 0.182
======================================================  ==========

Most of the cost is the idle transfers, not the readout: each turns both
registers off and on again, and the one that is read next has just turned
on. With vcasn ideal the idle transfers cost nothing. In the probe run the
read register's cascode gate, which follows vcasn, sat 0.7 mV higher
during the frame after an idle transfer than after a copy, and its coarse
gate 50 to 80 uV higher. The OTA's slower loop is a small part of it. The
copy program keeps the readout on, and the gain program, whose registers
are off for two transfers between passes anyway, puts SLEEP and WAKE
there. The vcasn source is to be redrawn for supply rejection, with a
strong recovery from turn-ons, and the copy program can sleep the readout
once that is done.

The interleaved program in which every register is off for exactly one
transfer between its transfers (README, Open items) is another matter:
with vcasn ideal, code 240 still grew by 7.54 % FS from frame B to frame A6
at fs_cold, against 8.12 with the drawn line.
