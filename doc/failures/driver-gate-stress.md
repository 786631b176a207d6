# Switching kicks above VDDH in the switch drivers

With the switch gates lowered to an NMOS-follower level, the largest hv gate voltage in the uplink bench still read 3.653 V at ff_hot (commit aad1452 with the follower last stage), over the 3.6 V project row. Reading every driver node showed why. The first inverter's output rose 11 mV above VDDH and the follower's gate node 53 mV above it at each edge, by Miller coupling from its input. Worse, a fast fall of shift_a kicked the floating shift_b 0.49 V below ground through the gate of load_b, so the first inverter's PMOS saw 4.09 V from gate to source for about a nanosecond. The bench had not read the shifter nodes at all.

A 0.1 pF cap_cmim on each shifter node removed the large kick, but the kicks from sel and sel_n still left 3.70 V between the rail and shift_a at ff_hot (scratch rerun of the uplink deck, not kept). Any node that swings to VDDH overshoots it by some millivolts at an edge, so no sizing can hold a 3.6 V row when VDDH itself is 3.6 V.

The shifter and the driver now run from a rail one threshold below VDDH, made by a diode-connected hv NMOS with a 0.5 pF cap_cmim in each driver. That rail is also the switch gates' high level (about 2.05 V at ss_cold and 2.8 V at ff_hot). The uplink bench now reads the gate against every other terminal of every shifter and driver device and switch, and the largest is 2.91 V at ff_hot (commit 2352ee4).
