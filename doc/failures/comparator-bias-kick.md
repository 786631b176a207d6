# Comparator decisions kick the reference current

With the comparator's tail raised to six 4/2 um copies, the startup bench gave no value for enable_time_slow_cold_high (ss_cold with VDDL at 1.32 V and VDDH at 3.6 V). Its post-processing stops when the reference current at the comparator's ibias pin differs by more than 0.5% between the start and the end of the last 0.5 us, and one of the 20 phases read 0.69% (run comp-st2). In that phase rx switched 19 ns after the window opened. Each decision swings the tail node, and the tail gates' overlap capacitance couples it onto ibias, whose only load was the gate capacitance of the bias diode and the tails. The pin current recovered within about 100 ns, so the reference itself had settled.

The fix is a 0.49 pF cap_cmim from ibias to VDDH inside the comparator, drawn over its PMOS row. By hand it takes the coupled charge on about five times the capacitance that ibias had, and with the diode's transconductance (about 14 uS at tt) it settles in about 40 ns. We did not measure the kick itself again. On the schematic the point then read 2.42 us (run scr-st-cap), and with every receive block extracted 2.92 us (run lead-st-ss).

In that extracted run the point at ss, 85 C and low supplies stopped at the first time point with Sparse ("timestep too small", node tank_p) in all 20 phases, and a fresh deck of one phase stopped the same way with gmin at 1e-13 or with the trapezoidal rule. KLU and a 1 Tohm shunt on every node each ran it, and they put every rx edge of the first phase within 0.5 ns of each other. The startup bench now uses KLU, as the downlink, system and supply benches already did.
