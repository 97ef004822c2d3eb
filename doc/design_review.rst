Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
reading of the plan added three cases. Each failing case below is kept with the fix as built
and the run that now covers it. Results name the run that produced them; a case whose run has
not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - A switched-tail PMOS StrongARM forms its input channels at the clock edge and kicks
       5 to 45 fC into floating DAC nodes, giving decision-dependent offsets of 8 to 100 mV.
     - serious
     - Comparator input pair on a static current-source tail, cascoded from the clocked
       latch. Share switches break before the comparator clock makes.
     - ``benches/comparator_kick.sp`` (one comparator 0.5 LSB from its threshold, the other
       two driven hard both ways). The first comparator moved vin_hold 7 to 11 mV when two references stepped 200 mV across it (steering charge of its input pair); with source-follower inputs the same case leaves 0.04 / 0.12 / 0.01 / 0.00 mV at tt / ss_hot / ss_cold / ff_cold and the marginal comparator decides right every time (comparator_kick, signoff sim).
   * - R2
     - buf_end joins a holder with 15 to 64 fF of non-bootstrapped input charge and moves the
       kept end by 3 to 12 mV.
     - serious
     - buf_end's input rests on buf_mid's output through ``es_rest`` and joins its holder
       through a 1 um selector with half-size dummies. Input pair n-well on its tail.
     - ``dac_settle`` ``join_mv``, every buf_end source joined at steps 2 and 3: 5.41 / 4.25 / 4.46 /
       6.62 mV at tt / ss_hot / ss_cold / ff_cold (sign-off run of 42b765f). buf_end's input carries about
       43 fF of non-bootstrapped capacitance (buffer_ac), ten times the plan's 4 fF; open (B3).
   * - R3
     - A switched tail's overdrive follows VIN, VDDA and temperature, so a trim at 27 C leaves
       1.6 to 3.8 mV.
     - serious
     - Static tail and width-slice trim.
     - ``comparator_trim``: residual offset at -40, 27 and 105 C and 0.2, 0.6 and 1.0 V.
       Worst residual 0.78 mV over 18 samples at tt after one trim at 27 C (limit 1.5 mV, sign-off run of 42b765f);
       samples 5 and 6 stopped on a too-small timestep, and comparators that need a large trim
       code drift with temperature, so this is open.
   * - R4
     - The level shifter can stick at ss or sf with VDDA 3.6 V, VDDD 1.08 V and -40 C.
     - serious
     - Current-limited level shifter in ``dac_driver``.
     - ``make crossings`` (doc/crossings.md): dac_driver at ss and sf with 3.6 V, 1.08 V and
       -40 C gives guards of 1.69 and 1.53 ns, and adc_dc group 1 converts there with 1 LSB
       error (signoff sim on the crossing configuration, 2026-12-25). The ``switch_guard`` row
       holds the guard at 1 ns at the four sign-off corners: 2.46 / 3.73 / 2.23 / 1.63 ns
       (signoff sim, build/runs/blocks4, 2026-12-25).
   * - R5
     - A one-half recycle at 40 MHz leaves about 14 mV on every copy.
     - minor
     - The buffers drive for both recycle halves at every clock rate. cth3 is preset in the
       first half and shorted in the second while the copies hold.
     - ``rate_5msps`` (stretch). 11 to 111 LSB at tt (sign-off run of 42b765f); stretch row, open.
   * - R6
     - 55 degrees of margin with 70 MHz of closed-loop bandwidth rings too long to settle.
     - serious
     - Buffer designed to a time-domain target, with crossover and second pole printed.
     - ``buffer_ac``, ``benches/buffer_step.sp``, ``dac_settle``. Phase margin 66.0 to 76.2 deg at every corner (sign-off run of 42b765f); copies within 0.5 mV by 45 ns at every corner in buffer_step (signoff sim), but dac_settle gives 2.24 to 9.35 mV at 20 ns (sign-off run of 42b765f).
   * - R7
     - The error budget was closed at step 1 only.
     - serious
     - Budget kept at the step-4 thresholds in the README. The model carries each buffer's
       residual and copy-end shift, buf_end's join and the share shifts into every step.
     - ``adc_sndr`` with the copy chain in the model: 38.57 dB worst of 20 at tt and 34.64 dB
       at ff_cold against 43 dB (signoff sim on the model branch, build/runs/sndr_tt20 and
       sndr_ff20, 2026-12-25), so the row sndr is open. Taking the join out of the model gains
       3 to 6 dB (doc/model.md).
   * - R8
     - The CI estimate counted only the whole-circuit runs.
     - serious
     - One conversion and one decision timed first. CPU table in the README.
     - The README's CPU table. Measured: one whole conversion (1 us of clocked transient) takes about 6 CPU minutes at reltol 1e-3 and 12 at 1e-4; one trim run of three comparators takes 157 to 241 CPU s.
   * - R9
     - Phase changes on one clock edge overlap by tens of picoseconds and corrupt the mid.
     - serious
     - Every switch breaks on its edge and the next phase makes after the ``dac_driver``
       guard. The controller's outputs come from dual-edge registers whose outputs are the
       exclusive-or of one rising-edge and one falling-edge flop, so they cannot glitch.
     - ``dac_thresholds`` prints ``gap_min_ns``. dac_settle in the sign-off run of 42b765f: 2.37 / 3.56 / 2.05 / 1.60 ns at tt / ss_hot / ss_cold / ff_cold.
   * - R10
     - cth3's plate parasitics shorted at 0 V pull the step-1 thresholds 3.6 to 5.9 mV low.
     - serious
     - cth3 is preset from VREF1 and VREF2 in the first track half and shorted in the
       second, and from the new ends in every recycle.
     - ``dac_thresholds`` prints ``quarter_first_mv`` and ``quarter_steady_mv``.  The sign-off run of 42b765f gave quarter-point errors of 4.30 / 2.83 / 3.25 / 3.11 mV after the
       first step-1 share and 4.41 / 3.22 / 3.26 / 3.58 mV in steady state, at tt / ss_hot /
       ss_cold / ff_cold (5.6 / 2.6 / 4.1 / 3.5 mV in the sign-off run of the first circuit), so R10
       is open.
   * - R11
     - The sixteen DC inputs sat far from every decision level.
     - serious
     - Inputs at VREF2 + (n + 0.5) LSB for the sixteen codes of the plan.
     - ``dc_codes``.  The sign-off run of 42b765f gave 0 LSB in 2 of 32 runs, 1 LSB in 26 and 2 LSB in 4
       (groups 4 and 6 at tt, 2 and 5 at ff_cold), so dc_codes is not met.
   * - S1
     - Trim mode could leave the DAC reset switches closed, so VREF1 and VREF2 drive the
       comparator references against vin_hold and no die can be trimmed.
     - serious
     - In trim mode only the sampling switch and the three trim switches are closed. Every
       reset, share, preset and buffer output switch is open, and every buffer is idle.
     - ``tests/test_ctrl_ideal.py`` checks the trim-mode switch state on the RTL;
       ``trim_mode`` deck on transistors. The ideal-DAC test passes its eight trim-mode halves; trim_mode on transistors gave a span of 1 between codes 0 and 63 at tt in the sign-off run of the first circuit, and 0.43 between codes 30 and 34 in the sign-off run of 42b765f (B8).
   * - S2
     - Routed skew between controller outputs can eat the 1 ns guard.
     - serious
     - Outputs come straight from registers with no logic after them. Each switch control
       is the exclusive-or of a rising-edge and a falling-edge flop (doc/ctrl_flow.md).
     - ``ctrl_flow`` prints the largest routed skew between the switch controls, held to
       0.5 ns by the row switch_skew so that the drivers' 1.5 ns or more of break-to-make
       keeps the 1 ns guard: 0.27 ns (signoff sim, build/runs/ctrl_flow, 2026-12-25).
   * - S3
     - ``dac_settle`` could take a frozen, unsettled node as its final value.
     - serious
     - The final value comes from the same conversion: dac_settle converts the four code paths
       with the hold half of every recycle stretched to 100 ns, so each node keeps its charge
       history (B11).
     - ``dac_settle`` (``error_mv``). 2.88 / 10.14 / 3.82 / 2.69 mV at tt / ss_hot / ss_cold /
       ff_cold (sign-off run of a clean clone of cc59fb2, extracted dac_core, 2026-12-25), so reference_settling is open.

Review of the first circuit
---------------------------

The first circuit was read from its netlists, benches and documents and from one
whole-circuit conversion at tt whose DAC nodes were compared with their ideal values.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - B1
     - At step-1 code 0 buf_th2's output switches and its enable fell within 0.5 ns, and
       vtop1 and vtop2 froze 5.2 mV below vth2.
     - serious
     - The enables leave the controller inverted through a dac_driver, so a buffer wakes on
       the fast edge and sleeps about 2 ns after its switches open. That left 3.5 to 5.9 mV,
       because the soft buffer output hands more than half of an 8 um switch's charge to the
       node; the node-side dummies of the 16 output switches went from 4 um to 4.9 um.
     - ``dac_settle`` ``copy_end_mv`` (budget 0.1 mV per opening): 1.53 / 1.35 / 1.41 / 2.28 mV at tt / ss_hot / ss_cold / ff_cold (sign-off run of a clean clone of cc59fb2, extracted dac_core, 2026-12-25); not met
   * - B2
     - The copy's source node dipped 12 mV as the copy started and kept +0.44 mV.
     - serious
     - Open. A buffer revision that parked its enable nodes kept 0.03 to 0.09 mV in
       buffer_step but broke the joins in the whole circuit and was not adopted
       (doc/failures/buffer-fast-wake-revision.md).
     - ``dac_settle`` ``source_shift_mv`` (0.1 mV): 4.15 / 3.02 / 3.01 / 5.17 mV at tt / ss_hot / ss_cold / ff_cold, each at a step-2 join (sign-off run of a clean clone of cc59fb2, extracted dac_core, 2026-12-25); not met
   * - B3
     - buf_end's 43 fF of non-bootstrapped input dropped the kept end 1.5 LSB at step 2.
     - serious
     - Open. The join moves the kept end by about the gate step times the capacitance that
       the loop does not bootstrap over the node's capacitance: 100 mV x 55 fF / 1.04 pF is
       5.4 mV, against 0.4 mV in the budget. Of buf_end's 43.6 fF most is the gate-drain
       overlap of its 240 um PMOS pair. A bootstrapped cascode held 2.4 fF above 0.4 V but
       ran out of headroom near 0.2 V and was dropped. A separate buf_end cell with two thirds
       of the pair's overlap (30 fF against 43.6 fF) met phase margin and offset but settled
       worse and did not lower the join in dac_settle, and was not adopted
       (doc/failures/buffer-end-narrow-pair.md). A cascode on the pair of every buffer cut the
       join to 1.42 / 1.56 / 0.58 mV at tt / ss_hot / ff_cold but worsened settling and the
       thresholds, and was reverted; about 1 mV of the join comes with the select switches and
       buf_end's wake-up, not with the pair (doc/failures/buffer-end-join.md).
     - ``dac_settle`` ``join_mv`` (0.4 mV): 4.28 / 3.12 / 3.11 / 5.29 mV at tt / ss_hot / ss_cold / ff_cold (sign-off run of a clean clone of a31a33b, extracted dac_core, 2026-12-25); not met. In the model, taking the join out gains 3 to 6 dB of SNDR (doc/model.md)
   * - B4
     - Threshold errors built up unseen: at step 3 the mid sat 3.6 LSB low and a code came
       out 63 for 58.55 LSB.
     - serious
     - dac_thresholds prints the worst threshold error at compare time over four code paths
       that recycle every code at steps 1 to 3, with a project row of 0.5 LSB.
     - ``threshold_accuracy`` row: 1.80 / 1.78 / 1.75 / 2.59 LSB at tt / ss_hot / ss_cold / ff_cold (sign-off run of a clean clone of a31a33b, extracted dac_core, 2026-12-25); not met. conversion_tt is met there (0.78 LSB at tt)
   * - B5
     - Copies were 1.2 mV off 20 ns after the edge while buffer_ac read 72 degrees on a copy
       of the cell.
     - serious
     - Open. The slow part is the loop's own time constant with a floating source and the
       class-AB transition at wake, which no break at a pin shows. The faster-waking revision
       was not adopted (B2).
     - ``reference_settling``: 2.88 / 10.14 / 3.82 / 2.69 mV at tt / ss_hot / ss_cold / ff_cold (sign-off run of a clean clone of cc59fb2, extracted dac_core, 2026-12-25); not met
   * - B6
     - Leaving trim mode sent two false DONE strobes, and the even half decoded the raw
       TRIM pin.
     - serious
     - A fresh flag, set at reset and in trim mode, holds CODE and DONE until a whole
       conversion with a full track has finished; both halves decode the registered trim
       mode, and the trim-mode DONE is taken from TRIM sampled on the falling edge.
     - ``tests/cases/ctrl_trim_exit_tb.sv`` leaves trim mode at eight clock phases: no DONE
       within eight clocks, then the right code, in all eight (the former RTL failed all
       eight).
   * - B7
     - Comparator noise 0.78 / 0.93 / 0.64 / 0.62 mV rms against 0.5 mV.
     - serious
     - The pair went to 64 um x 1.25 um (same area, gm/I near 23) and each latch node got
       14 fF of cap_cmim, which stretches the integration to about 4 ns. The noise bench
       now reads the latch nodes and refers them with the gain at 1 MHz.
     - ``comparator_noise`` row: 0.23 / 0.28 / 0.19 / 0.19 mV at tt / ss_hot / ss_cold / ff_cold
       (sign-off run of 42b765f; 0.38 / 0.46 / 0.30 / 0.29 mV by the former estimate, signoff sim). Decision
       at 0.5 LSB in 10.4 / 12.6 / 11.2 / 8.7 ns (``comparator_speed``, run by hand).
   * - B8
     - trim_mode compared codes 0 and 63, so a static error of several mV passed.
     - minor
     - trim_mode now sets every word two codes either side of the nominal flip point (30
       and 34).
     - ``trim_mode_decisions``: 0.43 at tt in the sign-off run of 42b765f, where the
       decisions at code 34 alternated; 1 at tt after the deck went back to reltol 1e-4 with
       the replica-biased trim (signoff sim, build/runs/trim_ext_tt, 2026-12-25;
       doc/failures/trim-mode-near-balance.md)
   * - B9
     - comparator_trim reported the untrimmed offset of comparator 1 only.
     - minor
     - All three are printed (``offset_untrimmed_1_mv`` to ``_3_mv``); the sigma row keeps
       comparator 1 because it takes one value a sample.
     - ``comparator_trim``: the three are printed in all 20 samples at tt, sigma 1.96 / 1.14 /
       1.64 mV, with every trimmed offset within 0.525 mV and the largest code's residual
       away from 27 C printed as offset_largest_code_mv (signoff sim, build/runs/ctrim_tt_b,
       2026-12-25). The 1 ns largest step ended the timestep stops of samples 5 and 6
       (doc/failures/comparator-trim-timestep.md).
   * - B10
     - vin_hold sat 0.96 mV below the source after the sampling edge.
     - minor
     - Into the README's error budget at half an LSB. The switch's gate falls through an
       rppd resistor in a driver of its own, so the channel charge leaves through the source
       side, and the nmos dummy is driven from that gate at 4.81 um
       (doc/failures/sample-pedestal-ff-cold.md).
     - ``sample_pedestal`` row (1.5 mV): +0.37 / +0.73 / +0.49 / +0.73 mV worst at tt / ss_hot /
       ss_cold / ff_cold (signoff sim, build/runs/ped_5, 2026-12-25); met with 30 fF in place of
       the comparators and dac_core, which no bench yet replaces with the top level's load (B14).
   * - B11
     - dac_settle's final value came from a second pass that did not keep the charge history.
     - serious
     - The four code paths are converted with every hold half after a recycle stretched to
       100 ns, so each node's final value comes from its own conversion; dac_thresholds converts
       them at 20 MHz.
     - ``dac_settle`` ``error_mv``: 5.06 / 12.94 / 6.71 / 5.15 mV at tt / ss_hot / ss_cold /
       ff_cold from those holds (sign-off run of a clean clone of 8bc7171, 2026-12-26).
   * - B12
     - CI took 60 minutes.
     - minor
     - 5 ns largest step, 1 us reset wait; adc_dc and adc_sine at trtol 3; block simulations
       once a corner, three at a time; dac_settle split in two runs; one balance sweep for the
       three comparators; one run more than the cores.
     - The README's CPU table: 105 minutes in the sign-off run of a clean clone of 8bc7171
       (2026-12-26), under CI's 7200 s (doc/failures/ci-time.md); over 45 minutes, listed in
       signoff/pending.
   * - B13
     - Offset sigma was 0.733 mV over 100 samples, 0.659 mV over samples 1 to 20.
     - serious
     - Mirror 4x, sinks 2x area, pair 1.25 um long.
     - ``buffer_offset_th1`` to ``_end`` at four corners, 0.51 to 0.69 mV in the sign-off run
       of dc53fdb.
   * - B14
     - Pedestal, track time, idle margin and dc_codes were claimed beyond the benches that gave
       them, and no start-up wait was given.
     - minor
     - Datasheet, README and pending narrowed; RST_N wait given (B15).
     - Documents only; no run.
   * - B15
     - With trim words 16 and 48, RST_N released 0.8 us after the supplies gave a first code
       about 30 off: vtn was still high.
     - serious
     - Wait 5 us; no circuit change.
     - ``startup_wait``: 3.91 us worst, ss_hot (signoff sim, 2026-12-26).
