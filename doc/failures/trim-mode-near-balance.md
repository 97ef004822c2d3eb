# Trim mode: decisions two codes above the flip point do not settle

## Failing case

trim_mode at tt (signoff sim, run folder build/runs/trim_tt, 2026-12-24) with every
trim word at code 30 for ten clocks and then at code 34. With nominal devices the
comparator alone flips at code 32 (-0.013 mV there, about 0.2 mV a code), so the two
words sit about 0.4 mV either side of balance. At code 30 all three comparators gave
ones in 6 of 6 clocks. At code 34 they gave ones in 4 of 7: four ones, then 0, 1, 0
alternating, the same in all three. trim_span is 0.43 against the row's 1.

## Cause

Not found yet, but narrowed by two more runs of the same deck at tt with other words
(signoff sim in a second checkout, 2026-12-24):

- words 31 then 33: the same pattern, all ones at 31, then 1, 1, 1, 1, 0, 1, 0, 1, 0 at 33;
- words 32 then 36: 0, 1, 0, 1, 1 at 36 before the run stopped on a too-small timestep at
  1.899 us (trouble with node vref1), with rshunt=1e12 already in the deck.

No noise source is in the transient, so the alternation is deterministic, and it does
not move between 0.2 mV and 0.8 mV of trim. Below the flip point every decision is a one.
So the comparators see a push of more than 0.8 mV towards a one on every other clock, or
after every zero, and less than 0.4 mV the other way. Either the controller's two halves
do something different on alternate clocks in trim mode that reaches vin_hold or the
comparator inputs, or the comparator keeps an asymmetric memory of a zero decision
(doc/failures/comparator-sr-latch-memory.md holds an earlier memory of the latch). The
former words at codes 0 and 63 (about 6 mV either side) passed because they hide both.

A hand run of two comparators alone at tt (a scratch deck, not committed: both inputs on
one 0.6 V source, words 34 and 30, ten clocks of 20 MHz, the deck's header from a
comparator_noise run) gave ten ones at code 34 and ten zeros at code 30. So the
comparator alone keeps no memory at 0.4 mV, and its trim steps the right way. In the
whole circuit code 30 gives ones, which fits the decisions reaching CODE_2 to CODE_0
inverted, and code 34 should then give zeros: the push towards a one on alternate
clocks comes from the whole circuit in trim mode, not from the comparator.

## Fix

trim_mode had run at reltol 1e-3, under which the latch nodes near 3.3 V may err by a few
millivolts, more than 0.4 mV of offset brings them apart. The deck went back to reltol 1e-4
together with the replica-biased trim reference (doc/failures/comparator-trim-temperature.md),
and trim_mode on the extracted dac_core then gave a trim_span of 1 at tt (signoff sim,
build/runs/trim_ext_tt, 2026-12-25). The two changes were not run apart, so this note does
not say which of them removed the alternation.
