# Reference released on the carrier's level

Until ready, the hold switch tied ref to env, and ready released it by a timer, in the first circuit (commit aad1452). ref therefore kept whatever level the envelope had at that instant. The followers charged hold, env and ref (about 12.5 pF) together, and the gate bias came up on 1 uA into the divider caps, so the envelope was still 20 to 50 mV short of its idle level when ready rose. In scratch runs of that circuit at ff and ss devices, 85 C and both supplies low, ready fell 2.4 us after en while the envelope was still rising, ref was released about 30 mV below the idle envelope, and the later dips barely crossed it. The startup bench of that commit then reported that the output did not follow the last input steps. At ss devices, -20 C and both supplies high, ready came 4.1 us after en with the envelope barely settled, and enable_us read 5.83 us.

We tried two things first, in scratch decks while designing:
- Opening only the filter bypass at an earlier time and keeping ref on env until ready, so that ref averaged through the filter resistor. The envelope was then about 160 mV short at the switch-over, and ref was released about 40 mV low at tt.
- Boost followers switched at their sources. The switch dropped tens of mV at the peak current, so the pre-charge level sat about 17 mV below the final level at ff_hot.

The fix has three parts:
- The gate bias takes 4 uA (four units fed by four branch copies) and its rhigh resistors are halved to 250 kohm, so the divider gates are biased within about 0.3 us.
- Until the pre-charge ends, three more follower pairs and three more sinks at the same current density charge hold and ref, with ref shorted to hold. The boost followers are switched in their drains.
- A local timer (a third of a bias unit into 0.17 pF, read by a long inverter) ends the pre-charge at about half the ready delay. From then until ready, ref averages hold through 50 kohm, about 1 us with the followers' own resistance, so ready releases it on the mean of the envelope and the comparator already slices against that average before ready.

With the 20-shift startup bench (`signoff sim signoff/dunlink.toml startup -j 2` at commit ef71301), the enable time is 1.69 us at tt, 2.18 us at ss_cold and 1.39 us at ff_hot, at most 1.87 us on 5 mismatch samples at tt, and 1.29, 1.78 and 2.38 us at the three points that were failing. At the five crossings it is 1.46 to 2.13 us (Crossings of the ranges). The receive path draws 12.4 uA at tt instead of 9.2 uA.

The boost followers stay on the divider gates after the pre-charge, and their gate capacitance at the carrier peaks costs about 5% of the envelope step. The downlink bench at 1 V reads 54.4 mV at ff_hot against 57.2 mV in run B of the README (commit ef71301). In a scratch step deck at ff_hot the step was 51.2 mV with the boost followers, 53.7 mV without them and 51.2 mV with the old 500 kohm bias resistors, so the resistors cost nothing measurable. A switch in the boost followers' gate line would remove that load once the pre-charge ends, and is not built yet.
