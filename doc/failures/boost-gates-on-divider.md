# Boost follower gates left on the divider

The three boost follower pairs charge hold and ref during the pre-charge. With their gates tied straight to gate_p and gate_n, their gate capacitance stayed on the divider after the pre-charge and lowered the 0.83 ratio that the 0.05 pF ground caps set. The envdet bench on the schematic read the following.

| Corner | Gates on the divider (mV) | Gates switched to vss (mV) | Gates switched to hold (mV) |
|---|---|---|---|
| tt | 57.97 | 60.58 | 60.48 |
| ss_cold | 59.29 | 61.54 | 61.50 |
| ff_hot | 55.85 | 58.73 | 58.61 |

The boost gates now follow the dividers through small hv NMOS switches (xmbgate_p, xmbgate_n) while early is high, and xmbgnd_p and xmbgnd_n turn them off once the pre-charge ends. The divider then carries only the junction of one 0.5/0.6 um switch on each side. The columns come from envdet runs at the three corners with `--schematic` (runs envdet-boostgates-old, envdet-boostgates-new and envdet-boostgates-hold), the first on a copy of the schematic with the boost gates on gate_p and gate_n.

## Start-up after the change

The first version of the fix grounded the boost gates when early fell. That pulled charge out of hold through the boost followers' gate capacitance just as ref began to average hold. The startup bench at tt read an enable time of 3.03 us on the schematic (run envdet-startup-sch, against 1.69 us at commit ef71301), and on the extracted detector it failed, because two of the 20 runs missed a dip at 5.6 and 5.7 us (run envdet-top-a). In a scratch copy of one of those runs (keying shifted by 1.1 us, tt) ref was released at 529 mV and settled near 536 mV, while the idle envelope sat near 560 mV, so a 20% dip only just crossed ref.

xmbgnd_p and xmbgnd_n now tie the boost gates to hold instead of vss, so the boost followers turn off at zero gate-source voltage and their gate charge hardly changes. In the same scratch run ref then settles at 560 mV. On the extracted detector the envdet bench reads 59.79 mV at tt, 60.86 mV at ss_cold and 57.89 mV at ff_hot (run envdet-4), and the startup bench reads the enable times below (run envdet-startup-5).

| Point | tt (us) | ss_cold (us) |
|---|---|---|
| Nominal supplies | 1.93 | 2.45 |
| vdd 1.08 V, vddh 3.0 V | 1.88 | 2.45 |
| 85 C, vdd 1.08 V, vddh 3.0 V | 1.73 | 2.00 |
| vdd 1.32 V, vddh 3.6 V | 2.25 | 2.98 |
