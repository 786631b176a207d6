# Boost follower gates left on the divider

The three boost follower pairs charge hold and ref during the pre-charge. With their gates tied straight to gate_p and gate_n, their gate capacitance stayed on the divider after the pre-charge and lowered the 0.83 ratio that the 0.05 pF ground caps set. The envdet bench on the schematic read the following.

| Corner | Gates on the divider (mV) | Gates switched off (mV) |
|---|---|---|
| tt | 57.97 | 60.58 |
| ss_cold | 59.29 | 61.54 |
| ff_hot | 55.85 | 58.73 |

The boost gates now follow the dividers through small hv NMOS switches (xmbgate_p, xmbgate_n) while early is high and are grounded through xmbgnd_p and xmbgnd_n once the pre-charge ends. The divider then carries only the junction of one 0.5/0.6 um switch on each side. Both columns come from envdet runs at the three corners with `--schematic`, the first on a copy of the schematic with the boost gates on gate_p and gate_n (runs envdet-boostgates-old and envdet-boostgates-new).
