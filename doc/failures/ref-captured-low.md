# ref captured far below env at ready

The hold switch across the slow resistor made ref follow env, but env and the 10 pF of ref charged together through the 50 kohm filter resistor. That took over 5 us, and ready comes 2.2 to 4 us after en, so ref was released about 200 mV below env and the preamble could not settle it. A second switch now shorts the filter resistor until ready, so the followers charge env and ref directly, and a 0.5 pF decoupling cap on the gate bias node was removed to let the followers bias up sooner. ref is now 6 to 13 mV below env when ready rises, in the scratch detector deck at the three corners.
