# basalt-copy

basalt-copy is the analog register bank of one processing element in a
processor-per-pixel vision array, on SKY130 (sky130A, 1.8 V devices). It holds
four signed currents in S2I switched-current registers and copies them over a
shared current bus, one transfer per 400 ns period of a 2.5 MHz clock. With
the gain bench's program, in which each register pair copies back and forth
in consecutive transfers, the copy gain error is at most 0.159 % per
iteration at every corner, with every block of the bank drawn and extracted.
While it copies, the bank draws 24.9 uW at typical, with the readout asleep.

## Trying it

    make demo

builds the phase logic and the layouts, runs the pattern bench at typical
(about a minute) and prints what each register was given and what it gives
back, in codes of full scale:

```
register  code written  input cell read  register read back
reg0               255            255.0               256.4
reg1                 0              2.7                 3.4
reg2                85             86.6                88.4
reg3               170            170.8               171.7
```

The input cell's code current goes through the readout straight ("input
cell read") and through the register after one or two transfers ("register
read back"); the pattern row judges their difference against full scale
(0.72 % FS here). The table above is from the pattern bench at typical in
the sign-off run of ee3d2cb (`make signoff`), with every block extracted.
The tools it needs are listed under "Running it".

## Block diagram

```
  IREF ──► bias_gen ──► vbp vcasp vcasn vref vbr
                              │
  ICODE ─► input_cell ──[ld]──┤
                              │        copy_bus (NMOS switches)
  reg0 (s2i_register) ──[b0]──┤
  reg1                ──[b1]──┼── bus ──[rd]──► readout ──► res_high_po ──► VOUT
  reg2                ──[b2]──┤              (ron: bias on)
  reg3                ──[b3]──┘
        ▲ en sc sf sr per register, ld, rd, ron
  ctrl_phase (40 MHz phase clock, both edges) ◄── selftest_seq or bench_program
```

Each S2I register samples its input on a coarse NMOS memory transistor (Mc)
and then lets a small fine memory transistor (Mf) sample the coarse error
while the source is still connected. During the fine phase node X sits at
Mf's gate level whatever the signal, and the source register is judged at that
same X, so the coarse switch's charge and the output conductance drop out.
Only the fine switch's charge is left, and it alternates in sign from transfer
to transfer, so one copy iteration (two transfers) cancels most of it. In
practice the fine step settles to about a tenth of the coarse error in its
262.5 ns, because its time constant is kept long for noise, so the coarse
sample is guarded too: the coarse switch has an oversized dummy, and the
timing keeps turn-on transients out of the coarse sample.

| cell | file | content |
|---|---|---|
| s2i_register | spice/s2i_register.spice | Mc (lvt 5/1 over 26 kohm of res_high_po, 40 fF MIM on its gate) and Mf (lvt 0.75/1 over 167 kohm, an lvt NMOS capacitor of 6.35/6.35 on its gate) under regular NMOS cascodes, 2.5 uA cascoded PMOS source, switches sc, sf, sr with dummies (0.75 of the coarse switch, half of the fine ones), local phase drivers, bias-off hold through the cascode gates, PMOS capacitors that cancel the hold's kick on vbp and vcasp |
| copy_bus | spice/copy_bus.spice | six lvt NMOS switches onto the bus, with their drivers |
| core | spice/core.spice, layout/core_layout.py | four registers and the bus; drawn by a gdstk script, cleared in Magic and netgen and extracted (C only) |
| input_cell | spice/input_cell.spice | common-gate NMOS input that holds icode between about 0.1 and 0.15 V, a standing current of about 0.6 uA through the diode that a matched sink takes off the output again, cascoded 1:1 PMOS mirror whose output branch a series switch turns off while ld is low, with a PMOS capacitor that cancels its kick on vcasp, output held at vss meanwhile; drawn |
| readout | spice/readout.spice | cascoded NMOS diode with a 3 uA PMOS bias, NMOS to PMOS cascode mirror into 140 kohm of res_high_po, bias switched off by en, PMOS capacitors that cancel the kick of en on vbr and vcasp; drawn |
| bias_gen | spice/bias_gen.spice | cascode bias lines from the 1 uA bench reference through degenerated mirrors, 6.6 pF on vbp, 4 pF on vref, whose replica runs at four times J_f, and a 2 uA diode for vcasn fed by a quasi-floating-gate PMOS source that pulls the line back up after each register turn-on, its gate set by a slow OTA against a replica of the diode so that vcasn stays at the replica's level whatever the registers draw; drawn |
| bank | spice/bank.spice | the whole bank |
| ctrl_phase | rtl/ctrl_phase.sv | one instruction (LOAD, COPY, READ, WAKE, SLEEP) into the phase lines of a transfer, and the readout's bias line ron |
| selftest_seq | rtl/selftest_seq.sv | self-test sequencer: LOAD X, frame B, R iterations, frame A, through ctrl_phase |
| bench_program | rtl/bench_program.sv | the fixed programs of the analog benches |
| register model | model/copy_register.sv | real-number model of the registers of a 16 x 16 array |
| error separation | basalt/errsep.py | gain, offset, fixed-pattern sigma and noise from frame pairs |
| gm/ID tables | basalt/gmid.py | sweeps of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt; doc/plots/gmid.png is made by `make gmid` |

Full scale (FS) is 1.7 uA, and code c stands for c/255 of it. A transfer
inverts the sign, so the benches read a register after n transfers as
(-1)^n times its VOUT step.

| phase edge | source | destination |
|---|---|---|
| -12.5 ns | en on, unless on already | en on, unless on already |
| 0 ns | bus switch on | bus switch, sr on |
| 12.5 ns | | sc on (coarse) |
| 87.5 ns | | sc off |
| 100 ns | | sf on while sr is still on (X and the bus held at vref) |
| 112.5 ns | | sr off (fine, 262.5 ns) |
| 375 ns | | sf off |
| 387.5 ns | bus switch off; en drops unless used next | the same |

Two of these edges come from the drawn core (doc/failures.rst, "Bus charge
at the start of the fine sample"). sf and sr overlap for one half period, so
X and the bus start the fine sample at vref together with the fine gate.
Without the overlap, the bus was left at the code-dependent coarse level and
shared its charge with the fine gate, and the drawn core's 45 fF on X and
the bus cost up to 0.48 % FS per iteration. A register also turns on one
half period before its transfer, and the coarse sample ends 100 ns after
that, because vcasn dips while the cascode gates of a register that turns
on take their charge.

## Power mode

A copy needs only the registers and the bias lines, so the readout sleeps
between groups of reads and the input cell's output branch is on only while
ld is high (LOAD and a READ of the input cell). The readout's bias follows
the bank pin ron, which ctrl_phase drives as a level that the program sets:
WAKE and SLEEP are idle transfers that move ron 200 ns into the transfer,
where no other phase line has an edge. ron is high after reset, so a program
without WAKE or SLEEP runs with the readout on, as the self-test sequencer
does. The datasheet lists the instructions ("Instructions"). A program must
wake the readout at least eight transfers (3.2 us) before a group of reads.
When the readout turns off, its source and cascodes drop into zero-current
triode and take charge from vbr and vcasp, and vbr comes back with a time
constant near 450 ns and a slower tail. PMOS capacitors in the readout,
inverted only while ron is high, give that charge back at each edge
(spice/readout.spice has their sizes). The wake bench reads V0 and the input
cell's code 255 with the readout on since reset, and again after it has
slept 0.4 us and 4 us, each time woken eight transfers before. The largest
shift is 0.0025 % FS (fs_cold, after the 4 us sleep), and the bank's own row
wake_error holds these shifts to 0.01 % FS. Without the cancel capacitors
design runs read up to 0.0090 % (slow_cold).

The gain bench runs its program in the power mode, with the readout asleep
over passes 2 to 4, and the power bench measures those three passes (codes
16 and 240 held, code 128 on the input cell): 24.9 uW at typical, against
42.5 uW in a design run of the same program with ron held high and the input
cell as it was before its branch switch. Before the power mode the bench
read 41.4 uW on the copy program. The copy program keeps the readout on.
With SLEEP and WAKE placed in its chain of iterations, its offset at fs_cold
read 0.268 % FS at code 224 (design runs, extracted bank),
against the 0.25 limit, because every idle transfer turns both registers off
and on again and vcasn has not settled from that turn-on when the register
is read (doc/failures.rst, "Sleeping the readout inside the copy program").

## Logic, model and error separation

The self-test sequencer runs the frame-pair acquisition of the register-copy
error characterisation paper (section III): a start loads the input cell's
code into register X, reads X as frame B, runs R copy iterations (Y from X,
X from Y) and reads X as frame A, with a strobe for the frame sampler on
each read. It refuses R = 0, R above 6 and X = Y (error set, no phase line
moves), and its reset is asynchronous. It never sleeps the readout, so its
ron output stays high. It goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd with flow/run.sh (slow and fast Liberty, 5 % derate); with
ctrl_phase inside it is 395 cells.

The register model applies, per transfer and in frame levels (% FS, sign
restored), the transfer equation of the same paper (section II, equation
(2)) with a gain: l_dst = G_t l_src + E0_t(c) + delta_ij,dst + eps_ij(t),
where one iteration of two transfers has the per-iteration gain G and offset
E0(c) that the transistors show, delta is a fixed draw per element and
register and eps a fresh draw per transfer. A load and the first iteration
after it (a content's first two hops) take a map of their own, G_1 and
E0_1(c), because the transistors lose more there than in later iterations.
The model reacts to ctrl_phase's phase lines, so the sequencer's own
testbench runs on it; that testbench computes the frames it expects from
typed-in parameters and its own copy of the transfer equation.

basalt/errsep.py separates frame pairs at R = 1 to 6 into the per-iteration
gain (the part of the error linear in the signal, fitted once over every
code and R), the mean offset E0(c) (equation (11) with the gain-adjusted
count and the gain's own term removed), the gain-adjusted fixed-pattern
sigma (equations (14), (15) and (26)), the local fixed-pattern sigma of
5 by 5 windows (equations (17) to (19), the same difference of variances
taken about each window's own mean and averaged over the windows, so that a
smooth pattern across the array drops out) and the random copy noise
(equations (20) to (24), with the gain-adjusted count summed in power). Its
command line runs it on a frame file:

    python3 -m basalt.errsep build/signoff/bank/spec/model/typical/frames.txt

The model bench (benches/model/run.py, one run per corner through that
corner's netlist with the extracted core) takes the model's parameters from
its own transistor runs: G_1 and E0_1(c) from frame pairs at R = 1, and G and
E0(c) from the pairs at R = 6 (A_6 = G^5 (G_1 B + E0_1(c)) + S_5(G) E0(c)),
at codes 0, 64, 128, 192 and 255, noise from the noise bench's .noise
estimate, and the mismatch sigma from four fixed-seed samples of the fpn
deck at code 128 (an estimate from four samples). It then runs the
acquisition through the self-test sequencer on the model (17 codes, 20 frame
pairs, R = 1 to 6, 16 x 16), fits the frames with the error separation, and
compares the fitted gain with the transistors' gain from another run, frame
pairs at R = 2 and 4 at the same five codes (the ratio of the two slopes is
G^2, whatever the first iteration did), which the parameters never saw. Every model
figure in these documents says that it comes from the model.

## Layout

![core layout](doc/plots/core_layout.png)

Every block of the bank is drawn by a short gdstk script of its own, whose
device sizes sit in one table at its top and follow the schematic. The
kit's devices (MOSFET with its contacts and junctions, res_high_po snake,
MIM, taps and guard rings) come from one module, layout/devices.py, that
every script imports; each script keeps its own placement and wiring, with
every gate in one orientation and the ports labelled on metal.

The core (four registers and the bus switches, layout/core_layout.py) is one
slice of 53.2 um per register, placed four times by reference, with the bus
end beside them. A slice has two rows of phase drivers, the NMOS analog row,
the PMOS row and a band of passives between them (the two degeneration
resistors, the coarse gate's MIM and the fine gate's MOS capacitor). Mc and
Mf carry dummy gates and a guard ring each, the storage nets stay on metal 2
straps in their own row, and the phase lines cross on metal 3 away from
them.

![input cell layout](doc/plots/input_cell_layout.png)

The input cell (layout/input_cell.py) has the 480 um resistor of its gate
line on the left, the 40 by 40 um MIM on vg on the right, and its matched
rows between them: the sinks and the standing-current diode, the
common-gate devices with their gate replica right above them (so icode is
one short riser), and the PMOS mirror with its cascodes, each row in its
own guard ring with dummy gates at both ends. The output branch's switch and
the cancel capacitor on vcasp stand beside the PMOS rows in the same ring,
outside their dummies, with the ld inverter and the dump to their right.
The schematic lists each finger as drawn, because an 8/2 sink falls in
another model bin than the 4/2 diode it mirrors (doc/failures.rst, "Drawn
fingers in another model bin").

![readout layout](doc/plots/readout_layout.png)

The readout (layout/readout.py) draws each mirror pair as one two-finger
device with the drains at the ends and the shared source in the middle, the
NMOS pair under its cascodes and the PMOS pair over its cascodes, each group
in a guard ring with dummy gates. The 140 um load is a snake in its own ring,
and the enable logic sits at the far right, away from the read bus. The kick
cancel capacitors have their own ring at the right end of the PMOS band,
above the logic that drives them, and vbr reaches them on metal 2 over the
vdd rail.

![bias generator layout](doc/plots/bias_gen_layout.png)

The bias generator (layout/bias_gen.py) is mostly capacitor: about 11 pF of
MIM stands in one row over the devices. Below it are the PMOS band (the
masters with the vcasn replica's feed beside them, their cascodes, the six
units of the vcasn source and the OTA's load pair) and the NMOS band (the
mirror row from the reference diode with its resistors, the vref replica,
the vcasn diode beside its replica, and the OTA's input pair). vcasn runs
on the top track of the channel beside qg, with a vss track between them
and the other bias lines, because coupling from vcasn to vref and vbp moved
the gain by up to 0.05 %.

Each block has its own configuration (signoff/core.toml, input_cell.toml,
readout.toml, bias_gen.toml) that clears the drawing in Magic and KLayout
(DRC) and netgen (LVS), extracts it with capacitances (no resistances) and
runs one row of the bank on the extracted block, the rest of the bank as
schematics: gain for the core and the bias generator, pattern for the input
cell and the readout. LVS does not compare resistor bodies, so every long
res_high_po of the extracted netlists was put beside the schematic's in one
ngspice operating point at typical during design: all agree within 0.03 %
(input cell 478.51 against 478.54 kohm, readout 140.27 against 140.26 kohm,
bias generator 164.13, 239.75, 478.54 and 42.75 against 164.14, 239.79,
478.46 and 42.76 kohm). That check is not part of CI. signoff/bank.toml
runs every bench with all four blocks extracted.

| block | script | area | extracted wiring | row on the extracted block (worst) |
|---|---|---|---|---|
| core | layout/core_layout.py | 7031 um2 (221.6 by 31.7 um) | 844 fF | gain 0.151 % per iteration, fs_cold |
| input_cell | layout/input_cell.py | 3340 um2 | 254 fF | pattern 0.57 % FS, sf_cold |
| readout | layout/readout.py | 1095 um2 | 122 fF | pattern 0.58 % FS, sf_cold |
| bias_gen | layout/bias_gen.py | 20810 um2, about 6150 of it MIM | 1077 fF | gain 0.137 % per iteration, fs_cold |

Areas (BLOCK.area_um2) and wiring capacitance (BLOCK.wiring_fF) are as
signoff prints them in the sign-off run of ee3d2cb. The bias generator's
MIMs sit in one row; a second row would make the block about half as wide.

## Results

The figures below come from `signoff run signoff/bank.toml` in the sign-off
run of ee3d2cb (`make signoff` in the work tree, 2026-12-22), with every
block of the bank (core, input cell, readout and bias generator) drawn and
extracted with capacitances (no resistances), so signoff labels every analog
row plainly "met" rather than "met on the schematic". Each row is judged at
the five locked corners (typical, slow_cold, fast_hot, sf_cold, fs_cold)
unless it names fewer, and the worst value over corners and codes is shown.
Every figure is untrimmed.

| row | figure | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| pattern_typical | pattern.error_pct | at most 3.5 % FS | 0.72 | typical | extracted bank | met |
| pattern | pattern.error_pct | at most 3.5 % FS | 0.86 | sf_cold | extracted bank | met |
| gain_error | gain.error_pct | at most 0.3 % | 0.159 | fs_cold | extracted bank | met |
| gain_error_stretch | gain.error_pct | at most 0.1 % (stretch) | 0.159 | fs_cold | extracted bank | missed, gates nothing |
| offset | copy.offset_pct, 17 codes | within 0.25 % FS | 0.142 | fs_cold, code 208 | extracted bank | met |
| six_iterations | copy.frame_shift_pct, 17 codes | within 3.5 % FS | 0.88 | fs_cold, code 192 | extracted bank | met |
| fixed_pattern | fpn.copy_error_pct, sigma of 20 samples | at most 0.15 % FS | 0.094 | slow_cold, code 255 | extracted bank | met |
| random_noise | noise.copy_noise_pct (estimate) | at most 0.15 % FS rms | 0.168 | fast_hot | extracted bank | missed, pending |
| hold_drift | hold.drift_pct, 50 us at 70 C | within 1 % FS | -0.66 | fast_hot | extracted bank | met |
| power | power.copy_uw | at most 45 uW | 24.9 | typical | extracted bank | met |
| power_stretch | power.copy_uw | at most 25 uW (stretch) | 24.9 | typical | extracted bank | met |
| loop_stability | loop.phase_margin_deg | at least 45 deg | 82.2 | fs_cold | extracted bank | met |
| model_agreement | model.gain_diff_pct | within 0.1 % | 0.035 | sf_cold | model against extracted bank | met |
| wake_error (own row) | wake.error_pct | at most 0.01 % FS | 0.0025 | fs_cold | extracted bank | met |
| logic_bench | logic.failures | 0 | 0 | | RTL on the model, Icarus | met |
| logic_reset | reset.unknown_outputs | 0 | 0 | | RTL, Icarus | met |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 5.670 | slow | routed sequencer, OpenROAD | met |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.153 | fast | routed sequencer, OpenROAD | met |
| flow_violations | flow.violations | 0 | 0 | | routed sequencer | met |

Gain error per corner (% per iteration, the gain program in the power
mode): 0.026, 0.067, 0.040, 0.090 and 0.159 at typical, slow_cold, fast_hot,
sf_cold and fs_cold. With the readout on throughout, the CI run of c43a7f1
read 0.029, 0.061, 0.037, 0.087 and 0.164. The wake bench's shifts are
0.0017, 0.0014, 0.0018, 0.0007 and 0.0025 % FS at the same corners.

The fixed-pattern sigma is 0.094 % FS (slow_cold, code 255), where the run
of 304607f read 0.069. No device of the registers changed between them, but
the same 20 seeds now give other samples: the run of the power-mode commit
c0d2e42 alone, which only adds the ron line, reads 0.093, and every
sample's value differs from the earlier run's. The two figures are two
draws of 20 samples of the same spread; a 20-sample sigma has a standard
error of about 16 %. The run of 28e33e1, whose vcasn source took its dc
current from a replica PMOS, read 0.105, and a review's 40-seed run puts
the mismatch sigma of vcasn at 6.3 mV now, against 17.5 mV then.

The hold bench holds twice. First reg0 (code 0) and reg2 (code 255) hold
for 50 us with the rest of the bank idle: -0.65 and -0.66 % FS at fast_hot,
-0.46 and -0.49 at slow_cold. Then reg0 holds code 255 for 50 us while the
other three registers copy in turn, so that each turns its bias on and off
every third transfer: -0.46 at fast_hot and -0.46 at slow_cold (70 C). The
vcasn source is held to a replica of the vcasn diode by an OTA, because the
charge that every register turn-on takes from vcasn is a load that grows
with the registers' activity (doc/failures.rst, "A held register read back
another current after the others had copied"). The loop bench judges that
OTA loop's phase margin with the sampling loops: 82.2 to 83.0 deg over the
corners, against 88.9 to 90.0 for the sampling loops.

`signoff run signoff/bank.toml` ends SIGNOFF OPEN, because random_noise
misses and stands in signoff/pending. core.toml, input_cell.toml,
readout.toml and bias_gen.toml end SIGNOFF PASS, each with zero DRC errors
in Magic and KLayout, an LVS match and its row met at every corner on the
extracted block (table under "Layout"). The planted fault vbp_decoupling
(the vbp MIMs typed 4 by 4 um) moves random_noise, which now fails without
it too, so it catches nothing and is listed in signoff/pending as a miss.
The other three are caught: vcasn_replica_source (the two PMOS that feed
the vcasn replica typed at half their length, which moves the model's gain)
by gain_error, iteration_count (R + 1 iterations) by logic_bench, and
dummy_phase, in the core's layout, by LVS in `signoff run
signoff/core.toml`. vbp_decoupling and vcasn_replica_source patch both the
schematic and the layout's size table, and `make layout` rebuilds them.

bias_gen.toml, with the core as a schematic, reads a gain error of 0.100,
0.114, 0.070, 0.131 and 0.137 % per iteration at typical, slow_cold,
fast_hot, sf_cold and fs_cold with the bias generator drawn (sign-off run
of ee3d2cb, the gain program in the power mode). The cost of the drawing
itself was measured with the vcasn source of 28e33e1, whose gate took its dc
level from a replica PMOS: there the same configuration run with
`--schematic` moved the gain by at most 0.033 %. That comparison was not
repeated with the OTA.

With the vcasn source of 28e33e1, 200 fF more of MIM on vcasn at the bank's
top level moved the gain error by +0.012, +0.018, +0.008, +0.005 and
-0.006 % per iteration at the five corners (`make vcasn`, run once during
design, extracted core, other blocks as schematics), against up to +0.43 %
with the bare line before it. The OTA leaves the fast path of that source
(its gate coupled to vcasn by 0.8 pF) as it was; `make vcasn` was not rerun
with it.

The model bench prints, per corner, the values put into the model (taken
from its transistor runs) beside what the error separation fits from the
model's frames (model figures), and the transistors' gain from the pairs at
R = 2 and 4. Offsets are means over the codes, in % FS per iteration, and
the local FPN is the fitted sigma of 5 by 5 windows, mean over the codes
(sign-off run of ee3d2cb):

| corner | gain_diff_pct | transistors' G | model G_1 in | model G in / fitted | offset E0_1 in | offset E0 in / fitted | FPN in / fitted | local FPN fitted | noise in / fitted |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.019 | 0.99929 | 1.00083 | 0.99939 / 0.99948 | 0.076 | 0.046 / 0.048 | 0.042 / 0.041 | 0.040 | 0.155 / 0.154 |
| slow_cold | 0.034 | 1.00008 | 1.00169 | 1.00031 / 1.00042 | 0.047 | 0.046 / 0.048 | 0.040 / 0.039 | 0.038 | 0.143 / 0.143 |
| fast_hot | 0.016 | 0.99853 | 0.99993 | 0.99858 / 0.99869 | 0.109 | 0.041 / 0.045 | 0.053 / 0.052 | 0.050 | 0.168 / 0.168 |
| sf_cold | 0.035 | 0.99906 | 1.00124 | 0.99933 / 0.99941 | 0.055 | 0.044 / 0.046 | 0.046 / 0.045 | 0.044 | 0.146 / 0.146 |
| fs_cold | 0.025 | 1.00047 | 1.00235 | 1.00063 / 1.00072 | 0.063 | 0.039 / 0.041 | 0.047 / 0.045 | 0.044 | 0.150 / 0.150 |

The model's steady gain comes from iterations 2 to 6 of the pairs at R = 1
and 6, the transistors' from iterations 3 and 4 of the pairs at R = 2 and 4
in another run; the difference left (0.016 to 0.035 %) was not split
further. The model's mismatch sigma is an estimate from four samples at
code 128.

Random copy noise per corner, from the same run (copy_noise_pct in % FS rms
per iteration, the terms in % FS rms per transfer, estimate):

| corner | copy_noise_pct | loop term | kT/C term | bias term | coarse term | tau_f |
|---|---|---|---|---|---|---|
| typical | 0.155 | 0.087 | 0.017 | 0.011 | 0.063 | 129 ns |
| slow_cold | 0.143 | 0.078 | 0.016 | 0.010 | 0.062 | 136 ns |
| fast_hot | 0.168 | 0.097 | 0.019 | 0.013 | 0.065 | 122 ns |
| sf_cold | 0.146 | 0.085 | 0.017 | 0.011 | 0.055 | 122 ns |
| fs_cold | 0.150 | 0.082 | 0.016 | 0.011 | 0.065 | 132 ns |

Noise is an estimate: ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise bench adds, in power, the .noise of the
fine loop at one fixed phase (weighted by 1 - cos(2 pi f T) so that what is
slower than a transfer cancels between write and read), kT/C on the fine
loop, the change of vbp over one transfer, and the noise that a coarse
sample leaves on the coarse gate (its .noise in the coarse phase from
100 kHz up, times gm_c at X and exp(-262.5 ns / tau_f), the part that the
fine phase does not take out). The last term misses the limit at fast_hot,
typical and fs_cold (Open items). A post script
(basalt/noise_rank.py) ranks the devices of the loop term: at fast_hot the
largest are the two registers' coarse memory transistors (0.041 % each per
transfer) and their degeneration resistors (0.038 %).

The bench that makes each figure is under benches/, one deck a row, and the
model, logic, reset and flow benches are commands. The pattern bench drives
the bank through the phase logic in d_cosim (Icarus) behind a 40 MHz clock
with 0.3 ns edges; every other transient deck replays the phase lines that
the same logic produces, recorded by `make rtl` into build/phases
(tests/test_replay.py compares a recording with the live logic, edge by
edge). Both reach the bank's own switch drivers through bridges with 0.3 ns
edges. The reference (1 uA into iref) and the code current (drawn out of
icode) are ideal sources with 10 Mohm and 0.5 pF from the pin to vss.
The noise and loop decks are small-signal analyses at one fixed phase, which
the clocked logic cannot hold, so they set the phase pins with DC sources.
The copy, fpn, gain, wake and model decks run at reltol 1e-5, because the
storage gates float between their samples and the per-iteration figure rests on
about 100 uV of gate voltage; at 1e-4 a mismatch sample moved by up to
0.18 % FS.

## Running it

The project needs, on PATH: ngspice 45 (with d_cosim and Icarus support),
Icarus Verilog, Yosys (with its built-in slang front end), OpenROAD, GNU
make, python3 with the packages of requirements.txt (gdstk draws the
layout, matplotlib the plots), the sky130A PDK under PDK_ROOT (default
/opt/pdk), OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow),
and `signoff`, the sign-off command of this machine. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in signoff/pending.

Set up and run everything, as CI does:

    bash .ci/run

Run the tests and the sign-off alone (this is the test command that CI calls):

    make check

While designing, one bench at one corner:

    make bench BENCH=gain CORNER=fast_hot

The element's main job at typical, in about a minute (see "Trying it"):

    make demo

`make rtl` builds the d_cosim model and records the phase lines of the bench
programs into build/phases. `make gmid` sweeps the gm/ID tables into
build/gmid and remakes doc/plots/gmid.png, which is committed. `make layout`
draws the four blocks into build/gds/BLOCK.gds (never committed), and `make
layout-plot` also remakes doc/plots/BLOCK_layout.png. `make datasheet-plots`
remakes the datasheet's plots from a whole run of signoff/bank.toml (left in
build/signoff/bank by `make signoff`). `make crossed` runs the crossed
corners of doc/corners.rst, and `make vcasn` the gain bench with and without
200 fF more on vcasn, each once and outside CI. `make signoff` runs the bank
on all cores and the four drawn blocks beside it on two, one after another,
and prints each log when all have ended.

## CI time

The whole CI run (`bash .ci/run` on a clean clone of d2a8bee, 8 cores, an
empty HOME) took 18.3 minutes, 1099 s of it from `make all` to the end of
sign-off. The same run held to two cores (`taskset -c 0,1 bash .ci/run`,
another clean clone of d2a8bee) took 57.7 minutes and 112 CPU-minutes
(user and system time), 3463 s of it from `make all` to the end of sign-off,
with faults taking 191 s; its figures equal those of the 8-core run and of
the sign-off run the documents quote. Both are under their aims of 30 and
100 minutes. The CI run of f039b79 took 37.7 minutes and 250 CPU-minutes on
8 cores, with the same benches less the wake bench; CPU time moves by about
2x with the machine's load, so the two runs of d2a8bee are the ones to
compare. In the run of f039b79 the copy bench (85 runs), the mismatch run
and the hold bench, whose program runs two holds of 266 transfers in all,
took most of the time.

## Open items

Every row of the specification is built, and every row but random_noise
is met with every block drawn and extracted. signoff/pending holds four
rows:

- random_noise: with the noise that a coarse sample leaves counted, the
  estimate is 0.168 % FS rms at fast_hot, 0.155 at typical and 0.150 at
  fs_cold, against 0.15. Three recorded attempts (doc/failures.rst, "The
  noise that a coarse sample leaves behind") failed: more capacitance on the
  coarse gate stays above the limit, and more degeneration of Mc either
  leaves the gate window at 1.62 V or, drawn with an 82 fF coarse MIM, meets
  the row at 0.144 but puts the gain error at 0.53 % at slow_cold, because
  the coarse sample then settles too slowly at Mc's lowest current. The row
  stays pending with its best figure, 0.168.
- vbp_decoupling: the planted fault moves random_noise, which fails without
  it, so it can catch nothing until that row is met.
- The bank drawn as one macro with its LEF, whose lock
  (signoff/element.limits.toml) is copied in, is not built yet.
- The ADD and DIV2 instructions, which the specification names as later
  work, are not built yet. The local fixed-pattern figure, its other later
  work, is in the error separation.

The gain-error stretch row is missed (0.159 % against 0.1 %) and gates
nothing. The power stretch row is met at 24.9 uW, 0.6 % under its 25 uW,
with the power mode. A supply-dip row, with a vcasn source that holds
against vss, is not built yet.

Some findings are recorded and not mended, because the binding rows they
touch are met with them:

- At fs_cold the loop bench reads 0.10 V of overdrive on the load switch,
  0.12 V on the bus switches and 0.13 V on sc and rd, short of the plan's
  0.15 V (design review, L4 and D4).
- xmn2 in the bias generator runs in triode at the cold and low-supply
  corners (doc/corners.rst); the crossed corners were not rerun with the
  vcasn source's OTA.
- The fine phase leaves about a tenth of the coarse error, because tau_f
  (122 to 136 ns) is set by the noise row, and the coarse dummy (5/8 of its
  switch) cancels part of what is left (design review, C5, D2 and D3).
- The vcasn source's gate is set by the OTA, whose loop has its natural
  frequency near 1.4 MHz (loop bench). How vcasn follows a supply step was
  not simulated, and no bench steps the supply (design review, V2). After
  a 1 us supply ramp vcasn is 40 to 150 mV low at 10 us and within 1 mV
  after 18 to 26 us (design review, H3); the pattern bench starts its first
  transfer 25 us after the ramp.
- With 200 fF more on vcasn the gain moves by 0.018 % at slow_cold, against
  the 0.02 % asked, and the bench scatters by about 0.005 %.
- At fs_cold a program that leaves a register off for exactly one transfer
  between its transfers (COPY 0 to 1, 2 to 3, 1 to 0, 3 to 2) fails: near
  full scale the copied current grows with every iteration. The gain bench
  does not run that program, and no row covers it. vcasn is not the cause:
  held ideal, code 240 still grew by 7.54 % FS over six iterations
  (doc/failures.rst, "Sleeping the readout inside the copy program").
- The copy program keeps the readout on. Idle transfers for SLEEP and WAKE
  inside its chain of copies cost offset at fs_cold (0.268 % FS at code
  224), because a register read right after its turn-on sees vcasn not yet
  settled; with vcasn ideal they cost nothing (same failure note).
- model_agreement checks the steady gain; the model's first iteration is
  checked by the logic bench only (design review, M1a).
- The transistor decks replay the bench programs, which issue the same
  transfers as the self-test sequencer, not a recording of the sequencer
  itself (design review, E5).

doc/design_review.rst keeps the reviews of the plan and of its changes with
the run that covers each finding, doc/failures.rst the design failures met so
far, doc/corners.rst the crossed corners, and doc/datasheet.rst the datasheet.
