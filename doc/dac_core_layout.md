# dac_core layout

dac_core is drawn by layout/dac_core.tcl, a Magic script that reads every device size from
cells/dac_core.spice and writes build/layout/dac_core.gds (`make layout`). The cell is 178.8 um
wide and 227.5 um high. The picture (doc/dac_core_layout.png, `make layout-png`) shows the
units in the middle, the switch rows above and below them and the trunks on the left.

![dac_core](dac_core_layout.png)

## Placement

The six units, cth3 and two dummy units sit on a 3 x 3 grid with a 33 um pitch. cth3 is in
the centre and every pair lies point-symmetric about it, so each pair has its centroid at
the centre of cth3.

| Row | Left | Centre | Right |
|---|---|---|---|
| upper | top1 | top2 | th1 |
| middle | dummy | cth3 | dummy |
| lower | th2 | bot2 | bot1 |

Both plates of a dummy unit are on vssa. The balance capacitor on vbot1 sits to the right of
bot1, outside the ring. The bottom plates of the eight ring units are joined on Metal5 around
the ring and reach the vssa trunk through the left dummy.

## Switches and wiring

The switches sit in two rows, one above the upper units and one below the lower units. Each
switch is drawn as its dummy on node a, the switch and its dummy on node b, side by side, and
is placed in the part of the row next to the unit that it serves. The lower half is the upper
half turned by 180 degrees about the centre of cth3: top1 takes the place of bot1, top2 of
bot2, th1 of th2, VREF1 of VREF2 and cth3's upper plate of its lower one, so every switch
of a pair has the same wire to its node. The switches that exist once (mid_short, c3_short,
es_rest and trim_mid) are in the upper row, and their places in the lower row stay empty.

Between each row and its units runs a channel of Metal3 node tracks, one per net, with a vssa
shield track between every two. Drains and sources reach their tracks on Metal2, and each
unit's top plate comes out on a TopMetal1 strap and drops onto its track through a via stack.
cth3's upper plate leaves to the right and up between top2 and th1, its lower plate to the
left and down between th2 and bot2. The gate tracks run on the outer side of each row, past a
substrate tie strip that spans the row and carries vssa. Nets used in both halves are joined
by Metal4 trunks on the left, where bot1, top1, c3b, c3a and vin_hold each run between vssa
shields. top1 and c3a need no trunk for their connections, but get one, and partner tracks
are drawn to the same length, so that the mid pair and cth3's two plates carry the same wire.

vin_hold floats on the hold capacitor through the whole conversion, so any wire between it and
a swinging DAC node moves the held input. Its only connections in the core are the three trim
switches, whose two stubs ran side by side from the switch down to the tracks. vin_hold's track
is therefore the outermost one, next to the switch rows, which keeps that run short, and a vssa
stub between the trim switch's two stubs runs down to an extra shield beyond vin_hold's track.
Together these took the wiring between vin_hold and th1 or th2 from 2.34 fF to 1.01 fF, vtop1
from 1.68 fF to 0.69 fF and c3a from 1.08 fF to 0.73 fF. Moving the track to the innermost
place instead raised th1's share to 3.13 fF, because the stubs then ran side by side for the
whole channel.

Extracted capacitance of the core's own wiring, every coupling included (`make extract`,
2026-12-25):

| Node | fF | Node | fF |
|---|---|---|---|
| top1 | 110.9 | bot1 | 107.4 |
| top2 | 118.5 | bot2 | 116.9 |
| th1 | 51.5 | th2 | 51.7 |
| c3a | 111.5 | c3b | 115.6 |
| vin_hold | 93.1 | end_in | 9.0 |

## Sizes set on the extracted core

cth3 and the vbot1 balance capacitor were set with dac_share, the step-1 share on dac_core
alone with a buffer input (43.6 fF) and a comparator gate (10 fF) on each threshold node and
on vtop1. cth3 went from 19.4 um to 18.65 um, which puts the quarter points the same distance
apart as the references' quarter points, and the balance from 6.0 um to 6.5 um, which puts
the mid within 0.01 mV of the references' midpoint at tt. Both follow the input capacitance
of the buffers and comparators and must be set again when those change.

## Results

From `signoff run -j 2 signoff/dac_core.toml` on the layout with the trim-switch shields,
2026-12-25, folder build/signoff/dac_core (SIGNOFF PASS):

| Check | Result |
|---|---|
| drc, the kit's KLayout deck | no violation (density and antenna rules not run) |
| lvs | match |
| pex | 1703 fF of wiring, capacitance only |
| quarter_points (dac_share, extracted) | 0.648 / 0.833 / 0.618 / 0.585 mV at tt / ss_hot / ss_cold / ff_cold, limit 1.18 mV |
| fault dac_core_unmatched_wire | caught by quarter_points |

`make layout-drc` runs the same deck on one thread and gave 0 errors on the same layout.
Before opening, the quarter points at ss_hot sit 0.62 mV (upper) and 0.05 mV (lower) low;
the opening of the share switches adds 0.28 and 0.57 mV (hand run of the dac_share deck,
build/runs/hand_ss_hot). The mid is not part of the row and moves by -1.8 to +2.6 mV across
the corners, because the balance is a MIM unit while the loads that it matches are gates.

tools/layout_rules.py measures two of the kit's rules on the GDS with the klayout module:
every part of an N+ area outside an NWell lies within 20 um of a substrate tie with a contact
(LU.b), and no line is closer than 0.22 um to a Metal1 line wider than 0.3 um, 0.24 um to a
Metal2 to Metal5 line wider than 0.39 um (both over a run above 1 um), 0.6 um where width and
run pass 10 um on Metal1 to Metal5, and 5 um to a TopMetal2 line wider than 5 um over a run
above 50 um. It runs from `make test` through tests/test_layout_rules.py, which builds the
layout and holds the script to zero violations on it, and from `make layout-rules`. On this
layout it reports 470.5 um2 of N+ area, 2 substrate ties and no violation.

The whole-circuit decks of signoff/rutsar.toml take the netlist that `signoff extract` writes
from this layout (`make extract`, doc/failures/dac-core-extracted-in-whole-circuit.md). At tt
(signoff sim, 2026-12-25) adc_sine gave 0.54 LSB (build/runs/sine_ext_tt), and dac_settle gave
2.88 mV of settling error, 1.74 LSB of threshold error and 5.65 mV at the quarter points after
the first step-1 share (build/runs/settle_ext_tt).

Not run: antenna and density rules, and mismatch of the units.
