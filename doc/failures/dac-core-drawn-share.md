# dac_core drawn: step-1 quarter points 7 mV apart from their ideal

## Failing case

The first drawn dac_core ran dac_share at tt with the sizes from the schematic (cth3 19.4 um,
vbot1 balance 6.0 um). Its bot1 and c3b tracks also run in the upper channel (for mid_short
and c3_short) and reach the lower half by Metal4 trunks, while top1 and c3a stayed in the
upper half.

| Run (signoff sim, tt, 2026-12-25) | Layout | vth1 | vth2 | mid |
|---|---|---|---|---|
| build/runs/share_tt1 | bot1 and c3b trunks unshielded | -6.91 mV | +0.12 mV | -3.94 mV |
| build/runs/share_tt2 | shielded trunks, matching wire on top1 and c3a | -7.38 mV | +6.43 mV | +1.51 mV |

## Cause

In the first layout bot1 carried 35 fF more wire than top1 and c3b 40 fF more than c3a, so the
mid fell towards VREF2 and cth3's plates rested below the midpoint after their short, which
pulled the upper quarter point down. With matched wire both plates and both mid nodes carried
about 55 fF more than the schematic had assumed, and the bridge through cth3 then pulled the
two quarter points together by 13.8 mV.

## Fix

Every node track of a pair is drawn to the same length in both halves, and top1 and c3a get
trunks of their own beside those of bot1 and c3b, each between vssa shields. cth3 went to
18.65 um and the balance to 6.5 um. dac_share then gave -0.33 and -0.55 mV on the quarter
points and 0.00 mV on the mid at tt (build/runs/share_tt4), and 0.90 / 0.69 / 0.50 mV worst at
ss_hot / ss_cold / ff_cold.
