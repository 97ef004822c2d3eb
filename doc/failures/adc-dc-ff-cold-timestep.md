# adc_dc: a timestep stop at ff_cold before the first conversion

## Failing case

In the sign-off run of a clean clone of 8ce7274 (2026-12-25), adc_dc at ff_cold with
dc_group 5 stopped at 693 ns with "Timestep too small ... cause unrecorded", while RST_N was
still low and the supplies had ramped, so no conversion finished and the deck reported its
second DONE pulse missing. The other 31 runs of dc_codes, ff_cold groups 1 to 4 and 6 to 8
among them, ran through. This is the first sign-off run in which adc_dc holds the dac_core
extracted from its layout, and group 5 differs from the other groups only in its input
(126.5 and 129.5 LSB, near mid-scale).

## Cause

Not found. ngspice recorded no node. The run was not repeated with other options, and no
other run of this case was made.

## Fix

None yet. dc_codes stays in signoff/pending with this case named. The next runs to make are
the same case with the nodes of the extracted dac_core saved near 693 ns, and with a smaller
largest step than the deck's 5 ns, which ended the timestep stops of the trim device
(doc/failures/comparator-trim-timestep.md).
