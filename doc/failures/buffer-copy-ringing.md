# Copies ring for 20 ns after a buffer wakes

## Failing case

dac_settle at tt, run by hand from the deck that `signoff sim -j 1 signoff/rutsar.toml dac_settle --corner tt` writes, with the buffers' internal nodes saved (build/hand/settle_base, 2026-12-25), gave the same figures as the sign-off run: error_mv 2.76, copy_end_mv 2.27, source_shift_mv 5.41, join_mv 5.41, threshold_error_lsb 1.52, quarter_first_mv 4.30, quarter_steady_mv 4.41. The largest errors 20 ns after a recycle edge come from two kinds of copy:

| node, conversion, step, code | driven by | error at 10 / 15 / 20 / 25 / 30 ns |
| --- | --- | --- |
| th2, 4, 1, 3 | VREF1 through its pin switch, buf_th2 idle on th2 | 2.60 / 2.32 / 2.76 / 2.47 / -0.46 mV |
| th2, 7, 1, 2 | buf_mid, just woken | 28.65 / 7.57 / -2.71 / -0.09 / 1.04 mV |
| bot2, 7, 1, 2 | buf_mid, just woken | 25.43 / 6.08 / -2.02 / 0.03 / 0.92 mV |

## Cause

The ring of a woken buffer has a period near 20 ns, close to the on-state crossover (48 MHz), but buffer_ac gives that loop 70.6 degrees at tt, so it is not a small-signal loop with low margin. In buf_mid at conversion 7 the output switches make onto nodes 0.4 V away, the pair is fully steered, the tail falls 115 mV, and on the mirror side the folding node fold2 rises 165 mV and the mirror gate nl 160 mV within 6 ns. The mirror's current collapses, and the loop most likely recovers through a mirror whose pole has moved down while it is starved. The same shape appears in buffer_step (48 and -73 mV of overshoot at tt).

The class-AB control does not cause the ring. With the reference stacks held at their on current (MSW1 and MSW2 always closed), buffer_step at tt gave 63 and -59 mV of overshoot and 2.47 mV at 20 ns, against 2.43 mV with the cell as it is. It does cause the slow part that follows. Switching the stack current kicks vbn and ibias by about 7 mV each, and they recover with a time constant near 140 ns, which leaves 0.43 mV at 45 ns and 0.54 mV of source kick. With the stacks held on these fell to 0.013 mV and 0.010 mV.

At th2 in conversion 4 the idle buf_th2 follows a 600 mV step on its input. Its tail slews for 22 ns at about 27 mV/ns, and the pair's gate current through the pin switch holds th2 2.8 mV high until the slew ends.

The only loop with a low small-signal margin is the idle loop, where the output stage runs at its idle current. buffer_ac now measures it with en low and the output switches open and prints it as idle_phase_margin_deg:

| corner | on margin, crossover | idle margin, crossover |
| --- | --- | --- |
| tt | 70.6 deg, 47.8 MHz | 51.2 deg, 42.4 MHz |
| ss_hot | 74.4 deg, 34.9 MHz | 53.0 deg, 30.6 MHz |
| ss_cold | 74.5 deg, 52.8 MHz | 57.3 deg, 48.5 MHz |
| ff_cold | 64.1 deg, 64.4 MHz | 46.8 deg, 57.2 MHz |

These figures come from `signoff sim -j 1 signoff/rutsar.toml buffer_ac --corner CORNER --out build/runs/ac3_CORNER`. An idle buffer that follows a share step rings at this crossover (buffer_step at tt, the source node 3.35 mV low at 18 ns and 0.35 mV high at 28 ns).

## Tried

Each variant was run as buffer_step at tt by hand (build/hand/exp/NAME/tt), with the idle margin from the same bench's loop unloaded and en low.

| variant | settle_error_mv | idle_track_mv | source_kick_mv | on / idle margin |
| --- | --- | --- | --- | --- |
| cell as it is | 2.43 | 3.35 | 0.54 | 70.6 / 51.2 deg |
| RZP and RZN 22 um long | 2.89 | 1.94 | 0.53 | 75.4 / 61.6 deg |
| RZP and RZN 30 um long | 3.45 | 3.79 | 0.53 | 66.4 / 67.2 deg |
| 2 um x 0.5 um nmos diodes on fold1 and fold2 | 2.41 | 3.26 | 0.54 | 70.4 / 51.1 deg |
| 1 pF from vcp to vdda and from vcn to vssa | 2.52 | 3.70 | 0.49 | 70.5 / 50.6 deg |
| stack current steered to the rails in idle | 8.36 | 3.35 | 0.16 | 70.6 / 51.2 deg |
| pair's well on vdda | 0.82 | 1.35 | 0.28 | 69.1 / 47.8 deg |
| tail and sinks at 30 uA | 5.14 | 6.15 | 0.48 | 74.6 / 65.2 deg |

The pair's well on vdda settles best, but its gate-to-well capacitance is no longer bootstrapped and the input capacitance rises from 43.6 fF to 315 fF, which the DAC's share ratios cannot take. The two variants closest to a mend were run in the whole circuit, in the same hand deck at tt:

| figure | cell as it is (settle_base) | RZ 22 um (settle_rz22) | fold clamps (settle_clamp) |
| --- | --- | --- | --- |
| error_mv | 2.76 | 6.25 | 2.62 |
| copy_end_mv | 2.27 | 2.43 | 2.25 |
| source_shift_mv | 5.41 | 5.04 | 5.39 |
| threshold_error_lsb | 1.52 | 1.22 | 1.57 |
| quarter_first_mv | 4.30 | 1.37 | 3.28 |

The longer zero resistors cut buf_mid's ring at conversion 7 from -2.71 to -0.74 mV, but a step-2 copy at conversion 5 went from -1.58 to -6.13 mV. The clamps took the conversion-4 case from 2.76 to 2.29 mV. In buffer_step they also made the idle tracking worse at the other corners (4.44 against 1.00 mV at ss_hot, 3.33 against 0.58 mV at ff_cold), and the offset sigma at tt rose to 0.669 mV (build/runs/offset2_tt).

## Fix

Not fixed, and the cell is unchanged. The copy error needs a folding stage that keeps the tail's charge off the mirror-side folding node when the pair is fully steered, and the slow part needs a stack current that changes without kicking vbn and ibias. Either change must be judged in dac_settle at every corner, because buffer_step does not rank variants in the same order.
