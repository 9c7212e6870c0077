# basalt-copy

basalt-copy is the analog register bank of one processing element in a
processor-per-pixel vision array, on SKY130 (sky130A, 1.8 V devices). It holds
four signed currents in S2I switched-current registers and copies them over a
shared current bus, one transfer per 400 ns period of a 2.5 MHz clock, with a
copy gain error of at most 0.22 % per iteration at every corner on the drawn
and extracted core.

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
  ctrl_phase (40 MHz phase clock, both edges) ◄── bench_program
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
| input_cell | spice/input_cell.spice | common-gate NMOS input that holds icode near 0.1 V, a standing 0.66 uA through the diode that a matched sink takes off the output again, cascoded 1:1 PMOS mirror, output dumped to vss between loads |
| readout | spice/readout.spice | cascoded NMOS diode with a 3 uA PMOS bias, NMOS to PMOS cascode mirror into 140 kohm of res_high_po |
| bias_gen | spice/bias_gen.spice | cascode bias lines from the 1 uA bench reference through degenerated mirrors, 6.6 pF on vbp, 4 pF on vref, whose replica runs at four times J_f, and a bare 2 uA diode for vcasn |
| bank | spice/bank.spice | the whole bank |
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

The figures below come from `signoff run signoff/bank.toml` on this tree on
2026-12-20 (the run that `make check` repeats in CI), with the core drawn
and extracted (capacitances, no resistances) and the input cell, readout and
bias generator as schematics with their junction areas. signoff labels these
rows "on the schematic" because those three blocks are not drawn; the core
in every run is the extracted one. Each row is judged at the five locked
corners (typical, slow_cold, fast_hot, sf_cold, fs_cold) unless it names
fewer. The worst value over corners and codes is shown.

| row | figure | limit | worst | where | status |
|---|---|---|---|---|---|
| pattern_typical | pattern.error_pct | at most 3.5 % FS | 0.49 | typical | met |
| pattern | pattern.error_pct | at most 3.5 % FS | 0.54 | sf_cold | met |
| gain_error | gain.error_pct | at most 0.3 % | 0.219 | fast_hot | met |
| gain_error_stretch | gain.error_pct | at most 0.1 % (stretch) | 0.219 | fast_hot | missed, gates nothing |
| offset | copy.offset_pct, 17 codes | within 0.25 % FS | -0.191 | fast_hot, code 255 | met |
| six_iterations | copy.frame_shift_pct, 17 codes | within 3.5 % FS | -1.21 | fast_hot, code 255 | met |
| fixed_pattern | fpn.copy_error_pct, sigma of 20 samples | at most 0.15 % FS | 0.077 | slow_cold, code 255 | met |
| random_noise | noise.copy_noise_pct (estimate) | at most 0.15 % FS rms | 0.141 | fast_hot | met |
| hold_drift | hold.drift_pct, 50 us at 70 C | within 1 % FS | -0.62 | fast_hot | met |
| power | power.copy_uw | at most 45 uW | 38.2 | typical | met |
| power_stretch | power.copy_uw | at most 25 uW (stretch) | 38.2 | typical | missed, gates nothing |
| loop_stability | loop.phase_margin_deg | at least 45 deg | 88.9 | fs_cold | met |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | not built yet, pending |

`signoff run signoff/core.toml` on the same tree ends SIGNOFF PASS: DRC
clean in Magic and KLayout, LVS matched in netgen, the planted layout fault
caught, and the gain row of the drawn core met at every corner (0.138,
0.166, 0.219, 0.083 and 0.017 % per iteration at typical, slow_cold,
fast_hot, sf_cold and fs_cold, extracted).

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
largest are the coarse degeneration resistors of the two registers (0.038 %
each per transfer) and the destination's Mc (0.029 %).

The gain and copy decks run at reltol 1e-5, because the storage gates float
between their samples and the per-iteration figure rests on about 100 uV of
gate voltage; at the default 1e-3 it moved by 0.1 %.

The bench that makes each figure is under benches/, one deck a row. Every
transient deck drives the bank through the phase logic in d_cosim (Icarus),
with 0.3 ns bridge edges into the bank's own switch drivers, and feeds the
code and reference currents through 10 Mohm and 0.5 pF. The noise and loop
decks are small-signal analyses at one fixed phase, which the clocked logic
cannot hold, so they set the phase pins with DC sources and say so.

## Running it

The project needs, on PATH: ngspice 45 (with d_cosim and Icarus support),
Icarus Verilog, Yosys, GNU make, python3 with the packages of
requirements.txt (gdstk draws the layout), the sky130A PDK under PDK_ROOT, and
`signoff`, the sign-off command of this machine. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

Set up and run everything, as CI does:

    bash .ci/run

Run the tests and the sign-off alone (this is the test command that CI calls):

    make check

While designing, one bench at one corner:

    make bench BENCH=gain CORNER=fast_hot

`make gmid` sweeps the gm/ID tables into build/gmid and remakes
doc/plots/gmid.png, which is committed. `make layout` draws the core into
build/gds/core.gds (never committed), and `make layout-plot` also remakes
doc/plots/core_layout.png. `make crossed` runs the crossed corners of
doc/corners.rst, once and outside CI. The whole CI run took 75 minutes
(4529 s) on 8 cores, measured on a clean clone on this machine on
2026-12-20, of which the bank's benches took 69 (4137 s). The copy bench (17
codes at five corners) and the mismatch run (20 samples of three codes at two
corners) are most of it, on the extracted core at reltol 1e-5. That is
within CI's 120 minutes but well over the 30 that CI aims at, and it is
listed under the open items.

## Open items

signoff/pending lists every row not met and every part not built yet: the
real-number register model and its bench, the self-test sequencer with its
bench, reset test and OpenROAD flow, the error-separation package, the
datasheet, and the planted faults that come with the model and the
sequencer. Two stretch rows are missed (gain error 0.219 % against 0.1 %,
power 38.2 uW against 25 uW); they gate nothing.

Some findings are recorded and not mended, because every binding row is met
with them:

- At fs_cold the loop bench reads 0.10 V of overdrive on the load switch,
  0.12 V on the bus switches and 0.13 V on sc and rd, short of the plan's
  0.15 V (design review, L4 and D4).
- Two bias_gen devices (xmn2, xmpnc) run in triode at the cold and
  low-supply corners, locked and crossed (doc/corners.rst).
- CI takes 75 minutes on 8 cores, against an aim of 30.
- The fine phase leaves about a tenth of the coarse error, because tau_f
  (122 to 136 ns) is set by the noise row, and the coarse dummy (5/8 of its
  switch) cancels part of what is left (design review, C5, D2 and D3).

doc/design_review.rst keeps the reviews of the plan and of its changes with
the run that covers each finding, doc/failures.rst the design failures met so
far, and doc/corners.rst the crossed corners.
