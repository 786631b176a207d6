# Uplink bench lost the driver rails

Once the driver's rail became a port of dunlink_lsdrv, the first uplink run at tt with the extracted driver printed no figure at all. ngspice stopped on `v(xdut.xdrv0.rail)`, and every stress figure that uses the rail went with it.

## Cause

ngspice names a subcircuit port after the net it is connected to one level up. Inside the top the rails are now the nets rail0 to rail3, so `xdut.xdrv0.rail` no longer exists. The driver's inner nets (sel, shift_a, drive1 and the rest) keep their names in the extracted netlist and were still found.

## Fix

The uplink and system benches read each rail as `v(xdut.rail0)` to `v(xdut.rail3)`. The node is the same, so the figures are unchanged in meaning.
