# Whole circuit: dac_core's layout key left the schematic in the decks

## Failing case

After dac_core was drawn, signoff/rutsar.toml gave it a `layout` key so that adc_sine,
adc_dc, trim_mode and dac_settle would take its extracted netlist. A run of adc_sine at tt
(signoff sim, 2026-12-25) gave 2.36 LSB against 1.54 LSB before, and its cells.spice still
held the schematic subcircuit of dac_core, with no wiring capacitance at all, because the
schematic's estimated wire loads had been taken out when the layout landed.

## Cause

rutsar.toml is a configuration of kind models. There a cell's netlist comes from
[library] schematic while the cell is listed in [library] cells, and the `layout` key of
[[cell]] does not bring its extraction into the benches.

## Fix

dac_core leaves [library] cells and its [[cell]] takes
`netlist = "build/extracted/dac_core.spice"`, which `make extract` (part of `make all`)
writes with `signoff extract signoff/dac_core.toml dac_core`, the same extraction that
dac_core.toml judges. The run folders' cells.spice now include that file. The crossing
configuration got the same change, and its dac_share figures came out unchanged.
