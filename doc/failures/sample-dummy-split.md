# sample_switch: half-size dummy leaves a large pedestal

## Cause

With only the 1 kohm source and a few femtofarads on the input side, the main nmos's channel charge does not split evenly when the switch opens. The input side has little capacitance and the 1 pF hold has a lot, so 63% to 72% of the charge lands on hold (comparing the runs without a dummy and with a full-size one). A half-size dummy takes back only half, and sample_switch's bench at tt gave pedestals of -11.6, -8.5 and -5.4 mV at 0.2, 0.6 and 1.0 V. Without dummies they were -35, -29 and -22 mV, and a full-size dummy overshot to +13 mV.

## Fix

A 0.45 pF cap_cmim (17.3 um square) on the switch's input side makes the two sides comparable, so the half-size dummy cancels most of the charge. The switch was widened from 8 um to 10 um (dummy 5 um) to keep the track time constant under 2 ns at ss_hot with the added capacitance. At tt the pedestals are now -1.0, 0.0 and +0.8 mV. A residual slope of about 2.5 mV over the input range remains at every corner, because the split still moves with the overdrive. A slow fall on the main switch's gate later removed that slope (doc/failures/sample-pedestal-ff-cold.md).
