# Unnamed drains in the first extracted bank

The first extraction of the drawn bank passed LVS, but only the two bit-0 drains came out with their schematic names (d0_0_p, d0_0_n). The other 28 came out as Magic's names such as net_63_94_26. The units of one bit are interchangeable to LVS, so netgen matched them by resolving symmetries and had no reason to give a drawn drain any particular schematic name. Every bench that probes v(xdut.xbank.d3_0_p) and the like would then have lost its drains.

Each drain is now labelled with its schematic name in the top cell, as text on the Metal5 tab that joins the bottom plate to the switch. The units of a bit are numbered row by row across the tank_p half, and a tank_n unit takes the number of its mirror image. All 30 drains now keep their names in the extracted netlist, and each labelled drain was checked against the gate of its switch and the tank line of its cap.
