# Buffer loop gain taken from the closed loop

## Symptom

The first buffer_ac deck took the loop gain of the follower as T = H/(1 - H) from its closed-loop response. Above about 80 MHz the result flattened at -5 dB and the phase margin read 7 degrees where the broken loop gave a different curve.

## Cause

The input signal reaches the output through the pair's gate-source capacitance and the shared tail, so H carries a feedforward term that the formula counts as loop gain.

## Fix

A first fix broke the loop at the inverting gate of an open-loop copy of the cell, typed out from the same device table, because the inverting gate was wired to out inside the cell. The copy's output no longer carried that gate, and the copy had to be kept equal to the cell by a line comparison.

The inverting input is now a pin of the cell (inn), wired to out one level up in rutsar.spice and in every bench that places a buffer. buffer_ac cuts the loop at that pin with Tian's double injection: a 0 V source in series between out and inn carries the voltage test, a current source into inn the current test, and Middlebrook's combination of the two return ratios gives the loop gain of the closed cell with its own gate load on out and both DAC loads. The two tests run on two copies of the loaded cell in one AC analysis, so no open-loop copy of the netlist remains.

The margin of the real cell is 1.5 to 2 degrees below the copy's, because out now carries the inverting gate:

| corner | phase margin, copy / cell | crossover, cell | phase -135 deg, cell |
| --- | --- | --- | --- |
| tt | 72.1 / 70.6 deg | 47.8 MHz | 95.8 MHz |
| ss_hot | 75.7 / 74.4 deg | 34.9 MHz | 84.2 MHz |
| ss_cold | 76.2 / 74.5 deg | 52.8 MHz | 105.4 MHz |
| ff_cold | 66.0 / 64.1 deg | 64.4 MHz | 104.0 MHz |

The cell's figures come from `signoff sim -j 1 signoff/rutsar.toml buffer_ac --corner CORNER --out build/runs/ac1_CORNER` on 2026-12-25. buffer_offset at tt is unchanged at 0.659 mV (build/runs/offset1_tt).
