basalt-copy register bank
=========================

basalt-copy is the analog register bank of one processing element of a
processor-per-pixel vision array, on SKY130 (sky130A, 1.8 V devices). It
holds four signed currents in S2I switched-current registers and copies
them over a shared current bus, one transfer per 400 ns period of a 2.5 MHz
transfer clock. A copy iteration is two transfers (Y from X, then X from Y),
which restores the sign. The bank comes with its phase logic, a self-test
sequencer that runs the frame-pair acquisition of the register-copy error
characterisation paper, a real-number model of the registers, and a Python
package that separates the copy errors from frame pairs.

Every figure in this sheet is untrimmed: the bank has no trim.

Block diagram
-------------

::

  IREF --> bias_gen --> vbp vcasp vcasn vref vbr
                                |
  ICODE -> input_cell --[ld]----+
                                |       copy_bus (NMOS switches)
  reg0 (s2i_register) --[b0]----+
  reg1                --[b1]----+-- bus --[rd]--> readout --> res_high_po --> VOUT
  reg2                --[b2]----+              (ron: bias on)
  reg3                --[b3]----+
        ^ en sc sf sr per register, ld, rd, ron
  ctrl_phase (40 MHz phase clock, both edges) <-- selftest_seq <-- start, R, X, Y

Each register samples its input on a coarse memory transistor and then lets
a small fine memory transistor sample the coarse error while the source is
still connected, so the coarse switch's charge and the output conductance
drop out. A register that is not addressed turns its bias off and holds.
In the power mode the readout sleeps between groups of reads, and the input
cell's output branch is on only during LOAD and a READ of the input cell.

Pins
----

Analog bank (``spice/bank.spice``, subcircuit ``bank``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - type
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - current in
     - bias reference, 1 uA into the pin from an ideal source in parallel
       with 10 Mohm and 0.5 pF to vss
   * - icode
     - current in
     - code current, 0 to 1.7 uA (full scale, FS) drawn out of the pin during
       LOAD, by an ideal sink in parallel with 10 Mohm and 0.5 pF to vss
   * - vout
     - voltage out
     - readout into res_high_po (about 140 kohm), 0.2 pF frame sampler load
   * - en0..en3
     - digital in
     - register bias on; a register with en low holds
   * - b0..b3
     - digital in
     - register onto the bus
   * - sc0..sc3, sf0..sf3, sr0..sr3
     - digital in
     - coarse sample, fine sample, fine-gate reset to vref
   * - ld, rd
     - digital in
     - input cell onto the bus (and its output branch on), bus into the
       readout
   * - ron
     - digital in
     - readout bias on; raise it at least eight transfers before a READ
       and move it only in a transfer in which no en line moves

Self-test sequencer (``rtl/selftest_seq.sv``, drives ``ctrl_phase``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - type
     - function
   * - clk, rst_n
     - in
     - 40 MHz phase clock (both edges used); asynchronous active-low reset
   * - start
     - in
     - begin one frame pair, taken when idle
   * - repeats[2:0]
     - in
     - R, 1 to 6
   * - reg_x[1:0], reg_y[1:0]
     - in
     - registers X (loaded and read) and Y
   * - busy, done, error
     - out
     - running; one clock at the end of frame A; refused start (R = 0,
       R > 6, X = Y), held until the next start
   * - frame_b, frame_a
     - out
     - frame sampler strobes during the reads of frame B and frame A
   * - en, b, sc, sf, sr, ld, rd, ron
     - out
     - phase lines to the bank; ron stays high

Operating conditions
--------------------

================================  ==============================================================
supply                            1.62 to 1.98 V
temperature                       0 to 70 C
bias reference                    1 uA into iref, ideal, with 10 Mohm and 0.5 pF to vss
code current                      0 to 1.7 uA drawn out of icode, ideal, with 10 Mohm and 0.5 pF to vss
transfer clock                    2.5 MHz (16 cycles of the 40 MHz phase clock)
VOUT load                         0.2 pF
power-up to first transfer        25 us after a 1 us ramp, reference on
================================  ==============================================================

Every bench drives iref and icode this way. The 10 Mohm takes part of the
reference, so a little less than 1 uA reaches iref, and the bias currents
and the power scale with the current that reaches the pin. The input cell
is a common-gate NMOS, so the code current must be drawn out of icode.

The bias lines need tens of us after the supply ramps up, and a first
transfer 10 us after the ramp fails, with copies off by several % FS. 10 us
after a 1 us ramp vbp is still 68 to 185 mV and vcasn 40 to 150 mV from
their levels, and vcasn comes within 1 mV of its level 18 to 26 us after the
ramp (review runs with the registers idle, the bias generator as a schematic
and the core extracted). The pattern bench ramps the supply from 0 V in 1 us
and starts its program 25 us later, and that wait, after that ramp, is the
one the benches show.

Timing of a transfer
--------------------

Times from the start of the transfer (the phase clock's rising edge):

============  =================================  =================================
time          source register                    destination register
============  =================================  =================================
-12.5 ns      en on, unless on already           en on, unless on already
0 ns          bus switch on                      bus switch and sr on
12.5 ns                                          sc on (coarse sample)
87.5 ns                                          sc off
100 ns                                           sf on, sr still on
112.5 ns                                         sr off (fine sample, 262.5 ns)
375 ns                                           sf off
387.5 ns      bus switch off; en drops unless    the same
              used next
============  =================================  =================================

A READ puts the register (or the input cell) on the bus with rd on, and the
frame sampler averages VOUT from 300 to 385 ns. A frame read after n
transfers carries the sign (-1)^n.

Instructions
------------

``ctrl_phase`` takes one instruction per transfer (``op``, ``src``,
``dst`` and ``go``, sampled 200 ns into the transfer before):

====  ===========  =======================================================
op    instruction  transfer
====  ===========  =======================================================
0     IDLE         nothing moves
1     LOAD d       the input cell into register d (dst 0 to 3)
2     COPY s, d    register s into register d (src and dst 0 to 3, unequal)
3     READ s       register s (src 0 to 3), the input cell (4) or nothing
                   (5, for V0) into the readout
4     WAKE         idle, ron rises 200 ns into the transfer
5     SLEEP        idle, ron falls 200 ns into the transfer
====  ===========  =======================================================

Any other instruction, one with go low, or one whose fields are out of
range is an empty transfer. ron is high after reset.

Power mode
----------

A copy needs only the registers and the bias lines. A program can put the
readout to sleep with SLEEP after a group of reads and must WAKE it at
least eight transfers (3.2 us) before the next group, because the readout's
source and cascodes take charge from vbr and vcasp when they turn off and
vbr recovers with a time constant near 450 ns and a slower tail. The input
cell's output branch follows ld by itself.

While the four registers copy in turn with the readout asleep and code 128
on the input cell, the bank draws 24.9 uW at typical (extracted bank,
sign-off run of ee3d2cb). A design run of the same program with ron held
high, before the input cell's branch switch, drew 42.5 uW. A read after the
readout has slept 0.4 us or 4 us, woken eight transfers before, shifts by
at most 0.0025 % FS (fs_cold, same run).

A program that sleeps the readout inside a chain of copies puts an idle
transfer between two copies, and both registers of the chain turn off and
on again there. At fs_cold that costs offset: the copy program with SLEEP
after frame A1 and WAKE before iteration 5 read 0.268 % FS per iteration at
code 224, above the 0.25 limit, where the copy program as shipped reads
0.136 (extracted bank, design runs of the copy bench). The gain row's
program puts SLEEP and WAKE between passes, where each register is off for
two transfers already, and lengthens those gaps to three.

Specification
-------------

The table gives every row of the specification with its limit and the worst
figure over the corners (typical, slow_cold, fast_hot, sf_cold and fs_cold
unless the row names fewer) and codes. Figures marked extracted come from
the whole bank with every block (core, input cell, readout and bias
generator) as drawn and extracted (capacitances, no resistances). The run
is ``make signoff`` in the work tree of ee3d2cb (2026-12-22), which leaves
spec/table.md and spec/values.csv in build/signoff/NAME for each
configuration. The gain row's program runs in the power mode.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 16 16 16

   * - row (figure)
     - limit
     - worst
     - where
     - source
     - run

   * - pattern_typical (pattern.error_pct)
     - at most 3.5 % FS
     - 0.72 % FS
     - typical
     - extracted bank
     - sign-off, pattern

   * - pattern (pattern.error_pct)
     - at most 3.5 % FS
     - 0.86 % FS
     - sf_cold
     - extracted bank
     - sign-off, pattern

   * - gain_error (gain.error_pct)
     - at most 0.3 %
     - 0.159 %
     - fs_cold
     - extracted bank
     - sign-off, gain

   * - gain_error_stretch
     - at most 0.1 % (stretch)
     - 0.159 %, missed
     - fs_cold
     - extracted bank
     - sign-off, gain

   * - core gain_error (core configuration)
     - at most 0.3 %
     - 0.151 %
     - fs_cold
     - extracted core, rest schematic
     - sign-off, core.toml gain

   * - input cell pattern (input_cell configuration)
     - at most 3.5 % FS
     - 0.57 % FS
     - sf_cold
     - extracted input cell, rest schematic
     - sign-off, input_cell.toml pattern

   * - readout pattern (readout configuration)
     - at most 3.5 % FS
     - 0.58 % FS
     - sf_cold
     - extracted readout, rest schematic
     - sign-off, readout.toml pattern

   * - bias generator gain_error (bias_gen configuration)
     - at most 0.3 %
     - 0.137 %
     - fs_cold
     - extracted bias generator, rest schematic
     - sign-off, bias_gen.toml gain

   * - offset (copy.offset_pct)
     - within 0.25 % FS, 17 codes
     - 0.142 % FS
     - fs_cold, code 208
     - extracted bank
     - sign-off, copy

   * - six_iterations (copy.frame_shift_pct)
     - within 3.5 % FS, 17 codes
     - 0.88 % FS
     - fs_cold, code 192
     - extracted bank
     - sign-off, copy

   * - fixed_pattern (fpn.copy_error_pct)
     - sigma at most 0.15 % FS
     - 0.094 % FS
     - slow_cold, code 255
     - extracted bank, 20 samples
     - sign-off, fpn

   * - random_noise (noise.copy_noise_pct)
     - at most 0.15 % FS rms
     - 0.168 % FS rms (estimate), missed, pending
     - fast_hot
     - extracted bank
     - sign-off, noise

   * - hold_drift (hold.drift_pct)
     - within 1 % FS in 50 us at 70 C
     - -0.66 % FS
     - fast_hot
     - extracted bank
     - sign-off, hold

   * - power (power.copy_uw)
     - at most 45 uW
     - 24.9 uW
     - typical
     - extracted bank
     - sign-off, power

   * - power_stretch
     - at most 25 uW (stretch)
     - 24.9 uW, met
     - typical
     - extracted bank
     - sign-off, power

   * - loop_stability (loop.phase_margin_deg)
     - at least 45 deg
     - 82.2 deg
     - fs_cold
     - extracted bank
     - sign-off, loop

   * - model_agreement (model.gain_diff_pct)
     - within 0.1 %
     - 0.035 %
     - sf_cold
     - model against extracted bank
     - sign-off, model

   * - wake_error (wake.error_pct), the project's own row
     - at most 0.01 % FS
     - 0.0025 % FS
     - fs_cold
     - extracted bank
     - sign-off, wake

   * - logic_bench (logic.failures)
     - 0
     - 0
     -
     - RTL on the model, Icarus
     - sign-off, logic

   * - logic_reset (reset.unknown_outputs)
     - 0
     - 0
     -
     - RTL, Icarus
     - sign-off, reset

   * - flow_setup_slack (flow.setup_slack_ns)
     - at least 0 ns
     - 5.670 ns
     - slow, 5 % derate
     - routed sequencer
     - sign-off, flow

   * - flow_hold_slack (flow.hold_slack_ns)
     - at least 0 ns
     - 0.153 ns
     - fast, 5 % derate
     - routed sequencer
     - sign-off, flow

   * - flow_violations (flow.violations)
     - 0
     - 0
     -
     - routed sequencer
     - sign-off, flow

Drawn blocks
------------

Every block is drawn by its own gdstk script and extracted with
capacitances. Areas and extracted wiring are as signoff prints them in the
same run.

===========  ================  =================
block        area              extracted wiring
===========  ================  =================
core         7031 um2          844 fF
input_cell   3340 um2          254 fF
readout      1095 um2          122 fF
bias_gen     20810 um2         1077 fF
===========  ================  =================

Plots
-----

.. image:: plots/copy_frames.png

Frame A after six iterations less frame B at the 17 codes, per corner (copy
bench, extracted bank, untrimmed).

.. image:: plots/gain_corners.png

Per-iteration gain error at each corner (gain bench, extracted bank,
untrimmed), against the 0.3 % limit and the 0.1 % stretch.

.. image:: plots/noise_contributors.png

The largest contributors to the loop term of the copy noise estimate at
fast_hot, per transfer (noise bench, .noise of the extracted bank). The
coarse memory transistors and their degeneration resistors lead.

.. image:: plots/core_layout.png

The drawn core: four registers in one row and the bus switches, 221.6 by
31.7 um.

.. image:: plots/input_cell_layout.png

The drawn input cell: the gate line's 480 um resistor, the matched rows in
their guard rings, and the 40 by 40 um MIM on vg.

.. image:: plots/readout_layout.png

The drawn readout: the PMOS mirror groups above, the NMOS mirror and the
140 um load below, the enable logic at the right, under the ring of the
kick-cancel capacitors.

.. image:: plots/bias_gen_layout.png

The drawn bias generator: its MIMs in one row over the PMOS and NMOS bands.

Notes
-----

- Every figure is untrimmed; the bank has no trim.
- Random copy noise is an estimate from .noise and kT/C: ngspice has no
  periodic noise analysis, and its devices are silent in transient. It
  counts the noise that a coarse sample leaves after the fine phase, which
  puts it over the limit at fast_hot, typical and fs_cold.
- The model's figures (model_agreement and the fitted gain, offset, fixed
  pattern, local fixed pattern of 5 by 5 windows and noise beside it) come from the real-number model, whose
  parameters the model bench takes from transistor runs of the extracted
  bank at the same corner: a first iteration after a load and a steady one
  from frame pairs at R = 1 and 6, compared with the transistors' gain from
  pairs at R = 2 and 4 in a run of its own. Its mismatch sigma is an
  estimate from four samples.
- The logic rows come from Icarus (logic bench, reset test) and from the
  routed sequencer with ctrl_phase inside (OpenROAD, sky130_fd_sc_hd, slow
  and fast Liberty with a 5 % derate).
- The hold row is judged over two holds of 50 us at 70 C: one with the rest
  of the bank idle, and one while the other three registers copy in turn,
  whose worst is -0.46 % FS (fast_hot and slow_cold).
- The loop-stability row includes the loop that holds vcasn to its replica
  (82.2 to 83.0 deg); the sampling loops read 88.9 to 90.0 deg.
- The gain-error stretch row is missed (0.159 % against 0.1 %) and gates
  nothing. The power stretch row is met, at 24.9 uW against 25 uW, with the
  readout asleep while the registers copy.
- The per-iteration gain depends on the program. The gain row's program
  copies each register pair back and forth in consecutive transfers (0 to
  1, 1 to 0, then 2 to 3, 3 to 2), so a register stays on between the two
  transfers of an iteration and holds with its bias off while the other
  pair copies. SLEEP follows the first pass's reads and WAKE comes before
  pass 5, so the readout sleeps over passes 2 to 4. The model bench's
  single pair runs the sequencer's program, with both registers on from
  the load to frame A. At fs_cold a program that leaves a register off for
  exactly one transfer between its transfers (COPY 0 to 1, 2 to 3, 1 to 0,
  3 to 2) fails: near full scale the copied current grows with every
  iteration.
