# Comparator slowed by its decision-node wiring

The first drawing of the new comparator read a delay of 123 ns at tt in the comparator bench (`signoff sim signoff/dunlink.toml comparator --corner tt --samples 0`), against 39 ns for its schematic and the 120 ns of comparator_delay.

The second stage drives dn with a 1.2 uA load, and dn must swing about 2 V to turn the decision inverter. In that drawing the dn track in the PMOS row ran beside the enh track over the whole row, the second-stage fingers sat at the two ends of the load row, and the dn, enh and decide spines were neighbours. The extraction gave dn 14 fF to enh and 7 fF to decide, and decide 12 fF to enh and 14 fF to outb.

We moved the second-stage fingers into the NMOS row beside the dn pull-down and the decision inverter, put the decision inverter and the steering pair at the spine end of the PMOS row, and left an empty pitch on each side of the dn and decide spines and tracks. dn now carries about 8 fF of wiring. Because dn also moves faster when side_n swings further, the gain resistor went from 10 to 16 legs (about 400 to 650 kohm). The delay then read 80 ns at tt and 89 ns at ss_cold.

In the same work the comparator bench's transient lost its operating point at ss_cold, and ngspice started inn from 0.25 V, 15 us from settled, so no delay was measured. The transient now starts from power-down and the bench uses KLU, which finds the operating point.
