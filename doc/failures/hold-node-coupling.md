# vin_hold: the held input moves when the DAC nodes swing

## Failing case

adc_dc at tt and ff_cold, dc_group 2, copies of the sign-off deck that also save the DAC
nodes and vin_hold (hand runs of 2026-12-25 in scratch folders, outside the project). At tt the
second conversion (45.5 LSB, 0.34219 V at the source) holds 0.34060 V after the switch opens,
then drops to 0.33796 V when the step-1 recycle swings vth1 by -0.6 V and vtop1 by -0.2 V, and
stays there for steps 2 to 4. The held input is thus 2.7 mV (0.87 LSB) lower from step 2 on
than at step 1. ff_cold gives the same drop, -2.5 mV. The move depends on the code path, so it
is a code-dependent error. dac_settle does not see it, because it holds vin_hold with a source.

## Cause

vin_hold floats on the hold capacitor (about 1.1 pF with the comparator inputs) while every
DAC node swings by up to 0.8 V. The extracted dac_core put 2.34 fF between vin_hold and each of
vth1 and vth2, 1.68 fF to vtop1 and 1.08 fF to cth3's plate c3a, most of it where each trim
switch's two stubs, vin_hold and its DAC node, ran side by side down to the node tracks. For
the step-1 recycle above, the sum of the swings times these capacitances, over 1.1 pF, comes
to about -2.3 mV, close to the drop seen.

## Fix

vin_hold's track moved to the outermost place beside the switch rows and each trim switch got
a vssa stub between its two stubs (doc/dac_core_layout.md). The couplings fell to 1.01 fF
(vth1, vth2), 0.69 fF (vtop1) and 0.73 fF (c3a). dac_core.toml still passes with quarter points
of 0.58 to 0.83 mV. The same tt case on the new extraction drops by 1.77 mV in place of 2.71 mV.

## Open

The rest, 1.8 mV at tt, was not traced. Parts of it may come through the comparators, whose
input pairs share a tail between vin_hold's follower and the swinging reference's follower, but
no run has separated them. The model now carries the wiring's part: a block simulation of the
opened switch on dac_core gives the hold node's move per volt on each DAC node, 0.089% for vth1
and vth2, 0.061% for vtop1 and about 0.037% for the holders at tt (adc_sndr at tt, signoff sim,
build/runs/sn_hc, 2026-12-25), which for the tt case above comes to about -1.0 of the -1.77 mV.
