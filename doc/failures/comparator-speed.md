# Comparator too slow, and hysteresis read from lag

With 2/8 um loads the comparator took 290 to 330 ns at 20 mV overdrive. Loads of 1/4 um and a smaller second stage bring it to 124 to 144 ns over the three corners (delay_ns of the comparator bench, run while designing), and the offset stays inside its budget (3 sigma of about 8 mV).

A 30 us triangle read 11 mV of hysteresis even with equal cross-coupled and diode loads, which was only the comparator's lag. The comparator bench now ramps over 150 us, and the cross-coupled ratio of 1.08 was set from slow-ramp runs.
