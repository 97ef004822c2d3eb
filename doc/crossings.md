# Crossings

The sign-off corners move process, supplies, temperature and passives together. The crossings
below pull them apart where a block could break: the level shifter against its strongest PMOS,
fast and hot at low supply, and passives against transistors. They run outside CI with
`make crossings`, from the configuration crossings/rutsar-crossings.toml, with nominal devices,
on the schematic netlists except where a section names the extracted dac_core.

| Crossing | Process | VDDA | VDDD | Temperature | Passives |
|---|---|---|---|---|---|
| ss_high_cold | ss | 3.6 V | 1.08 V | -40 C | wcs |
| sf_high_cold | sf | 3.6 V | 1.08 V | -40 C | typical |
| ff_low_hot | ff | 3.0 V | 1.08 V | 105 C | bcs |
| ss_bcs | ss | 3.0 V | 1.08 V | 105 C | bcs |
| ff_wcs | ff | 3.6 V | 1.32 V | -40 C | wcs |

## Blocks

Each block's shortest bench at every crossing (`signoff sim -j 2` on the crossing configuration,
run folder build/crossings/blocks, 2026-12-25, commit dba6635's circuit).

| Bench | Figure | ss_high_cold | sf_high_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| dac_driver | break-to-make guard (ns) | 1.69 | 1.53 | 3.32 | 3.73 | 1.63 |
| dac_driver | make, 10% of the gate (ns) | 2.67 | 2.37 | 4.13 | 4.91 | 2.06 |
| sample_switch | track time constant (ns), switch of build/runs/ped_6 | 1.79 | 1.63 | 1.57 | 1.60 | 1.78 |
| sample_switch | pedestal at 0.2 / 0.6 / 1.0 V (mV), switch of build/runs/ped_6 | 0.17 / -0.52 / -0.21 | 0.17 / -0.57 / -0.32 | 0.78 / 0.01 / 0.49 | 0.60 / 0.31 / 0.90 | 0.40 / -0.57 / -0.63 |
| bias_check | worst branch current error (%) | 0.0005 | 0.002 | 0.0009 | 0.005 | 0.004 |
| buffer_ac | phase margin (deg) | 76.8 | 71.3 | 65.6 | 66.0 | 75.9 |
| comparator_speed | decision at 0.5 LSB (ns), errors | 11.1, 0 | 9.6, 0 | 10.8, 0 | 11.9, 0 | 9.4, 0 |

Every block works at every crossing. The guard stays above the 1 ns that the drivers need,
and the buffer's phase margin above 55 degrees. sample_switch's pedestal, with the switch that
now drives its own gate (signoff sim, build/runs/ped_6, 2026-12-25), stays within 0.90 mV, under
the half LSB of the error budget (doc/failures/sample-pedestal-ff-cold.md).

## Drawn DAC core

dac_share, the step-1 share on the extracted dac_core alone, at every crossing (`signoff sim -j 2`
on the crossing configuration with the netlist that `signoff extract` takes from dac_core's layout,
run folder build/crossings/dac_share, 2026-12-25, commit 694fd65's layout; run again on the same
day after the configuration changed from the layout key to that netlist, with the same figures). The row quarter_points of signoff/dac_core.toml holds the
worse quarter point to 1.18 mV; at the sign-off corners the signoff run of dac_core.toml gave
0.57 / 0.87 / 0.65 / 0.54 mV at tt / ss_hot / ss_cold / ff_cold.

| Figure (mV) | ss_high_cold | sf_high_cold | ff_low_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| upper quarter point error | -0.40 | 0.01 | -0.15 | -0.15 | -0.35 |
| lower quarter point error | -0.02 | -0.25 | -1.20 | -1.49 | 0.27 |
| mid error | -0.41 | 0.81 | 0.55 | 0.18 | 0.06 |
| quarter_error_mv | 0.40 | 0.25 | 1.20 | 1.49 | 0.35 |

The lower quarter point misses the row at ff_low_hot (1.20 mV) and ss_bcs (1.49 mV), the two
crossings with bcs passives at 105 C. A likely cause is that the MIM units are at their smallest
there, while the extracted wiring keeps one value and the switches' junctions grow with
temperature, so the loads that cth3 and the vbot1 balance were set against take a larger share of
the charge. No separate run has checked that reading. The miss is listed in signoff/pending under
crossings and is not mended.

## Whole circuit

adc_dc, dc_group 1 (inputs at codes 1 and 14), at the first two crossings (`signoff sim -j 2`,
run folder build/crossings/adc_dc, 2026-12-25):

| Crossing | Codes | Error |
|---|---|---|
| ss_high_cold | 0, 14 | 1 LSB |
| sf_high_cold | 0, 14 | 1 LSB, from a hand run of the same deck with reltol 1e-4 (build/cross_sf) |
| ff_low_hot | 2, 15 | 1 LSB |

At sf_high_cold the deck as written (KLU, reltol 1e-3) stopped at 132 ns, during the supply
ramp, on a too-small timestep at buf_th2's tail node. The same deck with reltol 1e-4 ran through
and converted both inputs, so the stop is numerical. The sign-off corners run the deck at reltol
1e-3 without a stop.
