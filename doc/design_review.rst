Design review
=============

The plan of the bank was reviewed before any circuit was drawn, by reviewers who
saw only the specification, the locked limits and the plan. The table keeps
their findings, what was changed, and the bench or run that now covers each
one. Figures quoted come from the schematic runs named in the README's result
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At fs_cold and 1.62 V an NMOS switch at a 0.92 to 1.09 V node has less
       gate drive than its body-raised threshold, so full-scale LOAD, copy and
       READ fail and the coarse loop sees hundreds of kohm.
     - high
     - Node ceiling near 0.75 V: Mc is nfet_01v8_lvt at W/L = 0.5 (gm/ID near
       10 at J_c), every switch is nfet_01v8_lvt, and the cascode-gate switch
       is a transmission gate. Partly open: at fs_cold the highest X level is
       0.74 V and the input cell's side of ld 0.79 V, so the overdrive at a
       0.1 uA W/L threshold is 0.10 V for sc, 0.08 V for the bus switches and
       0.05 V for ld, short of the 0.15 V budget. Pattern and gain still pass
       there (1.7 % FS and 0.084 % per iteration).
     - ``loop`` prints ``overdrive_*_v`` at every corner; ``pattern`` and
       ``gain`` run at fs_cold and slow_cold.
   * - R2
     - The sum of gm at X did not fit the noise budget: 14 uA of class-A
       current at X gave 0.17 to 0.20 % FS per iteration at fast_hot.
     - high
     - J_c 2.2 uA, J_f 0.3 uA, PMOS source 2.5 uA at gm/ID near 3.3, fine
       phase 275 ns.
     - ``noise`` (``random_noise`` at every corner), with the loop term printed
       on its own.
   * - R3
     - Noise of the shared vbp line was left out. Its difference between a
       write and the read 400 ns later adds about 0.2 % FS per iteration with
       an undecoupled 1 uA diode.
     - high
     - vbp carries 6.6 pF of MIM capacitance against a 1 uA master diode
       (tau_b near 2 us).
     - ``noise`` prints ``bias_term_pct`` from the .noise spectrum of vbp,
       weighted by 2 (1 - cos 2 pi f T).
   * - R4
     - The pattern figure compared a register read after one inversion with
       the input cell read straight, 200 % FS at code 255 on a perfect bank.
     - high
     - V0 is taken with rd alone on the bus, and a register read after n
       transfers counts as (-1)^n (V_reg - V0). The deck states the sign of
       each register's read.
     - ``pattern`` (``pattern_typical``, ``pattern``) and its self-check
       ``sign_check_pct``, which reads near 200 %.
   * - R5
     - The readout's NMOS mirror sank current from a resistor that also went
       to vss, so VOUT sat at 0 V.
     - high
     - NMOS diode input, NMOS to PMOS cascode mirror sourcing into
       res_high_po (about 200 kohm) to vss.
     - ``pattern`` prints VOUT at codes 0 and 255 with both signs
       (``vout_*_v``).
   * - R6
     - Hold drift in ngspice is set by gmin, not by the junctions: 1e-12 S on
       every junction leaks 1.25 to 2.3 % FS over 50 us.
     - high
     - The hold deck sets gmin = 1e-15 and says why.
     - ``hold`` (``hold_drift`` at slow_cold and fast_hot, 70 C).
   * - R7
     - Coarse settling was budgeted at J_c; at Mc's lowest current tau_c was
       16 to 29 ns and left 60 to 110 nA for the fine step.
     - medium
     - Mc's gate is 4.5 um2 (about 30 fF) against a C_X of a few tens of fF.
       No bench prints tau_c at 0.5 uA yet; the coarse residual shows up in
       the gain figure instead.
     - ``gain`` at fast_hot (``gain_error``, 0.056 % per iteration), which
       copies codes 16 and 240 six times; code 240 runs its partner
       register's Mc at J_c - 0.94 FS, about 0.6 uA.
   * - R8
     - The fine loop also moves X from its code-dependent coarse level to
       about vref; at fast_hot 1.5 nA was left after 225 ns, a same-sign gain
       error of 0.087 % per transfer.
     - medium
     - Fine phase 275 ns, Mf at the current density of Mc at J_c so that vref
       sits near the mid-code coarse level, C_X kept small.
     - ``gain`` at fast_hot (``gain_error``), the same run as R7. Note that
       tau_f came out at 42 to 48 ns, not 90 ns, so the fine step settles
       well and noise pays for it (see ``random_noise``).
   * - R9
     - The offset row at code 255 holds (G - 1) FS + E0, so it bounds the
       gain error to 0.25 % less the offset.
     - medium (budget)
     - Gain budget taken as 0.25 % - abs(E0).
     - ``copy`` at codes 240 and 255 (``offset``).

Review of the first circuit
---------------------------

The first landed bank was then read as a whole by a reviewer who had no part
in it: every subcircuit and deck, the phase logic, a clean-clone CI run, the
noise bench broken down by device, and the copy bench with its inner nodes
plotted. The findings and what now covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Random copy noise missed at every corner (0.249 to 0.266 % FS rms
       against 0.15). At fs_cold the two coarse transistors' channel noise
       was 70 % of the loop term.
     - high
     - Mc is lvt 5/1 over 26 kohm of res_high_po, Mf a 0.15 scale copy of
       it, the bias mirrors are degenerated, and an lvt NMOS capacitor on
       the fine gate sets tau_f near 110 ns. The attempts are tabled in the
       failures notes.
     - ``noise`` (``random_noise`` at every corner, on the extracted core),
       whose post script prints the three largest device contributors.
   * - L2
     - The input cell could not load code 0 within a transfer, and the
       pattern bench had been reordered around it.
     - high
     - The cell has a common-gate input that holds icode near 0.1 V and a
       standing current that a matched sink takes off the output. The
       pattern program reads code 0 straight after 255 again.
     - ``pattern`` at every corner prints ``code0_residual_pct`` and
       ``code0_early_pct``, its check one slot too early (near 100 %).
   * - L3
     - Frame loops reuse one meas name, and a failed meas keeps its old
       value.
     - medium
     - None in the project, because signoff voids a run whose measure fails.
     - signoff's own run checks.
   * - L4
     - Switch overdrive at fs_cold was 0.05 V (ld), 0.08 V (bus) and 0.10 V
       (sc), short of 0.15 V.
     - medium
     - The degenerated Mc lowers the full-scale gate by 45 mV. At fs_cold
       the loop bench on the extracted core (bank run of 2026-12-20) reads
       0.10 V (ld), 0.12 V (bus) and 0.13 V (sc and rd), so these switches
       are still short of the budget, though every row passes there.
     - ``loop`` prints ``overdrive_*_v`` at every corner.
   * - L5
     - vref dropped 18 mV at the first fine-gate reset after power-up and
       took about 4 us to return.
     - low
     - The vref replica runs at four times J_f, so it recovers in about
       1 us.
     - ``gain``, ``copy`` and ``pattern`` at every corner.
   * - L6
     - The per-iteration gain depended on the program (one pair against two
       interleaved pairs).
     - medium
     - Most of it was ngspice's gmin leaking the held coarse gate, which
       grows with code. The larger, lower coarse gate (40 fF of MIM) cuts
       that part to about 0.01 %. The gain deck keeps the interleaved
       program and now runs at reltol 1e-5, because at 1e-3 its figure
       moved by 0.1 %.
     - ``gain`` at every corner, on the extracted core in both
       configurations.

The drawn core brought one more case of the same kind, found on the
extracted netlist rather than at a review: a few fF of wiring on the cascode
gates cost up to 0.8 % of gain at slow_cold through the dip of vcasn when a
register turns on. vcasn now carries no capacitor (see the failures notes).

Review of the timing change
---------------------------

The drawn core then changed the phase timing, which is part of the plan, so
the changed plan went to a reviewer who had no part in it and saw only the
specification and the plan. The first version of the change held X, the bus
and the fine gate at vref from 87.5 to 100 ns, kept the coarse phase at
12.5 to 75 ns and used a coarse dummy of 0.75 of the switch. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With 0.84 um sr and sf switches the clamp's time constant at fs_cold
       is 15 to 26 ns, so 43 to 62 % of the old charge-sharing step would
       still be on the fine gate when sr opens.
     - high
     - None. In design runs on the extracted core, switches twice as wide
       moved the gain figure at slow_cold from 0.563 to 0.572 %, and a
       clamp twice as long to 0.599 %, so the clamp's settling is not what
       limits.
     - ``copy`` (``offset`` at 17 codes) and ``gain`` at every corner on the
       extracted core.
   * - C2
     - Switch overdrive below 0.15 V at fs_cold, and an Mc at gm/ID 12 above
       the node ceiling.
     - medium
     - The Mc of the case is not the design's (lvt 5/1 over 26 kohm). The
       short switch overdrive at fs_cold is the open part of L4.
     - ``loop`` prints ``overdrive_*_v`` at every corner.
   * - C3
     - The clamp moves vref by about 0.7 mV, which recovers over 200 ns.
     - low
     - None needed. A vref capacitor four times larger moved the gain
       figure by 0.016 %.
     - ``gain`` at every corner.
   * - C4
     - The 0.75 dummy was a fit to the copy program at one code.
     - medium
     - The dummy was set again, from both programs at every corner, after
       the second change (5/8 of the switch).
     - ``copy`` at 17 codes and five corners, ``fpn`` (mismatch) at
       slow_cold and fast_hot.
   * - C5
     - The fine phase leaves about 9 % of the coarse error, more than the
       4.3 % that the coarse budget assumes.
     - medium
     - Agreed, and it is the root of both changes. tau_f cannot come down
       without missing ``random_noise`` (the noise attempts in the failures
       notes), so the coarse error that reaches the fine step was cut
       instead.
     - ``gain``, ``copy`` and ``noise`` at every corner.

The interleaved gain program then read 0.563 % at slow_cold, and the timing
moved again: a register turns on one half period before its transfer, the
coarse phase runs to 87.5 ns, the clamp to 112.5 ns, and the coarse dummy
is 5/8 of the switch. The plan as it then stood went to a second reviewer
who had seen neither it nor the first review:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The early turn-on needs the next instruction by 387.5 ns, or en
       drops for one half period between two transfers of the same
       register.
     - high
     - None needed. ctrl_phase takes the next instruction at 200 ns, so en
       at the last half period is known, and a register used in two
       transfers in a row stays on.
     - ``tb_ctrl_phase`` checks every line at every half period against the
       timing table and counts glitches.
   * - D2
     - At 262.5 ns and tau_f near 114 ns the fine phase leaves 10 % of the
       coarse error, and the noise budget leaves no room for a shorter
       tau_f.
     - medium
     - Recorded, as C5. The gain and offset rows are judged with this
       residual included.
     - ``gain``, ``copy`` and ``noise`` at every corner.
   * - D3
     - The 5/8 dummy cancels a settling residual rather than the switch's
       charge split, and its effect scales with the switch overdrive, which
       differs widely between corners and codes.
     - medium
     - Recorded. The width was chosen on both programs at every corner, and
       the rows judge it at every code.
     - ``copy`` at 17 codes and five corners (with the corners' supplies),
       ``fpn`` at slow_cold and fast_hot.
   * - D4
     - From the kit's threshold figures the coarse switch would have only
       0.03 to 0.05 V of overdrive at a 0.75 V node.
     - medium
     - The loop bench reads the switches' overdrive from the models at each
       corner; where it is short of 0.15 V it stays in L4.
     - ``loop`` prints ``overdrive_*_v`` at every corner.
   * - D5
     - The frame window straddles 387.5 ns, where rd opens and the next
       registers turn on.
     - low
     - None needed. The decks average VOUT from 300 to 385 ns of a READ.
     - ``pattern``, ``copy`` and ``gain`` decks.
   * - D6
     - The plan's tau_b >= 2 us row for bias lines covers vcasn, which is a
       bare line that must recover within 100 ns.
     - low
     - vcasn only drives cascode gates, so its own noise reaches X through
       the cascodes and is counted in the noise bench's loop term with the
       rest of bias_gen. Its recovery is what the gain figure judges.
     - ``noise`` and ``gain`` at every corner.

Review of the benches, the model and the sequencer
--------------------------------------------------

The sign-off run took about 530 CPU-minutes, far over what a CI run on a
small machine can hold, and the remaining parts of the plan (register model,
its bench, the self-test sequencer) were still to be built. The changed plan
went to a reviewer who had no part in it and saw only the specification, the
locked limits and the plan. In short, the change is: every transient deck but
``pattern`` replays the phase lines recorded from the same RTL (a d_source
vector file) in place of running the logic in d_cosim behind an analog clock,
whose edges cost half of all time points; the copy, fpn and power programs
lose their idle and intermediate read transfers; the model bench and the
sequencer are added. The findings:

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - E1
     - The model's gain came from a least-squares slope over five codes at
       R = 1, the transistors' from a chord between codes 16 and 240 at
       R = 1 and 6. An offset bent at one end of the range (for example
       -0.15 % FS at code 0 only) moves the two estimators apart by 0.1 %,
       so the row could fail on a perfect model, or hide a gain error in it.
     - high
     - One deck now runs the sequencer's program at R = 1 and R = 6 at the
       same five codes. The model takes its gain and offsets from the R = 1
       pairs, and the transistors' gain is the ratio of the least-squares
       slopes at R = 6 and R = 1 over the same codes, which is the
       error separation's convention (the part linear in the signal). Only
       the interpolation of E0 between the five codes, where the error
       separation fits 17, is left between them.
     - ``model`` at every corner; ``tests/test_model_fit.py``.
   * - E2
     - With R replaced by the gain-adjusted count alone, equation (11) still
       holds the gain error: E0 + (G - 1) B. The copy bench's (A6 - A1)/5
       does too, so the offset row at code 255 caps the gain error near
       0.25 %.
     - medium
     - The error separation also removes (G^R - G) times the mean frame B
       before it divides, so its E0 is free of gain (the planted sets with
       G = 0.93 check it). The offset row keeps the specification's
       definition, gain included, as the first review's R9 already says.
     - ``tests/test_errsep.py``; ``copy`` at 17 codes.
   * - E3
     - The live logic's clock had 4 ns ramps, so its edges came about 2 ns
       later than the recordings and moved with the time step, and nothing
       compared a recording with the live logic.
     - medium
     - The pattern bench's clock is back to 0.3 ns ramps; it starts 8.5
       periods before the reset release. A test records the copy program
       and runs the same program live in d_cosim: every edge of the 23
       lines agrees, the live ones 0 to 0.2 ns late (the adc_bridge passes
       the clock's crossing on at the next time point).
     - ``tests/test_replay.py``.
   * - E4
     - The dac_bridges drive the phase pins with ideal 0.3 ns ramps and no
       source impedance.
     - medium
     - None needed. The phase pins drive the bank's own drivers (the local
       inverters in each register and in the bus), which are transistors
       and drive the switch gates; the bridges load only those inverters'
       inputs.
     - every transient deck, through ``spice/core.spice`` and its layout.
   * - E5
     - The recorded programs come from the bench programs, so a slip in the
       self-test sequencer never reaches the transistors.
     - low
     - The sequencer's sequence is checked against the model in the logic
       bench at every R and register pair, and the model bench acquires its
       frames through the sequencer. The transistor decks replay the bench
       program that issues the same transfers; recording the sequencer
       itself for them is left open.
     - ``logic``; ``model``.
   * - E6
     - The recorded decks release reset 0.16 ns before a clock edge, inside
       a recovery window.
     - low
     - None needed. ctrl_phase and selftest_seq take rst_n through a
       two-flop synchroniser, and the release comes 12.7 ns before the
       rising edge that samples it (0.16 ns before a falling one, which
       the synchroniser does not use). The flow times recovery and removal.
     - ``flow`` (hold figure includes removal).
   * - E7
     - The model's mismatch sigma comes from four samples at code 128, a
       90 % interval of 0.34 to 1.61 times the true sigma.
     - low
     - Kept, and called an estimate from four samples wherever it is shown;
       the row that judges mismatch is fixed_pattern with 20 samples at
       three codes.
     - ``model`` prints it beside the fitted value.
   * - E8
     - About 110 CPU-minutes in all, near 55 minutes of CI on two cores,
       almost twice the specification's 30-minute aim; about 12 CPU-minutes
       repeat runs that other benches make.
     - low
     - Recorded in the README with the measured CI time: 30 minutes on 8
       cores, 186 CPU-minutes summed over sign-off's runs (copy 66, mismatch
       38, model 34). Benches share no results, so the model bench makes its
       own runs.
     - the CI run in the README.

Review of the landed bank, and the model's first iteration
----------------------------------------------------------

The landed bank was read again on a clean clone, with a 24-iteration chain of
one register pair on the extracted core (codes 16 and 240), the copy bench's
waveforms at fs_cold, the supply current split by block at typical, and the
error separation run on frame sets with planted values, which it recovered.
Three findings came out of it (M1 to M3). The model change that answers M1
then went to a reviewer who had no part in it and saw only the specification
and the changed plan (M1a to M1i).

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - M1
     - model_agreement read 0.090 % against its 0.1 % at sf_cold. The model
       took its gain from the first iteration after a load, and the
       transistors' figure came from iterations 2 to 6; in the chain at
       fast_hot the first iteration lost 0.16 % and iterations 2 to 24
       lost 0.084 % each.
     - medium
     - The model has a first iteration after a load (G_1, E0_1(c), for a
       content's hops 0 to 2) and a steady one (G, E0(c)), both from frame
       pairs at R = 1 and 6 at five codes. The transistors' gain comes from
       a run of its own at R = 2 and 4 at the same codes (bench program
       repeats_check), so no frame the model was built from is compared
       with it. model_agreement now reads 0.021 to 0.038 % at the five
       corners (CI run of 28e33e1, every block extracted).
     - ``model`` at every corner; ``tests/test_model_fit.py``.
   * - M2
     - At fs_cold vcasn dipped from 0.93 to 0.805 V at every register
       turn-on, and its recovery set the main figure: 50 fF on the line at
       the bank's top level moved the gain error from 0.147 to 0.227 % at
       slow_cold, and 150 fF failed the row. The drawn bias generator and
       its route add about that much.
     - high
     - The 2 uA source of vcasn is a quasi-floating-gate PMOS (six lvt 4/1
       units at gm/ID near 16, gate coupled to vcasn by 0.8 pF, held to a
       replica through a 1 Mohm triode PMOS), so it pulls the line up hard
       during a dip; 0.5 uA more supply current. 200 fF of MIM on vcasn now
       moves the gain error by -0.006 to +0.018 % per iteration over the
       five corners (make vcasn, extracted core). The drawn bias generator
       moves it by at most 0.033 % against its schematic (bias_gen.toml,
       core as schematic). doc/failures.rst keeps the four attempts before
       it.
     - ``make vcasn`` (run once, outside CI); ``gain_error`` in
       ``bias_gen.toml`` and ``bank.toml``.
   * - M3
     - The README gave 30 minutes and 186 CPU-minutes for CI, measured while
       the machine ran other simulations; a clean clone at the review took
       992 s with about 97 CPU-minutes of sign-off runs. Three new
       configurations come with the drawn blocks.
     - low
     - Measured again on a clean clone with an empty HOME: 22.5 minutes on
       8 cores and 136 CPU-minutes in all (CI run of 28e33e1), with the
       four block configurations run on two cores beside the bank. A run on
       two cores was not made.
     - the CI run in the README.
   * - M1a
     - The figure compares steady gains only. The error separation's
       per-code readout offset F(c) absorbs a first iteration that differs,
       so a model whose first-iteration map were wrong or switched off
       would still pass.
     - high
     - Partly mended. The transistors' gain now comes from pairs at R = 2
       and 4 that the parameters never saw, so the figure checks that the
       steady gain of iterations 2 to 6 predicts iterations 3 and 4. The
       first-iteration map itself is checked by the logic bench, whose
       expected frames now come from typed-in parameters and its own
       transfer equation: a model that gave hop 3 the first map failed 23
       of its checks. No row compares model frames with transistor frames
       at a held-out R; that is left open.
     - ``model``; ``logic``.
   * - M1b
     - The chain's 0.076 % first-iteration excess at fast_hot does not fit
       the old model's 0.015 % there, so much of the excess is offset, not
       gain.
     - medium
     - The model bench prints G_1 and the mean E0_1 beside G and the mean
       E0 at every corner, and the README's model table gives them.
     - ``model`` (model_gain_first_in, model_offset_first_mean_in_pct).
   * - M1c
     - With parameters at codes 16 to 240 (the first form of this change)
       and the comparison at 0 to 255, an offset bent at code 0 alone
       (-0.1 % FS) moves the two gains apart by 0.07 %.
     - medium
     - Both runs are now at codes 0, 64, 128, 192 and 255.
     - ``model``.
   * - M1d
     - The 0.02 to 0.04 % left between model and transistors is not
       explained, and each figure is one run.
     - medium
     - The frames decks run at reltol 1e-5, where the gain deck agreed with
       1e-6 within 0.005 %, and every frame averages VOUT over 300 to
       385 ns of its transfer. The remainder comes from the iterations
       that the two gains cover (2 to 6 against 3 and 4) and from E0
       interpolated between five codes where the error separation fits 17.
       Not split further.
     - ``model``.
   * - M1e
     - The model bench costs about 6.3 CPU-minutes per corner, 31.5 in all.
     - medium
     - Recorded with the CI time (M3).
     - the CI run in the README.
   * - M1f
     - The logic bench computed its expected frames with the model's own
       functions, so a slip at the hop boundary would pass.
     - low
     - Mended as in M1a.
     - ``logic``.
   * - M1g
     - The first iteration's excess may come from the partner register's
       history (its content before the first write), not from the hop.
     - low
     - Not mended. The sequencer's program is the same in the parameter
       run and in the model's acquisition, so the first map holds what that
       program does; a run with the partner preloaded was not made.
     - none.
   * - M1h
     - The model's mismatch sigma rests on four samples at code 128.
     - low
     - Kept, as in E7, and called an estimate from four samples.
     - ``model``.
   * - M1i
     - A load takes the first iteration's map, which no run measured.
     - low
     - Not mended. No figure rests on the model's frame B level, because
       the error separation uses frame B as read.
     - none.

The vcasn mend (M2) went to another reviewer who had no part in it and saw
only the specification and the changed plan, in its form with the gate's
bias resistor off while the gate was low. The reviewer worked through it with
benches of its own on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - V1
     - Start-up. The gate's bias resistor conducted only through junction
       leakage while the gate was low, so a supply ramp from 0 V left the
       gate 37 to 145 mV low and vcasn at 1.25 V (tt, 1.8 V) or 1.53 V (ff,
       1.98 V, 70 C), for seconds to hours. The benches that start from an
       operating point could not show it.
     - high
     - Found by the pattern bench at the same time (pattern 7.56 % FS at
       fast_hot). The bias resistor is now a long PMOS in triode, about
       1 Mohm, which brings the gate back within about 8 us of the ramp at
       slow_cold. A reset switch would need a phase line into the bias
       generator, which it does not have.
     - ``pattern`` at every corner (it ramps vdd from 0 V with the
       reference on and waits 25 us).
   * - V2
     - With the gate held by charge, vcasn follows a supply step: 1.98 to
       1.62 V in 1 us sends it from 0.932 to 0.687 V (tt), for as long as
       the gate takes to settle.
     - medium
     - With the 1 Mohm resistor the gate settles in a few us rather than
       seconds, so a step costs a few us of wrong vcasn. No bench steps the
       supply; the specification's benches hold it constant. Left open.
     - none.
   * - V3
     - A bias device that conducts one way rectifies the dips and shifts
       vcasn by -5.6 to -6.7 mV with two turn-ons every period.
     - low
     - The triode resistor conducts both ways. A static shift of vcasn is
       common to every transfer.
     - ``gain`` and ``copy`` at every corner.
   * - V4
     - The plan's "back within 0.1 mV by the end of the coarse sample" does
       not hold at ss cold: 0.3 to 1.3 mV for 300 to 700 fF on the line.
     - low
     - The claim is gone from the schematic; what is shown is the gain
       error's move with 200 fF, at every corner.
     - ``make vcasn``.

The reviewer also checked and found sound: the operating point and headroom
at every corner (vcasn 0.870 to 0.986 V, units at 1.87 to 2.30 uA and
gm/ID 14 to 17), two registers turning on at once and registers turning off,
stability (one first-order node), noise on vcasn (83 to 95 uV rms, against
146 to 160 uV for the old line), and the replica's mismatch against the six
units (sigma of vcasn near 15 mV, common to every register).

Review of the vcasn regulator
-----------------------------

A register held for 50 us while the other three copied in turn drifted
-1.29 % FS at fast_hot (70 C), because each register turn-on loads vcasn
with its cascode gates' charge. The vcasn source is now held to a replica
of the vcasn diode by an OTA (H1). That change went to a reviewer who had no
part in it and saw only the specification and the changed plan. The
reviewer broke the OTA loop at its input with an L-C break on the extracted
bias generator and core and read 82.1 to 84.1 deg of phase margin at 13
points (every process corner, 1.62 and 1.98 V, 0 and 70 C, no registers on
and all four on), in line with the loop bench. Start-up was clean after
ramps of 10 ns, 1 us and 200 us. vcasn's mismatch sigma over 40 seeds is
6.3 mV, against 17.5 mV with the replica PMOS of the old source. Noise,
power, hold and offsets at three codes agreed with the bank's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - H1
     - Held while the others copied in turn, a register drifted -1.29 % FS
       (fast_hot, 70 C): every turn-on's cascode charge loaded vcasn by about
       0.1 uA. An OTA now holds the vcasn source to a replica diode.
     - high
     - The busy hold reads -0.47 % FS at fast_hot and -0.46 at slow_cold.
     - ``hold`` (``hold_drift``, both holds).
   * - H2
     - The planted fault vcasn_replica_sink no longer applied, and the same
       sizing on the OTA's tail moved vcasn by 0.6 mV only, so no circuit
       fault moved the model.
     - high
     - Replaced by vcasn_replica_source, the replica's feed typed at half
       its length: vcasn 1.02 V in place of 0.85 V, gain error 0.566 % at
       fast_hot.
     - ``faults`` in ``bank.toml``.
   * - H3
     - After a 1 us supply ramp vcasn now follows vbp through the replica:
       within 1 mV after 18 to 26 us (26.3 us at ss, 70 C, 1.5 mV low at the
       pattern bench's first transfer), and 40 to 150 mV low 10 us after the
       ramp. The datasheet's 8 us for the old gate is gone.
     - medium
     - The datasheet gives the pattern bench's 25 us after a 1 us ramp as
       the wait that is shown; no shorter wait was simulated.
     - ``pattern`` at every corner.
   * - H4
     - The schematic put the loop "near 1.4 MHz", which is the bench's
       closed-loop natural frequency; unity gain is at 0.35 to 0.49 MHz. The
       tail xmn4 runs 0.02 V short of saturation (0.278 uA at fs_cold).
     - low
     - Comment corrected. The tail is kept: dc loop gain stays 36 to 48 dB
       and the systematic offset 1 to 2.7 mV.
     - ``loop`` (``loop_stability``).

Findings after landing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - N1
     - The noise estimate left out the coarse sample's noise, of which the
       fine phase leaves about 0.12: 0.168 % FS rms at fast_hot, extracted
       bank.
     - high
     - Counted in the bench. Three mends failed, so the row is pending.
     - ``noise`` (``random_noise``).
   * - N2
     - The gain figure was claimed for any program; at fs_cold, extracted
       bank, registers off one transfer between transfers run away near
       full scale.
     - medium
     - Documents name the gain program and this failure.
     - Not covered; no bench.
   * - N3
     - Idle transfers for SLEEP and WAKE inside the copy program cost
       offset at fs_cold (0.268 % FS, code 224), through vcasn's recovery
       from the turn-on.
     - medium
     - The copy program keeps the readout on; the gain program sleeps it.
     - ``gain`` in the power mode; design runs in the failure notes.
