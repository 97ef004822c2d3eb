# Buffer idle current above 60 uA

## Symptom

The buffer draws 121 uA per cell in idle at tt (buffer_step, supply_idle_ua, bias share included), against 161 uA before the tail was cut and a target of 60 uA.

## Cause

The tail must carry the same current in idle and on, because any change of the pair's gate-source voltage moves the floating source node through the pair's gate capacitance. The bias branches inside the cell take about 19 uA, the first stage twice the sink current (80 uA) and the idle output stage about 23 uA. A tail of 20 uA with sinks to match would bring the cell near 60 uA, but the slew current of the idle loop would fall to 20 uA while the pair's transconductance, in weak inversion, falls by less than half. Sized for the same on-state margin, its Miller capacitors would leave a slew rate of about 30 V/us, and the source node would be tens of millivolts away 20 ns after share.

## Fix

Not fixed. The cell keeps the 40 uA tail, which meets the on-state rows and improves idle tracking. The idle target needs the compensation change named in buffer-idle-compensation.md first.

## Smaller idle currents, measured

Each variant below keeps the on-state currents and was run as buffer_step at tt by hand (build/hand/exp/NAME/tt, 2026-12-25), with the idle margin from buffer_ac's idle loop.

| variant | supply_idle_ua | settle_error_mv | idle_track_mv | idle margin |
| --- | --- | --- | --- | --- |
| cell as it is | 120.9 | 2.43 | 3.35 | 51.2 deg |
| vcn and vcp branches at half current (MPF, MNC, MNV, MPV at half width) | 118.4 | 2.39 | 3.53 | 51.7 deg |
| idle stack current 1.0 uA (MSB1 to MSB4 resized, on-state stack unchanged) | 110.7 | 2.51 | 6.11 | 32.9 deg |
| idle stack current 0.875 uA | 106.7 | 2.58 | 5.52 | 17.0 deg |
| idle stack current 0.625 uA | 102.2 | 3.61 | 3.03 | -42.1 deg |
| tail and sinks at 30 uA | 114.2 | 5.14 | 6.15 | 65.2 deg |

Only the bias branches can go without losing wake-up settling, which brings the cell to about 118 uA, or 10 uA less for the four buffers. The idle output current sets the idle loop's margin, and at 0.625 uA the idle output sat 53 mV from its input (startup_gap_mv). The cell keeps its currents, because no dac_settle run has checked the smaller bias branches.
