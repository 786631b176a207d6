# Open drains below ground after a code-15 opening

With the first driver's gate edges of about 300 ns, an open drain fell to -0.45 V after each code-15 opening at a 3 V tank (uplink bench at tt on commit aad1452, with the NMOS-follower last stage and 6 um switches). The channel clamped the drain near ground while the gate passed its threshold, as planned. But the tank amplitude then grew by about 14% (1.32 V to 1.54 V on each node, settling at 1.50 V) over the next 0.3 to 0.5 us, because the detuning had gone, and the gate was already well below threshold by then. The drain junction then clamped the negative peak and injected charge into the substrate, which is what the open-drain row is there to catch.

Scaling every slew resistor by 1.6, 2.5 and 3 in scratch copies of the uplink deck, not kept, moved the lowest drain to -0.35, -0.25 and -0.25 V at tt (-0.26 V at ff_hot for 3 times), at the price of gate edges over 1 us. A diode from the gate line to the driver output alone, which pulls the gate fast to its threshold, gave -0.24 V at tt and -0.28 V at ff_hot, because the tail below the threshold stayed short.

The gate lines now move fast to within a threshold of their final level through two diode-connected hv NMOS, and the last threshold follows a tail of about 1 us set by a 2.5 Mohm rhigh and about 0.46 pF on every gate line. The small bits carry a cap_cmim so that every line has about the same capacitance, and one resistor length serves all four. The channel then still clamps the drain while the amplitude recovers. The lowest open drain is -0.20 V at tt, -0.19 V at ss_cold and -0.22 V at ff_hot on the extracted bank (uplink bench, commit 2352ee4).

The uplink bench first placed its second opening from the tank phase seen before its first, and missed the peak by more than its bound at ss_cold once the edges had changed, because the tank had not settled 1.5 us after the code-15 closure. The pilot run now measures the phase and the delay at each opening, and each opening is held within an eighth of a period of its peak.
