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
misses it at the bottom of the range. build/runs/ped_1 (2026-12-25) repeated these figures on
commit d32face.

## Cause

Two parts. The pedestal rises by 1.8 to 2.5 mV from 0.2 V to 1.0 V at every corner, because the
share of the main switch's channel charge that lands on vin_hold moves with the overdrive, and
the half-size dummy takes back a fixed half (doc/failures/sample-dummy-split.md). At ff_cold
the gate swings to 3.6 V and the threshold is lower, so the channel holds more charge and all
three points sit about 1 mV lower than at tt.

No dummy width can centre every corner: the four corners span -2.27 to +1.01 mV, so the best
shift still leaves 1.64 mV.

## Attempts

Each attempt replaced the cell in copies of ped_1's decks, run by hand with ngspice on one
thread under build/scratch (2026-12-25). Each gave the gate of the main nmos (M1) its own
driver inside the cell: an inverter from smp_b with an rhigh resistor (0.5 um wide) in its
pull-down, so the gate falls as an RC edge while the rise stays fast. The dummy nmos moved from
smp_b to a second inverter on that gate. Driven from smp_b, it would form while M1 still
conducts, and the source would refill it.

1. Resistor length against dummy width. With 2 um (about 6 kohm) the edge is still fast and
   ff_cold keeps the old slope (-2.20 / -1.36 / -0.03 mV with a 5 um dummy). With 10 um the
   pedestal is flat at tt (-10.7 / -11.5 / -10.4 mV with a 2.5 um dummy), and with 40 um the
   slope reverses (+3.1 / -2.3 / -5.6 mV). Runs at 4, 6 and 8 um, each with 4 and 5 um
   dummies, and the dummy width interpolated to the best, left 1.12, 1.06 and 1.87 mV worst over
   the four corners. 5 um with a 4.85 um dummy gave -1.00 to +0.87 mV, with ff_cold at 0.6 V
   the worst.
2. Dummy inverter. A 1 um pmos in place of 0.3 um against the 2 um nmos lets the dummy form a
   little earlier at the bottom of the range, and the same cell gave -0.90 to +0.86 mV.
3. Without the 0.45 pF input capacitor. The track time constant fell to 1.27 ns at tt, but the
   corners moved apart. With a 4 um dummy, tt gave -10.0 to -8.3 mV, ss_hot -7.8 to -4.8 mV
   and ff_cold -14.2 to -12.6 mV, a spread of 9.4 mV against 4.4 to 5.9 mV with the capacitor.
   The capacitor stays.
4. rhigh, 5 um (about 15 kohm), with a 2 fF wire estimate on the gate and a 4.83 um dummy.
   signoff sim gave -0.80 to +0.80 mV at the four corners (build/runs/ped_2, 2026-12-25), but
   at the crossings of doc/crossings.md it gave +1.81 mV at ff_wcs and +1.37 mV at
   ss_high_cold, both at 0.2 V (build/runs/ped_4, 2026-12-25). rhigh spreads by 25% with the
   passives and drifts by -2300 ppm/K, and a slower edge lifts the bottom of the range. adc_dc
   at tt, dc_group 1, converted this cell to codes 0 and 13 (build/runs/ped_3, 2026-12-25).

## Fix

The resistor is rppd, 0.5 um by 34 um (about 18 kohm), whose spread is 10% and whose drift is
small, with the 2 fF wire estimate on the gate and a 4.81 um dummy. Its length and the dummy
came from hand runs at the four corners and five crossings. The gate falls from 2.7 V to 0.3 V
in 1.33 / 1.57 / 1.41 / 1.17 ns at tt / ss_hot / ss_cold / ff_cold, beginning about 0.5 ns
after smp. Most of the channel charge then returns through the source side before M1 opens,
and what reaches vin_hold no longer follows the overdrive. The dummy takes back 5 to 8 mV per
um of its width, so its width sets the centre. The transmission gate's pmos and its dummy are
unchanged. smp now drives only the pmos dummy (2 um of gate, against 12 um before), and smp_b
drives the pmos and the two gates of the driver (7 um, against 9 um). M1 now opens
about 1 ns later relative to smp, and tracking starts 0.25 to 0.5 ns after smp rises.

sample_switch at the four corners (signoff sim, build/runs/ped_5, 2026-12-25):

| Corner | 0.2 V | 0.6 V | 1.0 V | Track time constant | Droop |
|---|---|---|---|---|---|
| tt | +0.37 mV | -0.31 mV | +0.10 mV | 1.67 ns | 0.4 uV/us |
| ss_hot | +0.33 mV | +0.18 mV | +0.73 mV | 1.94 ns | 8.4 uV/us |
| ss_cold | -0.08 mV | -0.19 mV | +0.49 mV | 1.82 ns | 0 uV/us |
| ff_cold | +0.73 mV | -0.60 mV | -0.71 mV | 1.47 ns | 5.0 uV/us |

The row holds at every corner, worst +0.73 mV (ss_hot at 1.0 V and ff_cold at 0.2 V). The
tracking error after the full-scale steps is 0.1 to 0.2 uV, and the track time constant is
the same as before to within 0.01 ns, because the gate still rises to VDDA.

At the crossings (signoff sim on crossings/rutsar-crossings.toml, build/runs/ped_6, 2026-12-25):

| Crossing | 0.2 V | 0.6 V | 1.0 V | Track time constant |
|---|---|---|---|---|
| ss_high_cold | +0.17 mV | -0.52 mV | -0.21 mV | 1.79 ns |
| sf_high_cold | +0.17 mV | -0.57 mV | -0.32 mV | 1.63 ns |
| ff_low_hot | +0.78 mV | +0.01 mV | +0.49 mV | 1.57 ns |
| ss_bcs | +0.60 mV | +0.31 mV | +0.90 mV | 1.60 ns |
| ff_wcs | +0.40 mV | -0.57 mV | -0.63 mV | 1.78 ns |

The whole circuit still converts. adc_dc at tt, dc_group 1 (build/runs/ped_7, 2026-12-25)
gave codes 0 and 13 for ideal codes 1 and 14 (1 LSB, row dc_codes met) with the model in
agreement (0 LSB), and codes 0 and 10 at 40 MHz (4 LSB, the stretch row rate_5msps not met).
Hand runs of the same two decks with the previous cell (build/scratch/adc_base, 2026-12-25)
gave the same four codes. No other group or corner of adc_dc, and no adc_sndr, was run.

These figures hold for the sample_switch bench, which puts 30 fF on vin_hold in place of the
three comparators and dac_core. With the top level's own load on vin_hold (the three
comparators with their clock low and the extracted dac_core with every switch open), the switch
driven through its own drive from a 1 kohm source, the pedestal fails the 1.5 mV row at tt (at
0.2 and 0.6 V), at ss_cold (at 0.2 V) and at ff_cold (at every level), and the track time
constant is longer at every corner. No bench of the project carries that load yet, and the
cell was not changed for it.

Mismatch was not run. Because a 0.1 um error in the dummy moves the pedestal by 0.5 to 0.8 mV,
the dummy must be drawn to the width above.
