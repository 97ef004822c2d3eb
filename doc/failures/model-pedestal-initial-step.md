# adc_sndr: the model's pedestal block stopped at its first time point

## Failing case

In the sign-off run of a clean clone of a31a33b (2026-12-25), adc_sndr at tt, sample 8, gave no
value. Its block simulation of the sampling pedestal (model/blocks.py, the circuit of
benches/sample_switch.sp with the first three openings) stopped with "Timestep too small;
initial timepoint: trouble with node clk_r". The other 79 runs, and the sample_switch bench at
the four corners, ran through. This is the first sign-off run with the sampling switch that
drives its own gate (doc/failures/sample-pedestal-ff-cold.md).

## Cause

Not found. clk_r is the bench's clock behind 1 kohm and 5 fF, at the input of the kit buffer
that drives the switch's driver. The stop is at the first time point, so it comes with the
operating point that sample 8's mismatch gives, but the case was not run again.

## Fix

Open. sndr stays in signoff/pending, with this sample named.
