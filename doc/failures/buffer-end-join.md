# buf_end's join at step 2

## Failing case

When buf_end leaves its rest on buf_mid's output and joins a holder at step 2, the holder
moves by 4.15 / 3.02 / 3.01 / 5.17 mV at tt / ss_hot / ss_cold / ff_cold (dac_settle join_mv in
the sign-off run of cc59fb2) against a budget of 0.4 mV. At tt the same circuit gave join_mv 4.15,
error_mv 2.88, copy_end_mv 1.53 and threshold_error_lsb 1.74 (signoff sim, build/runs/join_0,
2026-12-25).

## Where the charge comes from

The deck that signoff wrote for join_0 was run by hand with end_in, bo_e, bo_m, the select gates
and buf_end's internal nodes saved (build/hand/base, 2026-12-25). It gave the same figures as
join_0. The four joins of the first four conversions are:

| Conversion, step, code | Holder | Rest level minus holder | Holder move, 20 ns | Holder move, 49 ns (join_mv) |
| --- | --- | --- | --- | --- |
| 0, 2, 0 | bot2 at 0.802 V | +101.6 mV | +4.31 mV | +4.15 mV |
| 1, 2, 3 | top2 at 0.602 V | -101.9 mV | -2.83 mV | -2.70 mV |
| 1, 3, 0 | bot2 at 0.551 V | +24.2 mV | +1.50 mV | +1.46 mV |
| 2, 3, 3 | top2 at 0.346 V | -25.0 mV | +0.18 mV | +0.10 mV |

es_rest breaks 1.09 ns after the recycle edge, buf_end wakes at 1.10 ns and es_bot2 or es_top2
makes at 3.53 ns. While end_in floats between those edges it is kicked 120 to 180 mV down by the
break and by the output stage waking, and the holder dips 0.6 to 0.9 mV at the make. From 4 to
10 ns the holder follows the pair's gate charge while the pair slews (up to 28 mV), and the loop
has given that back by 15 ns. After 20 ns the holder stays within 0.2 mV to the end of the
recycle, so the kept move is set once the loop has settled and not by a slow recovery.

The kept moves fit 0.75 mV + 0.034 (rest - holder). The slope is 37 fF on a holder of about
1.1 pF, and it is the input capacitance that buf_end's loop does not bootstrap: MP1's gate-drain
overlap onto the folding node is 41 fF (cgdol at 0.6 V, tt), and the folding node does not move
with the input. The constant 0.75 mV is the same for both holders and comes with the select edges and
buf_end's wake. The run does not split it further. At step 2 the capacitive part is 3.4 mV of the 4.15.

## Rest level

buf_end's rest (bo_m) sits within 1 mV of the midpoint, half an interval from each holder. A
holder is chosen by the decision that the controller registers at the recycle edge, the same
edge that starts the join, so a fixed rest can only move toward one holder at the cost of the
other. With the measured slope and constant, the best fixed rest is 22 mV below the midpoint and
still leaves 3.4 mV at step 2. This was worked out from build/hand/base and not run.

## Attempts

Each attempt was first run as a screen: the first four conversions of the deck of join_0 with the
candidate buffer and dac_core capacitors, by hand at tt (build/hand/s_NAME, 2026-12-25), with
join_mv and threshold_error_lsb taken as dac_settle takes them. The screen of the unchanged
circuit gives join_mv 4.15 and threshold_error_lsb 1.74, as join_0 does. buffer_ac was run by hand
on the same netlists; input capacitance is at 1 MHz from a small-signal run at tt.

The change tried is a pmos cascode on each side of the pair (MC1, MC2) whose gate gc sits a diode drop
(MG) below the tail. The pair's drains then follow the input, so the overlap no longer loads it.
Because every buffer is the same cell, the threshold and mid nodes lose the same 40 fF, and cth3
(HALF) and the balance on vbot1 (BALANCE) had been sized with the old load.

| Screen | Buffer | cth3, balance | join_mv | threshold_error_lsb | Input cap at 0.2 / 0.6 V | Phase margin on / idle, tt and ff_cold |
| --- | --- | --- | --- | --- | --- | --- |
| s_w30 | MC 30 um, MG 1.5 um, sink on vbn, 19 um compensation | 18.65 um, 6.5 um | 0.54 mV | 2.50 | 88 / 5.2 fF | 66.1 / 50.9 deg, 58.2 / 43.9 deg |
| s_c1 | as s_w30 | 18.3 um, 4 um | 0.49 mV | 2.77 | | |
| s_c3 | as s_w30 | 18.0 um, 4 um | 0.47 mV | 3.21 | | |
| s_c2 | as s_w30, 21 um compensation | 18.3 um, 4 um | 0.84 mV | 3.12 | | 75.3 / 59.5 deg, 68.5 / 53.5 deg |
| s_d1 | MC 120 um, MG 6 um, weak-inversion sink, 21 um compensation | 18.3 um, 4 um | 1.42 mV | 1.97 | 13 / 3.9 fF | 72.7 / 54.6 deg, 65.4 / 49.4 deg |
| s_d2 | as s_d1 | 18.5 um, 4 um | 1.44 mV | 1.69 | | |
| s_d3 | as s_d1 | 18.65 um, 4 um | 1.45 mV | 1.84 | | |
| s_e3 | as s_d1, 5 uA through MG (12 um) | 18.5 um, 4 um | 1.41 mV | 1.77 | 18 / 4.4 fF | 72.7 / 55.0 deg, 65.2 / 49.7 deg |
| s_e4 | as s_d1, 10 uA through MG (24 um) | 18.5 um, 4 um | 1.41 mV | 1.83 | 24 / 5.3 fF | 72.6 / 55.3 deg, 65.0 / 49.9 deg |

The first cascode took the join to about 0.5 mV at tt but failed elsewhere. Its sink mirrors vbn
and leaves triode only above about 0.2 V, so gc cannot follow a low input, the pair runs out of
drain-source voltage and the input capacitance rises to 88 fF at 0.2 V. That capacitance
changes with level, so the mean of vth1 and vth2 at step 1 fell by about 1 LSB whatever cth3
was, and the worst threshold error rose to 2.5 to 3.2 LSB. Its idle phase margin at ff_cold (43.9 deg) also
missed the row.

A weak-inversion sink (MGS, mirrored from MGD on its own 2.5 uA) lets gc sit 0.1 V above vssa, and
a wider cascode needs less gate-source voltage. The input capacitance is then 13 fF at 0.2 V and
under 4 fF above 0.4 V, and 21 um compensation brings the margins back over their rows. The join
fell to 1.4 mV and the threshold error returned to 1.7 to 2.0 LSB. The fit over the four joins is
about 1.0 mV + 0.004 (rest - holder), so the capacitive part is now about 0.4 mV at step 2 and the
constant part sets the figure. The constant grew from 0.2 to 0.4 mV with the larger compensation
alone (s_c1 against s_c2) and again with the wider cascode. In s_e3, 40 ns after the join, gc and d1 still
lag end_in by 1.4 to 5.9 mV of its 100 mV step, which is at most 0.2 mV on the holder. Raising the current through
MG fourfold (s_e4) did not change it, so the rest of it is not gc's settling.

dac_share on dac_core alone (signoff sim signoff/dac_core.toml, four corners) missed quarter_points
with cth3 at 18.5 um (2.27 / 2.57 / 2.35 / 2.02 mV, build/runs/join_share1) and meets it at
18.3 um (0.50 / 0.89 / 0.49 / 0.17 mV, build/runs/join_share2). The bench's buffer loads were set
to the new 3.9 fF. cth3 is therefore 18.3 um, the size at which the whole-circuit screen (s_d1)
also brings vth1 and vth2 to within 0.3 LSB of each other at step 1.

## Result

The circuit of s_d1 (the cascoded pair in every buffer, cth3 18.3 um and the balance 4 um) was
committed as faf0047 and bd9caee and run in full. Its bias adds 2.5 uA into MGD and 2.5 uA into
the tail (MPG, so the pair keeps 40 uA), about 66 uW on the four buffers by estimate, which was
not measured. signoff run signoff/dac_core.toml passed on it (DRC, LVS, extraction and
quarter_points).

Block benches, signoff sim, 2026-12-25:

| Corner | Phase margin on / idle (deg) | Crossover on / idle (MHz) | Input cap on (fF) | Run |
| --- | --- | --- | --- | --- |
| tt | 72.7 / 54.6 | 41.0 / 36.1 | 4.04 | build/runs/join_buf1 |
| ss_hot | 77.0 / 57.4 | 29.3 / 25.4 | 4.44 | build/runs/join_buf1c |
| ss_cold | 76.8 / 61.2 | 50.9 / 41.4 | 4.03 | build/runs/join_buf1c |
| ff_cold | 65.4 / 49.4 | 56.4 / 49.9 | 3.91 | build/runs/join_buf1c |

buffer_offset at tt gives a sigma of 0.557 mV over 20 samples (0.659 mV before), build/runs/join_buf1.

dac_settle, signoff sim, 2026-12-25:

| Figure | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| join_mv | 1.42 (4.15) | 1.56 (3.02) | - (3.01) | 0.58 (5.17) |
| error_mv (reference_settling, at most 0.5) | 4.13 (2.88) | 15.73 (10.14) | - (3.82) | 4.64 (2.69) |
| threshold_error_lsb (threshold_accuracy, at most 0.5) | 1.97 (1.74) | 2.87 (1.72) | - (1.69) | 2.62 (2.53) |
| copy_end_mv | 1.69 (1.53) | 1.57 (1.35) | - (1.41) | 2.53 (2.28) |
| source_shift_mv | 3.12 (4.15) | 2.87 (3.02) | - (3.01) | 3.32 (5.17) |
| quarter_first_mv | 3.06 (5.65) | 4.53 (2.93) | - (4.57) | 5.58 (1.32) |
| quarter_steady_mv | 2.55 (5.58) | 2.65 (3.33) | - (4.60) | 4.32 (1.81) |
| gap_min_ns | 2.31 (2.31) | 3.45 (3.45) | - (1.98) | 1.55 (1.56) |
| Run | build/runs/join_2_tt | build/runs/join_2_ss_hot | not finished | build/runs/join_2_ff_cold |

Figures in parentheses are those of the circuit before the change: join_0 at tt and the sign-off
run of cc59fb2 at the other corners. The worst join at ff_cold moved to step 3 (bot2, conversion 1).
The run at ss_cold (build/runs/join_2_ss_cold) had not finished after 28 minutes and was ended,
so it gave no figures.

The join falls by 66, 48 and 89% at tt, ss_hot and ff_cold but stays over 0.4 mV at all three.
reference_settling and threshold_accuracy, both already missed, get worse at each of those corners: the 21 um
compensation lowers the crossover (29 MHz at ss_hot against 35), and the worst settling moves to
buf_end's own copies at step 2 (conversion 5, code 3, onto top1 and the lower threshold node),
where it was buf_mid's step-1 copy before (join_0). The change was therefore reverted (d1f4990
and b4e7986), and the circuit on this branch is the one before it.

After three attempts (the cascode with a vbn sink, with a weak-inversion sink, and with a faster
gc) the join is not met. The best full runs give 1.42 / 1.56 / 0.58 mV at tt / ss_hot / ff_cold with
the cascode of s_d1, and the best screen at tt 0.47 mV (s_c3), whose thresholds were 3.2 LSB off.
What is left is the constant part of about 1 mV, which appears once the pair is cascoded and the
compensation is raised, and a buffer that keeps its margins with the cascode without giving up
speed. A cascode on buf_end alone would leave the share ratios of dac_core as they were, but it
needs a cell of its own in the configuration, which was not open to this change.

## Not run

dac_settle at ss_cold did not finish. adc_sine, adc_dc, adc_sndr, model_trim, trim_mode and
buffer_step were not run on the cascoded circuit, nor was the power table made again. The model's join parameter j comes from its own block run and
was not looked at.
