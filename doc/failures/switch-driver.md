# Slow gate edges from a starved last stage

The first driver used a long-channel last inverter (W = 0.3 um, L up to 240 um) to slow the gate edges. Its own channel charge far exceeds the gate load of a small bit, so it kicked the gates to -2.8 V and +6.4 V. A current limiter next to the rail instead made the gates jump about 1 V at each edge by charge sharing. The last stage is now a normal inverter driving the gates through an rhigh resistor, whose length is set per bit (530, 380, 225 and 125 um for 1, 2, 4 and 8 units) because the resistor's own substrate capacitance matters most on the small bits. In a scratch driver deck, not kept, the 10 to 90% edges are 260 to 330 ns at tt, 350 to 450 ns at ss_cold and 175 to 220 ns at ff_hot.

The per-bit resistor lengths were later replaced by one 2.5 Mohm rhigh for every bit, with a line cap that brings each gate line to about 0.45 pF. That cap now sits beside each driver in the top, so that one drawn driver serves every bit.
