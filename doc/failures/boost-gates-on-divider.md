# Boost follower gates left on the divider

The three boost follower pairs charge hold and ref during the pre-charge. With their gates tied straight to gate_p and gate_n, their gate capacitance stayed on the divider after the pre-charge and lowered the 0.83 ratio that the 0.05 pF ground caps set. The envdet bench on the schematic read the following.

| Corner | Gates on the divider (mV) | Gates switched off (mV) |
|---|---|---|
| tt | 57.97 | 60.58 |
| ss_cold | 59.29 | 61.54 |
| ff_hot | 55.85 | 58.73 |

The boost gates now follow the dividers through small hv NMOS switches (xmbgate_p, xmbgate_n) while early is high and are grounded through xmbgnd_p and xmbgnd_n once the pre-charge ends. The divider then carries only the junction of one 0.5/0.6 um switch on each side. Both columns come from envdet runs at the three corners with `--schematic`, the first on a copy of the schematic with the boost gates on gate_p and gate_n (runs envdet-boostgates-old and envdet-boostgates-new).

## Start-up after the change

The first version of the fix grounded the boost gates when early fell. That pulled charge out of hold through the boost followers' gate capacitance just as ref began to average hold. The startup bench at tt read an enable time of 3.03 us on the schematic (1.69 us before the change), and on the extracted detector it failed, because two of the 20 runs missed a dip at 5.6 and 5.7 us (run envdet-top-a). In a scratch copy of one of those runs (keying shifted by 1.1 us, tt) ref was released at 529 mV and settled near 536 mV, while the idle envelope sat near 560 mV, so a 20% dip only just crossed ref.

xmbgnd_p and xmbgnd_n now tie the boost gates to hold instead of vss, so the boost followers turn off at zero gate-source voltage and their gate charge hardly changes. In the same scratch run ref then settles at 560 mV, and the envelope step is unchanged (run envdet-4).
