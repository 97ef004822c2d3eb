# adc_dc: a timestep stop at ff_cold before the first conversion

## Failing case

In the sign-off run of a clean clone of 8ce7274 (2026-12-25), adc_dc at ff_cold with
dc_group 5 stopped at 693 ns with "Timestep too small ... cause unrecorded", while RST_N was
still low and the supplies had ramped, so no conversion finished and the deck reported its
second DONE pulse missing. The other 31 runs of dc_codes, ff_cold groups 1 to 4 and 6 to 8
among them, ran through. This is the first sign-off run in which adc_dc holds the dac_core
extracted from its layout, and group 5 differs from the other groups only in its input
(126.5 and 129.5 LSB, near mid-scale).

## Cause

The case stops again at the same time point when run alone (signoff sim, build/runs/dc_ff5,
2026-12-25); the 40 MHz deck at ff_cold, dc_group 5, stops at the same 693.276 ns. A copy of the
deck that saves every node up to 700 ns (/tmp/ff5, not kept) shows where it happens. In every
comparator the trim sinks' common gate vtn rises late at ff_cold, from 0.1 V at 590 ns to 1.3 V at
700 ns, after its replica loop (XMKL, XMKS, XMKB) has come up. While vtn rises, each sink's drain
(ts0 to ts6) floats: the sink is only starting to conduct and both steering switches of its
slice are off or nearly so. The quasi-static charge model then takes the drain's share of the
forming channel's charge from that small node, and the drains swing up to 11.9 V (ts6) and kb to
4.1 V for about 20 ns before the sinks pull them back to 0.4 V. The stop comes during this swing.

The swing is not a tolerance effect. It is the same, 11.9 V, at reltol 1e-4, with rshunt 1e12
and with abstol 1e-14, and those three copies ran past 700 ns. In silicon a floating drain
cannot follow the channel far above the source, so the swing belongs to the model, but it is the
circuit that leaves the drains floating while vtn comes up.

## Attempt: the kit's non-quasi-static form of the sinks

The eight long devices whose drains float (MD0 to MD6 and MKS) were given the kit's rf form
(rfmode=1), whose charge model is non-quasi-static (swnqs = 5) and otherwise differs only in
capacitance and gate and bulk resistances. In the copy that stops at 693 ns the drains then
stayed below 1.32 V and kb below 2.35 V, and the copy ran to 700 ns. The whole deck still
stopped, at 749 ns on a too-small timestep at node vref1, and comparator_noise and the noise run
of comparator_trim stopped at 0.24 ps and 0.19 fs, at node ibias, in every run at tt (signoff sim,
build/runs/cmp_nqs, 2026-12-25): the non-quasi-static model does not start cleanly from a DC
operating point in this ngspice. Not adopted.

## Attempt: a faster start of kb

MKL was shortened from 24 um to 6 um and MKS widened from 8 to 32 units, which keeps their
ratio but lets kb, and so vtn, rise four times sooner. The whole deck then ran through at
ff_cold, dc_group 5, with codes 127 and 128 (1 LSB), but a copy that saves every node still
showed the drains at 14.2 V and kb at 5.4 V, now at 499 ns, and vtn was still 40 mV above its
final value at 1.9 us. The swing had only moved, so the deck's success was not a fix. Not
adopted.

## Since the pedestal fix

With the sampling switch that drives its own gate (doc/failures/sample-pedestal-ff-cold.md) the
same case ran through, with codes 127 and 127 for 126 and 129, 2 LSB (signoff sim,
build/runs/dc_ff5_now, 2026-12-25). The comparator is unchanged, so its sinks' drains still
float while vtn starts up; only the time points that meet the swing have moved.

## At tt, after the buffer resize

In the sign-off run of a clean clone of dc53fdb (2026-12-26), with the buffer resized for its
offset (doc/failures/buffer-offset-sigma.md), ff_cold dc_group 6 ran through (160 and 191) and
tt dc_group 5 stopped instead, at 761.19 ns, on the 20 MHz and the 40 MHz deck alike. A copy of
the tt deck that saves every node from 700 ns (build/g5, 2026-12-26) stops at the same point
with ts6 of every comparator at 9.8 V and kb at 3.6 V, the same swing as above.

In the sign-off run of a clean clone of ea0bb50 (2026-12-26), where adc_dc runs at trtol 3 at
20 MHz (doc/failures/ci-time.md), tt dc_group 5 ran through at 20 MHz (125 and 128, 1 LSB); the
40 MHz deck, still at trtol 1, stopped at 761.19 ns as before. The drains float as before, so
the time points alone decide whether a run meets the swing.

## Fix

Open. The sinks' drains need a path down while vtn starts up. The steering switches cannot give
one: their gates are at VDDD, so neither conducts once its source rises above the other side.
A capacitor on each drain large enough to take the charge (about 100 fF on the 32-unit slices)
would also load d1 through the closed switches, and was not tried. dc_codes stays in
signoff/pending with this case named.
