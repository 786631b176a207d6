# Boost follower gates left on the divider

The three boost follower pairs charge hold and ref during the pre-charge. With their gates tied straight to gate_p and gate_n, their gate capacitance stayed on the divider after the pre-charge and lowered the 0.83 ratio that the 0.05 pF ground caps set. The envdet bench on the schematic read the following.

| Corner | Gates on the divider (mV) | Gates switched off (mV) |
|---|---|---|
| tt | 57.97 | 60.58 |
| ss_cold | 59.29 | 61.54 |
| ff_hot | 55.85 | 58.73 |

The boost gates now follow the dividers through small hv NMOS switches (xmbgate_p, xmbgate_n) while early is high and are grounded through xmbgnd_p and xmbgnd_n once the pre-charge ends. The divider then carries only the junction of one 0.5/0.6 um switch on each side. Both columns come from envdet runs at the three corners with `--schematic`, the first on a copy of the schematic with the boost gates on gate_p and gate_n (runs envdet-boostgates-old and envdet-boostgates-new).

## Open: start-up after the change

Grounding the boost gates when early falls pulls charge out of hold through the boost followers' gate capacitance, just as ref starts to average hold. The startup bench at tt reads an enable time of 3.03 us on the schematic (1.69 us before the change), and on the extracted detector it fails, because two of the 20 runs miss a dip at 5.6 and 5.7 us. In a scratch copy of one of those runs (keying shifted by 1.1 us) ref is released at 529 mV and settles near 536 mV, while the idle envelope sits near 560 mV, so a 20% dip only just crosses ref. The same run reads ref near 548 mV on the present schematic and 557 mV on the schematic with the boost gates on the dividers. On the extracted detector early also falls 0.27 us later (2.73 us against 2.46 us), which shortens the averaging before ready. This is not fixed yet.
