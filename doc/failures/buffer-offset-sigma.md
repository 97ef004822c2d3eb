# Buffer offset sigma above 0.7 mV

## Symptom

buffer_offset gave 0.659 mV over samples 1 to 20 at tt, but the same deck over samples 1 to 100
gave 0.733 mV, with 0.66, 0.65, 0.84, 0.81 and 0.54 mV in its five blocks of 20 (decks run by
hand with the seeds that signoff uses, build/explore/base, 2026-12-25). The four buffers as
rutsar.spice places them, on the bias block, gave 0.69 to 0.93 mV over 20 samples at every
corner (buffer_offset_top, signoff sim, build/runs/bot_old).

## Cause

The pair was sized for the whole offset, but the pmos mirror and the folding sinks add about
as much as the pair does. A DC analysis of the cell as buffer_offset places it, with a 1 mV
source in series with each gate and a 1 nA source across each channel, gives each device's
share from the kit's mismatch parameters (threshold, current factor, and the 3 nm length and
width deviation that the kit draws for each instance whatever its area):

| Devices | tt before | tt after | ss_hot after | ff_cold after |
| --- | --- | --- | --- | --- |
| input pair MP1, MP2 | 0.481 mV | 0.425 mV | 0.452 mV | 0.407 mV |
| pmos mirror MP7, MP8 | 0.448 mV | 0.239 mV | 0.257 mV | 0.224 mV |
| folding sinks MN3, MN4 | 0.251 mV | 0.192 mV | 0.200 mV | 0.182 mV |
| all devices | 0.704 mV | 0.525 mV | 0.558 mV | 0.499 mV |

Before the fix the total was 0.753 mV at ss_hot and 0.664 mV at ff_cold. The mirror is referred
to the input through gm7/gm1 (0.25) and the sinks through gm3/gm1 (0.58), and the pair's 1 um
length gave it 0.18 mV a device from the length deviation alone.

## Fix

| Device | Before | After |
| --- | --- | --- |
| MP7, MP8 | 10.5 um x 1.5 um | 21 um x 3 um |
| MN3, MN4 | 56 um x 10 um | 78 um x 14 um |
| MP1, MP2 | 240 um x 1 um | 240 um x 1.25 um |
| RZP, RZN | 1 um x 15 um (3.9 kohm at tt) | 1 um x 30 um (7.8 kohm at tt) |

Each area grows at the same W/L, because the overdrive of the mirror and of the sinks is set
by headroom in idle at ss_hot, where MP10, MN5 and MN6 already sit below saturation.
The larger mirror gates lower the mirror pole, and the doubled zero resistor wins the margin
back. The buffer_offset deck over samples 1 to 100 now gives 0.545 mV at tt, 0.567 mV at ss_hot,
0.522 mV at ss_cold and 0.527 mV at ff_cold, and 0.43 to 0.65 mV in its blocks of 20 at tt (by
hand, build/explore/fin). The figures of the rows are in the README.

## Effect on the conversion

The longer pair draws more charge from its source node when it wakes (source_kick_mv in
buffer_step 0.79 mV at tt against 0.54 mV before), and the code of adc_dc at tt, dc_group 6 moved
by one. Copies of that deck run by hand (build/g6, 2026-12-26) gave:

| Buffer | Codes for 162 and 190 |
| --- | --- |
| before the fix | 161 and 191 |
| as built | 160 and 191 |
| as built with the pair 240 um x 1 um and the sinks 79 um x 14 um | 161 and 191 |
| old pair and sinks, mirror as built, 6.2 kohm zero | 161 and 191 |

The 1 um pair keeps that code but leaves 0.607 mV over samples 1 to 100 at tt, with blocks of 20
up to 0.715 mV (build/explore/k4), so the pair stays at 1.25 um. The code already sat 1 LSB off
before the fix, where the copy chain leaves the thresholds about 1.5 LSB off.

## Tried and not adopted

Each was run by hand on buffer_ac's and buffer_step's decks with the corner's models
(build/explore, 2026-12-25).

| Variant | Offset, tt, analysis | Reason |
| --- | --- | --- |
| mirror 5 um x 2 um (lower W/L, same pole), MPV 1.4 um wide for a lower vcp | 0.643 mV | at ss_hot in idle MP7 and MP8 leave saturation, the idle output sits 2.9 mV off and start-up misses its 2.49 us window |
| folding current halved (sinks 30 uA, mirror 10 uA) | 0.612 mV | idle_track_mv 16.9 mV at tt against 3.35 |
| as built with the pair 1.5 um long | 0.504 mV | settle_error_mv 2.95 / 10.8 / 4.05 / 2.21 mV against 1.85 / 8.56 / 2.87 / 1.74 as built; the tail recharges its gate charge after a slew |
| as built with sinks 112 um x 20 um | 0.506 mV | start-up 0.77 us at tt and 0.83 us at ss_hot |
| as built with the mirror 25.2 um x 3.6 um | 0.509 mV | crossover 32 MHz at tt, 15.7 mV left 15 ns after wake-up |
| as built with the pair 288 um x 1.25 um | 0.490 mV | input capacitance 52 fF against the 43.6 fF that dac_core's balance assumes |

The buffer cannot reach the plan's 0.5 mV target with the structure kept and the tail at 40 uA,
because every further step in the pair or mirror slows the wake-up settling that the
reference_settling row already misses.
