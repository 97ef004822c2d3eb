# CI: the sign-off run of dc53fdb was over the 7200 s that CI is given

## Failing case

CI stopped the landing of the commits after dc53fdb at 7200 s, while `signoff run` of
signoff/rutsar.toml was still running its benches. `.ci/run` in a clean clone of dc53fdb on
this machine took 167 minutes (run S4, 2026-12-26), against 89 minutes for a31a33b on
2026-12-25 (run S3).

## Cause

Two parts.

1. The machine ran the same decks 1.6 to 3 times as long as on 2026-12-25: adc_sine took 34.5
   minutes in S4 against 20.1 in S3 with no change to the circuit between a31a33b and the buffer
   change, and the comparator_trim runs took 6.9 to 11.7 minutes against 2.9 to 3.8. Eight
   ngspice runs at once each took 1.65 times as long as one alone (six copies of a 20-clock
   trim device deck beside two other runs, 48 s against 29 s, 2026-12-26), so the eight cores
   give about five cores' work.
2. The runs added up to about 1120 CPU minutes, and signoff starts dac_settle's four runs
   (44 to 53 minutes each) only after adc_dc, adc_sine, adc_sndr and comparator_trim, in the
   order of the rows, so they set the end of the run.

## What was cut

- adc_dc's post script ran the model's block simulations once for each of its 32 runs (78 CPU
  minutes in S4), although the eight dc_groups of a corner read the same parameters. It now runs
  them once a corner and the other seven read the file under a lock (model/agreement.py).
- The comparator balance sweeps of the model went from 0.25 to 1 mV steps, which moved no offset
  by more than 1.02 uV over S4's 1260 sweeps (tools/balance_step.py) and takes about half the
  time.
- ngspice cuts trtol from 7 to 1 for the whole circuit when a deck holds XSPICE instances, which
  doubled adc_dc's time points (6056 against 3010 at tt, dc_group 6). adc_dc at 20 MHz and
  adc_sine now run at trtol 3: by hand at tt, dc_group 6, every dac node stayed within 0.29 mV
  of trtol 1 at each compare with the same codes, in a fifth less time. At 40 MHz trtol 3 moved
  a node by 1.0 mV and a code by one, so those runs keep trtol 1.
- adc_dc's transient ends 5 ns after the second code is read (17.5 clocks after the reset) in
  place of 19 clocks.

## What was not cut

dac_settle keeps trtol 1. At tt its figures move with trtol: error_mv 5.09 / 5.23 / 5.37 /
5.76 mV, join_mv 4.61 / 4.54 / 4.48 / 4.21 mV and threshold_error_lsb 1.925 / 1.947 / 1.957 /
1.990 at trtol 1 / 2 / 3 / 7 (S4 and hand runs of its deck, 2026-12-26). Against rows of 0.5
mV and 0.5 LSB that is too much, and the trend says that trtol 1 itself leaves error_mv about
0.1 to 0.15 mV high. trim_mode and cosim_probe keep trtol 1 as well. A larger largest step in
the trim device left its time points almost unchanged (2444 against 2656 over 20 clocks), and a
1 ns largest step in the model's copy deck saved a tenth of its time but moved its readings by
up to 0.29 mV; neither was taken.

Splitting dac_settle into its 20 MHz conversions and its stretched conversions, as two runs that
could run at once, would shorten the end of the run by about a quarter of a dac_settle run; it
was not built.

## Result

`.ci/run` in a clean clone of ea0bb50 took 138 minutes (8285 s) on this machine, with exit 0,
SIGNOFF PASS for dac_core and SIGNOFF OPEN for rutsar (2026-12-26). The runs add up to about 910
CPU minutes in place of 1120; dac_settle's runs started at 88 minutes in place of 109 and took
36 to 45 minutes. The eight runs of a corner end within a minute of each other, so seven of its
posts wait on the first one's block simulations, and that cut saves CPU more than time. The
figures came out as in S4, the sndr figures within 0.02 dB, but for adc_dc: tt dc_group 5 ran
through (125 and 128) and ss_hot dc_group 8 gave 253 in place of 254 (README, Results). The run
is still over the 7200 s of CI, so the CI time stays open in signoff/pending.
