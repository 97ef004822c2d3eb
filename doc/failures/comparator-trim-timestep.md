# Comparator: the trim device stopped on a timestep

## Failing case

With the 64 um by 1.25 um pair and 15 fF on each o node, comparator_trim at tt
stopped in sample 5 of 10 with "Timestep too small" at 7.611 us, trouble with node
hold. That is the first compare at the 0.2 V level after the trim search, 6.5 ns
after the clock edge, while all three comparators were still integrating near
balance. The waveforms up to that point are smooth, with hold within 0.01 mV of
0.2 V. With 14 fF the same sample runs through, but sample 17 of 20 stopped in the
same way at 2.808 us, in the trim search at 0.6 V.

## Cause

The stop is numerical. Sample 5 runs through with either change alone, sample 17
runs through on the former circuit, and a small change of the caps moves the stop
to another sample. itl4=40 did not move it.
Replays of the session's commands for sample 17 run through with rshunt=1e12 in the
options, or with a largest step of 1 ns in place of 5 ns. With rshunt=1e12 the whole
bench finishes sample 17 with a worst trimmed offset of 0.375 mV.

## Fix

The comparator keeps 14 fF. The trim device's options in trim/ngspice.py carry
rshunt=1e12, and its transients take a largest step of 1 ns instead of 5 ns. Only the
simulator's step changed, so the circuit and the trim procedure are as before.

The sign-off run of CI on 2026-12-24 (clean clone, all 20 samples at tt) had stopped in
samples 5 and 6 on a too-small timestep at node hold, at 3.658 us and 1.508 us, with
rshunt=1e12 already in the options, so rshunt alone does not remove the stop.
With the 1 ns step, `signoff sim -j 1 signoff/rutsar.toml comparator_trim --corner tt
--out build/runs/trim1_tt` (2026-12-25) ran all 20 samples through: offset_trimmed_mv
from 0.275 to 0.78 mV (the worst in sample 4, against 1.5 mV), and offset_untrimmed_mv
with a sigma of 1.18 mV. Samples 5 and 6 read 0.35 and 0.54 mV trimmed. A sample took
150 to 210 CPU s.
