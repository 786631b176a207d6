# Boost follower drain left floating in power-down

The pre-charge boost followers take their drain current through a PMOS switch from the follower drain node. In power-down that node is pulled to ground, so the switch has no gate drive and the boost drain floated. At tt the rx bench then found an operating point with hold near 108 V and stopped with "timestep too small" at 25 ps, while the startup bench, which has no bank and no drivers, still ran. An NMOS pull-down on the boost drain, gated like the other power-down pulls, fixes it, and the rx bench reads 12.4 uA at tt (run while designing, on the circuit of this change).
