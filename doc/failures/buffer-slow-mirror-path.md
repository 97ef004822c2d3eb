# Buffer margin lost with Miller capacitors on both output gates

## Symptom

The first folded cascode with a Miller capacitor of 16 um x 16 um from out to each output gate (pair 150 um x 2 um on a 40 uA tail, 20 uA cascodes) gave 39 to 47 degrees of margin at a 36 to 40 MHz crossover in buffer_ac at tt. The loop phase had already passed -105 degrees at 10 MHz. buffer_step at tt still improved on the older cell (7.8 mV at 20 ns, 1.5 mV at 45 ns), but the output rang 60 mV high at 12 ns.

## Cause

The pair's tail node carries about 0.8 pF of gate and junction capacitance per device, so above about 60 MHz it stops following the driven gate and the signal moves from the direct side of the folded cascode onto the mirror side. The pmos mirror and the folding nodes add their own lag there. Doubling the cascode current or making the floating pair four times wider moved the loop phase by less than 2 degrees, and a mirror of 4 um x 1 um gained only 9 degrees.

## Fix

Each Miller capacitor got a 4 kohm rppd resistor in series (RZP, RZN), which places a zero near the output pole. The pair went to 300 um x 1 um on an 80 uA tail for more transconductance against the sinks and the mirror, the mirror to 1.5 um long, and each Miller capacitor to 24 um x 24 um. buffer_ac then gave 66 to 80 degrees at every corner, with a crossover of 48 MHz at ss_hot and 89 to 94 MHz at the cold corners.
