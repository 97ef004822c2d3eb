# CI: the sign-off run was over the 7200 s that CI is given

## Failing case

CI stopped the landing of the commits after dc53fdb at 7200 s, while `signoff run` of
signoff/rutsar.toml was still running its benches. `.ci/run` in a clean clone of dc53fdb on
this machine took 167 minutes (run S4, 2026-12-26), against 89 minutes for a31a33b on
2026-12-25 (run S3). After the first cuts below, `.ci/run` of ea0bb50 still took 138 minutes
(run S5), and CI stopped that landing at 7200 s as well.

## Cause

Two parts.

1. The machine ran the same decks 1.6 to 3 times as long as on 2026-12-25: adc_sine took 34.5
   minutes in S4 against 20.1 in S3 with no change to the circuit between a31a33b and the buffer
   change, and the comparator_trim runs took 6.9 to 11.7 minutes against 2.9 to 3.8. Eight
   ngspice runs at once each took 1.65 times as long as one alone (six copies of a 20-clock
   trim device deck beside two other runs, 48 s against 29 s, 2026-12-26), so the eight cores
   give about five cores' work.
2. The runs added up to about 1120 CPU minutes, and signoff starts the runs in the order of the
   rows. dac_settle's four runs (44 to 53 minutes each in S4, 36 to 45 in S5) started only after
   adc_dc, adc_sine, adc_sndr and comparator_trim, at 88 minutes in S5, and set the end. The
   eight runs of a corner end within a minute of each other, so seven of adc_dc's post scripts
   sat on their cores while the first one ran the corner's block simulations.

## What was cut

In ea0bb50:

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

In 8bc7171:

- dac_settle is split in two runs that start side by side at the end. benches/dac_settle.sp
  converts the four code paths with stretched holds from power-up (error_mv, copy_end_mv), and
  benches/dac_thresholds.sp converts them at 20 MHz (threshold_error_lsb, source_shift_mv,
  join_mv, the quarter points and the break-to-make gap). Both take their circuit from
  benches/reference_path.inc, and threshold_accuracy, which reads dac_thresholds, is the first
  of the project's own rows. At tt (signoff sim, 2026-12-26) dac_thresholds gave the old deck's
  threshold_error_lsb, source_shift_mv, join_mv, quarter points and gap to the printed digit,
  and dac_settle gave error_mv
  5.0578 mV against 5.093 mV at the same node and step, in 22014 time points against 41899.
  Leading the stretched conversions with one at 20 MHz, as the old deck's history had it, gave
  5.0791 mV in 26960 time points and was not kept.
- The model's balance sweeps the three comparators' references together from one source, three
  sweeps a temperature in place of nine, since in DC the comparators share only ideal sources and
  the held input. The tables came out within 0.0002 uV of the sign-off run of ea0bb50 on ss_hot
  and tt sample 3 (hand runs, 2026-12-26), and ss_hot ran about 20 CPU seconds faster.
- The first post script of a corner runs its independent block decks three at a time, while the
  other dc_groups wait on its lock. By hand at ss_hot, dc_group 1, it gave the same model codes
  and parameters within 0.2 nV in 81 s (2026-12-26).
- `make test` gives signoff one run more than the machine has cores, so that the short runs at
  the end run beside the eight long ones, and a waiting post leaves no core idle.

## What was not cut

dac_settle and dac_thresholds keep trtol 1. At tt the old deck's figures moved with trtol:
error_mv 5.09 / 5.23 / 5.37 / 5.76 mV, join_mv 4.61 / 4.54 / 4.48 / 4.21 mV and
threshold_error_lsb 1.925 / 1.947 / 1.957 / 1.990 at trtol 1 / 2 / 3 / 7 (S4 and hand runs of
its deck, 2026-12-26). Against rows of 0.5 mV and 0.5 LSB that is too much, and the trend says
that trtol 1 itself leaves error_mv about 0.1 to 0.15 mV high. trim_mode and cosim_probe keep
trtol 1 as well. A larger largest step in the trim device left its time points almost unchanged
(2444 against 2656 over 20 clocks), and a 1 ns largest step in the model's copy deck saved a
tenth of its time but moved its readings by up to 0.29 mV; neither was taken. KLU gave the trim
device and the model's share and coupling decks no clear gain and the copy deck about 7 percent
while moving its copy-end readings by up to 16 uV (hand runs, 2026-12-26), so none of them takes
it. adc_dc spends about a tenth of its time in the 1 us from power-up to the reset release (38 s
of 341 s at tt, dc_group 6, by hand); starting it from an operating point was not tried.

## Result

`.ci/run` in a clean clone of 8bc7171 took 105 minutes (6328 s) on this machine, with exit 0,
SIGNOFF PASS for dac_core and SIGNOFF OPEN for rutsar, the four planted faults caught (run S6,
2026-12-26). The rows took 101 minutes and the faults 3. The reference DAC benches started at 70
minutes in place of 88 and took 24 to 29 minutes. Every row figure came out as in S5 but for
reference_settling, 5.06 / 12.94 / 6.71 / 5.15 mV in place of 5.09 / 12.74 / 6.69 / 5.14 mV at
tt / ss_hot / ss_cold / ff_cold. That is under CI's 7200 s by 15 minutes on this machine, whose
speed moves by a third from hour to hour, and over the 45 minutes that the specification asks,
so the CI time stays open in signoff/pending.

`.ci/run` in a clean clone of 569ae03, which adds comparator_startup (four runs of 4.1 to 6.1
minutes), took 87 minutes (5237 s) with exit 0 on 2026-12-27, the rows 84 minutes.
