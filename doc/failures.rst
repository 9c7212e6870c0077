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

Noise against fine settling (open)
----------------------------------
The loop term dominates the noise estimate. A first attempt added 150 fF of
MIM on the fine gate, which doubled tau_f to 94 ns and brought the estimate at
typical from 0.257 to 0.183 % FS rms, but the gain error at fast_hot rose from
0.077 to 0.166 % per iteration and the copy offset at typical from -0.34 to
-0.37 % FS. The capacitor was taken out again, because the noise row still
missed. Lower gm at X (Mc at a lower gm/ID, degenerated sources) is the next
step, now that the kick-cancelling capacitors have taken the offset out of
the way.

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
