# Bit shifter came up high with VDDH first

With VDDL absent, the wider load PMOS of each bit's shifter coupled its own gate, the shifter output, up with VDDH, against the intended asymmetry, and the switch gates reached 1.02 V. The opposite load was made long (6 um) so that its gate couples the other node up, the output-side pull-up was made strong but short, a keeper was added, and the first inverter's threshold was skewed high. The highest switch gate voltage while VDDL is absent is now about 0.1 V at every corner (supply bench, 5 mismatch samples, run B of the README).
