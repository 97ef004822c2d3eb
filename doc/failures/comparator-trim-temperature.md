# Comparator: large trim codes drift with temperature

## Failing case

In comparator_trim at tt with 20 samples (2026-12-24), comparator 3 of sample 3 took
code 16 and read +1.22 mV at 105 C against +0.35 mV at 27 C. Sample 12, code 19, read
0.94 mV. All 20 samples stayed within 1.5 mV, but a comparator at 3.5 sigma would not.

## Cause

The trim slices carried a fixed share of the ibias current, while the NMOS pair's
transconductance falls as it warms. A trim that cancels a large offset at 27 C
therefore over-corrects at 105 C and under-corrects at -40 C. A DC hand deck of one
comparator in reset (nominal tt models, 2026-12-25) balances the currents of the two
cascodes at codes 32 and 48 and reads the input difference between the two balance
points. On the former cell it gave:

| Input level | -40 C | 27 C | 105 C |
|---|---|---|---|
| 0.2 V | 2.83 mV | 3.36 mV | 4.09 mV |
| 0.6 V | 2.76 mV | 3.27 mV | 3.96 mV |
| 1.0 V | 2.75 mV | 3.24 mV | 3.90 mV |

So 16 codes moved by +21% from 27 to 105 C and by -16% from 27 to -40 C. The hand
decks were not kept, so the two tables of this note have no run folder.

## Fix

The trim diode's current comes from a quarter-size replica of the pair. The replica's
tail MRT is a quarter of MT on the same vbn, and MRP1 and MRP2 are a quarter of M1 and
M2, so the replica runs at the pair's current density. Its gates sit 20 mV apart across
a 16 kohm rppd resistor carrying 1.25 uA from ibias. The extra current of MRP2 over MRP1
is gm times 20 mV. MQ3 takes that difference, and MTP copies it into the trim diode,
about 0.75 uA at 27 C as before. The trim step is then a fixed voltage (20 mV times the
mirror ratios) instead of a fixed current, apart from the resistor's 170 ppm/K and the
curvature of the replica pair at 20 mV. The replica's gates are set by one long diode
near 1.3 V, the pair's own gate voltage at 0.6 V inputs.

MTP alone would charge the 3.5 pF of long trim gates on vtn in about 5 us, so MKB pulls
vtn up while kb is high. Once vtn has settled, MKS (8 trim units) pulls kb below vtn and
MKB is off by about 0.7 V.

The same hand deck on the new cell gave:

| Input level | -40 C | 27 C | 105 C |
|---|---|---|---|
| 0.2 V | 3.23 mV | 3.33 mV | 3.47 mV |
| 0.6 V | 3.16 mV | 3.24 mV | 3.36 mV |
| 1.0 V | 3.14 mV | 3.20 mV | 3.31 mV |

16 codes now move by +4% at 105 C and -2.5% at -40 C.

## Result

The benches were run on the new cell on 2026-12-25 with `signoff sim -j 1 CONFIG BENCH
--corner C --out build/runs/NAME`: comparator_trim at tt with 20 samples (ctrim_tt_b),
comparator_noise at the four corners (cnoise_b), trim_mode at tt on the extracted dac_core
(trim_ext_tt), and comparator_speed at tt from crossings/rutsar-crossings.toml (cspeed_tt_b).

| Figure | Former cell | New cell | Run |
|---|---|---|---|
| offset_trimmed_mv, worst of 20 samples (at most 1.5 mV) | 0.78 mV | 0.525 mV (sample 8) | ctrim_tt_b |
| offset_largest_code_mv, worst of 20 samples | 1.22 mV | 0.525 mV (sample 8, code 17, 105 C) | ctrim_tt_b |
| offset_untrimmed_mv, sigma of 20 samples (comparator 1) | 1.18 mV | 1.96 mV | ctrim_tt_b |
| noise_mv (at most 0.5 mV) | 0.23 mV | 0.232 / 0.277 / 0.195 / 0.191 mV at tt / ss_hot / ss_cold / ff_cold | cnoise_b |
| decision_ns at 0.5 LSB, no wrong or missing decision | 10.4 ns | 10.42 ns, no error | cspeed_tt_b |
| trim_span of trim_mode (at least 1) | 0.43 | 1 | trim_ext_tt |

The former cell's offsets come from the run of the 1 ns largest step
(doc/failures/comparator-trim-timestep.md), its largest-code residual from the failing
case above, and its noise and decision time from the README's block table.

In ctrim_tt_b the comparator with the largest trim of each sample moved by at most
0.2 mV between 27 C and 105 C at 0.6 V. Sample 8 (code 17, 15 steps) went from +0.20 to
+0.40 mV, sample 14 (code 13, 19 steps) from +0.20 to +0.30 mV, and sample 16 (code 59,
27 steps) stayed at 0.00 mV. The 19 comparators of the run with at least 8 steps of trim
give their untrimmed offset over their steps as 0.19 mV a step, with a spread of 0.02 mV
that includes the search's resolution. The mismatch of the replica and of MQ1 and MQ2
sets the step of each comparator, and the search absorbs it. The largest code of the run
was 59 (4.1 mV untrimmed), four codes from the end of the range.

The new devices change the mismatch draws of a sample, so sample 3 is not the same die as
in the failing case (its comparator 3 now takes code 44). The untrimmed sigma of
comparator 1 came out at 1.96 mV against 1.18 mV in the former run. At code 32 the trim
slices are balanced whatever the trim current, so the replica adds no offset there, and
comparators 2 and 3 gave 1.14 and 1.64 mV in the same run.
