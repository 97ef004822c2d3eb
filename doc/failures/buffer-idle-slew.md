# Idle buffer slow to follow its source node

## Symptom

An idle buffer (en low, output open) whose floating 1 pF source node is shorted to a second 1 pF node 0.8 V away, as in share, left the source node 7.7 mV from its final value 20 ns after the short at tt and 13.2 mV at ss_hot, in a deck with the stimulus that buffer_step now carries, on fixed supplies. The output took about 17 ns to cover the 0.4 V step and then rang.

## Cause

The output has to move both Miller capacitors (about 0.86 pF each) through the first stage. The net current into the output gates is bounded by twice the folding sink current less the tail, which was 2 x 60 - 80 = 40 uA, so the idle loop slewed at about 23 V/us. While the loop lags, the input device's gate charge (about 0.75 pF of gate capacitance for 300 um x 1 um) is not bootstrapped and is drawn from the source node.

## Fix

The tail and each folding sink now carry 40 uA, so the pair can steer all of its current and the slew current stays at 40 uA with 40 uA less supply current. The pair went to 240 um x 1 um and each Miller capacitor to 19 um x 19 um. The 20 ns error in buffer_step (idle_track_mv) was then 3.35 mV at tt, 1.00 mV at ss_hot, 1.86 mV at ss_cold and 0.58 mV at ff_cold, and the idle current per buffer is 121 uA at tt. This is still above the 0.5 mV that the comparators need, see buffer-idle-compensation.md.
