# Start-up fault layout failed DRC

The start-up fault moves the drain of xpsup from lpo to a net of its own (lpi_start), in the layout and in the schematic alike. The first build of the faulty layout matched its schematic but failed M2.d (run bias-fault-drawn). The lone drain pin got a Metal2 track of 0.3 by 0.3 um, under the 0.144 um2 minimum, so the fault would have been caught by DRC rather than by the start-up rows.

Every track is now at least 0.5 um long, and the channel packing uses the same widened span, so neighbouring segments on one track keep at least 0.3 um apart. The product layout kept its track order and still passes DRC and LVS (run bias-3). With the fault applied, DRC and LVS pass, and the bias bench reads no settled current at any corner. The fault is caught by bias_settle at tt, ss_cold and ff_hot (run bias-4).
