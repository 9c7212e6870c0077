# basalt-copy

basalt-copy is the analog register bank of one processing element in a
processor-per-pixel vision array, on SKY130 (sky130A, 1.8 V devices). It holds
four signed currents in S2I switched-current registers and copies them over a
shared current bus, one transfer per 400 ns period of a 2.5 MHz clock, with a
copy gain error of at most 0.21 % per iteration at every corner on the drawn
and extracted core.

## Trying it

    make demo

builds the phase logic and the layouts, runs the pattern bench at typical
(about a minute) and prints what each register was given and what it gives
back, in codes of full scale:

```
register  code written  input cell read  register read back
reg0               255            255.0               256.3
reg1                 0              2.7                 3.3
reg2                85             86.5                88.3
reg3               170            170.7               171.7
```

The input cell's code current goes through the readout straight ("input
cell read") and through the register after one or two transfers ("register
read back"); the pattern row judges their difference against full scale.
The table above is from a run with the core, input cell and readout
extracted and the bias generator as a schematic. The tools it needs are
listed under "Running it".

## Block diagram

```
  IREF ──► bias_gen ──► vbp vcasp vcasn vref vbr
                              │
  ICODE ─► input_cell ──[ld]──┤
                              │        copy_bus (NMOS switches)
  reg0 (s2i_register) ──[b0]──┤
  reg1                ──[b1]──┼── bus ──[rd]──► readout ──► res_high_po ──► VOUT
  reg2                ──[b2]──┤
  reg3                ──[b3]──┘
        ▲ en sc sf sr per register, ld, rd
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
| input_cell | spice/input_cell.spice | common-gate NMOS input that holds icode between about 0.1 and 0.15 V, a standing current of about 0.6 uA through the diode that a matched sink takes off the output again, cascoded 1:1 PMOS mirror, output dumped to vss between loads; drawn |
| readout | spice/readout.spice | cascoded NMOS diode with a 3 uA PMOS bias, NMOS to PMOS cascode mirror into 140 kohm of res_high_po; drawn |
| bias_gen | spice/bias_gen.spice | cascode bias lines from the 1 uA bench reference through degenerated mirrors, 6.6 pF on vbp, 4 pF on vref, whose replica runs at four times J_f, and a bare 2 uA diode for vcasn |
| bank | spice/bank.spice | the whole bank |
| ctrl_phase | rtl/ctrl_phase.sv | one instruction (LOAD, COPY, READ) into the phase lines of a transfer |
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

## Logic, model and error separation

The self-test sequencer runs the frame-pair acquisition of the register-copy
error characterisation paper (section III): a start loads the input cell's
code into register X, reads X as frame B, runs R copy iterations (Y from X,
X from Y) and reads X as frame A, with a strobe for the frame sampler on
each read. It refuses R = 0, R above 6 and X = Y (error set, no phase line
moves), and its reset is asynchronous. It goes through the kit's stock
OpenROAD flow on sky130_fd_sc_hd with flow/run.sh (slow and fast Liberty,
5 % derate); with ctrl_phase inside it is 396 cells.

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
sigma (equations (14), (15) and (26)) and the random copy noise (equations
(20) to (24), with the gain-adjusted count summed in power). Its command
line runs it on a frame file:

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

The core (four registers and the bus switches) is drawn by one gdstk script,
layout/core_layout.py, whose device sizes sit in one table at its top and
follow the schematics. Each register is one slice of 53.2 um, placed four times
by reference, with the bus end beside them, 221.6 by 31.7 um (7031 um2) in
all. A slice has two rows of phase drivers, the NMOS analog row, the PMOS row
and a band of passives between them (the two degeneration resistors, the
coarse gate's MIM and the fine gate's MOS capacitor). Mc and Mf carry dummy
gates and a guard ring each, the storage nets stay on metal 2 straps in their
own row, and the phase lines cross on metal 3 away from them.

signoff/core.toml clears the drawing in Magic and KLayout (DRC) and netgen
(LVS), extracts it with capacitances (no resistances) and runs the gain bench
on the extracted core inside the whole bank. signoff/bank.toml uses the same
extracted core for every bench, with the other blocks as schematics.

## Results

The figures below come from `signoff run signoff/bank.toml` in the CI run of
f2eb685 (`bash .ci/run` on a clean clone, 2026-12-20), with the core drawn
and extracted (capacitances, no resistances) and the input cell, readout and
bias generator as schematics with their junction areas. signoff labels the
analog rows "on the schematic" because those three blocks are not drawn; the
core in every run is the extracted one. Each row is judged at the five
locked corners (typical, slow_cold, fast_hot, sf_cold, fs_cold) unless it
names fewer, and the worst value over corners and codes is shown. Every
figure is untrimmed.

| row | figure | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| pattern_typical | pattern.error_pct | at most 3.5 % FS | 0.73 | typical | extracted core | met |
| pattern | pattern.error_pct | at most 3.5 % FS | 0.87 | sf_cold | extracted core | met |
| gain_error | gain.error_pct | at most 0.3 % | 0.208 | fast_hot | extracted core | met |
| gain_error_stretch | gain.error_pct | at most 0.1 % (stretch) | 0.208 | fast_hot | extracted core | missed, gates nothing |
| offset | copy.offset_pct, 17 codes | within 0.25 % FS | -0.131 | fast_hot, code 255 | extracted core | met |
| six_iterations | copy.frame_shift_pct, 17 codes | within 3.5 % FS | -0.91 | fast_hot, code 255 | extracted core | met |
| fixed_pattern | fpn.copy_error_pct, sigma of 20 samples | at most 0.15 % FS | 0.061 | fast_hot, code 255 | extracted core | met |
| random_noise | noise.copy_noise_pct (estimate) | at most 0.15 % FS rms | 0.141 | fast_hot | extracted core | met |
| hold_drift | hold.drift_pct, 50 us at 70 C | within 1 % FS | -0.66 | fast_hot | extracted core | met |
| power | power.copy_uw | at most 45 uW | 40.5 | typical | extracted core | met |
| power_stretch | power.copy_uw | at most 25 uW (stretch) | 40.5 | typical | extracted core | missed, gates nothing |
| loop_stability | loop.phase_margin_deg | at least 45 deg | 88.9 | fs_cold | extracted core | met |
| model_agreement | model.gain_diff_pct | within 0.1 % | 0.090 | sf_cold | model against extracted core | met |
| logic_bench | logic.failures | 0 | 0 | | RTL on the model, Icarus | met |
| logic_reset | reset.unknown_outputs | 0 | 0 | | RTL, Icarus | met |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 5.653 | slow | routed sequencer, OpenROAD | met |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.139 | fast | routed sequencer, OpenROAD | met |
| flow_violations | flow.violations | 0 | 0 | | routed sequencer | met |

`signoff run signoff/bank.toml` ends SIGNOFF PASS. The four planted faults
are caught: vbp_decoupling by random_noise, vcasn_decoupling (a
capacitor on vcasn that moves the model's gain) by gain_error, and
iteration_count (R + 1 iterations) by logic_bench; dummy_phase, in the
layout, is caught by LVS in `signoff run signoff/core.toml`, which also ends
SIGNOFF PASS with the gain row of the drawn core met at every corner
(0.118, 0.147, 0.208, 0.065, 0.002 % per iteration at typical, slow_cold, fast_hot, sf_cold and
fs_cold, extracted).

The model bench prints, per corner, the values put into the model (taken
from its transistor runs) beside what the error separation fits from the
model's frames (model figures), and the transistors' gain over the
sequencer's program. Offsets are means over the codes, in % FS per iteration:

| corner | gain_diff_pct | transistors' G | model G in / fitted | offset in / fitted | FPN in / fitted | noise in / fitted |
|---|---|---|---|---|---|---|
| typical | 0.046 | 0.99971 | 1.00018 / 1.00018 | 0.014 / 0.028 | 0.029 / 0.028 | 0.126 / 0.125 |
| slow_cold | 0.041 | 1.00028 | 1.00064 / 1.00069 | -0.015 / -0.001 | 0.022 / 0.021 | 0.114 / 0.113 |
| fast_hot | 0.015 | 0.99890 | 0.99896 / 0.99905 | 0.040 / 0.052 | 0.025 / 0.024 | 0.141 / 0.141 |
| sf_cold | 0.090 | 0.99960 | 1.00052 / 1.00050 | -0.026 / -0.012 | 0.023 / 0.022 | 0.124 / 0.123 |
| fs_cold | 0.076 | 1.00071 | 1.00151 / 1.00147 | -0.014 / 0.002 | 0.032 / 0.031 | 0.119 / 0.118 |

The model's gain comes from the first iteration after a load, the
transistors' from iterations 2 to 6 of the same program, and that is most
of the difference at the cold corners. The model's mismatch sigma is an
estimate from four samples at code 128.

Random copy noise per corner, from the same run (% FS rms per iteration,
estimate):

| corner | copy_noise_pct | loop term | kT/C term | bias term | tau_f |
|---|---|---|---|---|---|
| typical | 0.126 | 0.087 | 0.017 | 0.012 | 129 ns |
| slow_cold | 0.114 | 0.078 | 0.016 | 0.010 | 136 ns |
| fast_hot | 0.141 | 0.097 | 0.019 | 0.013 | 122 ns |
| sf_cold | 0.124 | 0.085 | 0.017 | 0.011 | 122 ns |
| fs_cold | 0.119 | 0.082 | 0.016 | 0.012 | 133 ns |

Noise is an estimate: ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise bench adds, in power, the .noise of the
fine loop at one fixed phase (weighted by 1 - cos(2 pi f T) so that what is
slower than a transfer cancels between write and read), kT/C on the fine
loop, and the change of vbp over one transfer. A post script
(basalt/noise_rank.py) ranks the devices of the loop term: at fast_hot the
largest are the two registers' coarse memory transistors (0.042 % each per
transfer) and their degeneration resistors (0.038 %).

The bench that makes each figure is under benches/, one deck a row, and the
model, logic, reset and flow benches are commands. The pattern bench drives
the bank through the phase logic in d_cosim (Icarus) behind a 40 MHz clock
with 0.3 ns edges; every other transient deck replays the phase lines that
the same logic produces, recorded by `make rtl` into build/phases
(tests/test_replay.py compares a recording with the live logic, edge by
edge). Both reach the bank's own switch drivers through bridges with 0.3 ns
edges, and the code and reference currents come through 10 Mohm and 0.5 pF.
The noise and loop decks are small-signal analyses at one fixed phase, which
the clocked logic cannot hold, so they set the phase pins with DC sources.
The copy, fpn, gain and model decks run at reltol 1e-5, because the storage
gates float between their samples and the per-iteration figure rests on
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

`make rtl` builds the d_cosim model and records the phase lines of the bench
programs into build/phases. `make gmid` sweeps the gm/ID tables into
build/gmid and remakes doc/plots/gmid.png, which is committed. `make layout`
draws the core into build/gds/core.gds (never committed), and `make
layout-plot` also remakes doc/plots/core_layout.png. `make datasheet-plots`
remakes the datasheet's plots from a whole run of signoff/bank.toml (left in
build/signoff/bank by `make signoff`). `make crossed` runs the crossed
corners of doc/corners.rst, once and outside CI.

## CI time

The whole CI run (`bash .ci/run` on a clean clone, 8 cores) took 30
minutes, of which signoff's runs of both configurations summed to 186
CPU-minutes, measured on f2eb685 on this machine. The copy bench (17
codes at five corners on the extracted core, 66 CPU-minutes), the model
bench (34) and the mismatch run (38) are most of it. That is over
the 30 minutes that CI aims at and over a budget of 160 CPU-minutes; eight
ngspice runs at once take about 1.7 times as long each as one alone, so a
machine with fewer cores needs fewer CPU-minutes but more time.

## Open items

signoff/pending is empty: every row of the specification is met, and every
part is built. Two stretch rows are missed (gain error 0.208 % against 0.1 %,
power 40.5 uW against 25 uW); they gate nothing.

Some findings are recorded and not mended, because every binding row is met
with them:

- At fs_cold the loop bench reads 0.10 V of overdrive on the load switch,
  0.12 V on the bus switches and 0.13 V on sc and rd, short of the plan's
  0.15 V (design review, L4 and D4).
- Two bias_gen devices (xmn2, xmpnc) run in triode at the cold and
  low-supply corners, locked and crossed (doc/corners.rst).
- The fine phase leaves about a tenth of the coarse error, because tau_f
  (122 to 136 ns) is set by the noise row, and the coarse dummy (5/8 of its
  switch) cancels part of what is left (design review, C5, D2 and D3).
- The model's gain (first iteration after a load) and the transistors' (later
  iterations) differ by up to 0.090 % at sf_cold, within the 0.1 % of the row
  but with little margin.
- The transistor decks replay the bench programs, which issue the same
  transfers as the self-test sequencer, not a recording of the sequencer
  itself (design review, E5).
- CI time, above.

doc/design_review.rst keeps the reviews of the plan and of its changes with
the run that covers each finding, doc/failures.rst the design failures met so
far, doc/corners.rst the crossed corners, and doc/datasheet.rst the datasheet.
