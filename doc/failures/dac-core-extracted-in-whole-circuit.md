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
[[cell]] does not bring its extraction into the benches. A cell reached through another
cell's schematic (dac_core inside rutsar.spice) is taken from the schematics even when its
own [[cell]] names a netlist.

## Fix

`make extract` (part of `make all`) writes build/extracted/dac_core.spice with
`signoff extract signoff/dac_core.toml dac_core`, the same extraction that dac_core.toml
judges, and then build/extracted/rutsar.spice: rutsar.spice, sequencer.spice and the other
cells' netlists with that extracted dac_core. In rutsar.toml dac_core leaves [library] cells,
its [[cell]] takes the extracted netlist (dac_settle instantiates dac_core itself), and the
[[cell]] rutsar takes build/extracted/rutsar.spice, so adc_sine, adc_dc and trim_mode hold
the extracted core too. The run folders' cells.spice now include those files. The crossing
configuration got the dac_core change, and its dac_share figures came out unchanged.

The sign-off run of a clean clone of cc59fb2 (2026-12-25) then stopped dc_codes and
model_agreement with "schematic of rutsar: there is no file cells/rutsar.spice", since a row
at every corner also needs the cell's schematic. The [[cell]] rutsar now names both, the
schematic rutsar.spice and the netlist that the decks simulate, and a short run of dc_codes
started its adc_dc runs on build/extracted/rutsar.spice.

