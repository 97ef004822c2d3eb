# sample_switch: pedestal at ff_cold over half an LSB

## Failing case

sample_switch at the four corners (signoff sim, build/runs/blocks4, 2026-12-25), vin_hold's
step 15 ns after the switch opens:

| Corner | 0.2 V | 0.6 V | 1.0 V |
|---|---|---|---|
| tt | -1.01 mV | -0.01 mV | +0.80 mV |
| ss_hot | -0.31 mV | +0.44 mV | +1.01 mV |
| ss_cold | -0.73 mV | +0.18 mV | +0.90 mV |
| ff_cold | -2.27 mV | -0.90 mV | +0.22 mV |

The error budget gives the pedestal half an LSB (row sample_pedestal, 1.5 mV), and ff_cold
misses it at the bottom of the range.

## Cause

Two parts. The pedestal rises by 1.8 to 2.5 mV from 0.2 V to 1.0 V at every corner, because the
share of the main switch's channel charge that lands on vin_hold moves with the overdrive, and
the half-size dummy takes back a fixed half (doc/failures/sample-dummy-split.md). At ff_cold
the gate swings to 3.6 V and the threshold is lower, so the channel holds more charge and all
three points sit about 1 mV lower than at tt.

No dummy width can centre every corner: the four corners span -2.27 to +1.01 mV, so the best
shift still leaves 1.64 mV.

## Fix

Open. The slope has to fall, either by a slower falling edge on smp (more of the charge leaves
through the source side) with the dummy sized again, or by a constant gate overdrive.
