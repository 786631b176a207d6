# Comparator hysteresis that was not static

The first comparator took its hysteresis from cross-coupled NMOS loads 1.03 times as wide as its diode loads. Its hysteresis was then the small difference of two large currents, and the load latch regenerated with a loop gain barely above one. Any mismatch or corner shift between the loads was a large part of that difference, and the latch could fail to hold at all.

A run of the drawn comparator at commit 0a8bfcd, with nominal devices at the detector's 0.58 V common mode, ideal inputs and a slow ramp, read:

| corner | hysteresis | trip points |
|---|---|---|
| tt | 1.8 mV | |
| ss_cold | 3.8 mV | |
| ff_hot | 0.05 mV | both 7.3 mV low |

In the clean-clone CI run of the same commit, comparator_hysteresis_low read 2.99 mV against its 4 mV, and the comparator bench read 1.19 mV at ff_hot. The comparator bench's larger figures at tt were not hysteresis. They were the lag of its ramp and the kick of each decision into ref, which sits behind 1.5 Mohm and 10 pF and decays with a 15 us time constant. At an idle carrier only the DC figure stands against the envelope's ripple.

## Fix

The new comparator sets its hysteresis as an input-referred voltage. A PMOS pair with a mirror load and a gain resistor of about 650 kohm between its two drains drives a second stage and the decision inverter. The decision steers a fixed current (1/16 of the bias unit, 75 nA) into one side of the first stage or the other, so the two trip points sit at plus and minus that current over the pair's gm, about the offset. Mismatch of the pair and the loads moves both trip points together. Only the ratio of the steered current to the tail current sets their difference.

The comparator and comp benches now take the trip points from DC sweeps in both directions, and the comparator bench does this at the ref levels of a 1 V and a 3 V tank. Project rows hold the static hysteresis between 4 and 25 mV at both levels, the delay at 20 mV past a trip point at most 120 ns, and the DC input current at most 1 nA. The planted fault now draws the hysteresis source four times too short in length.

The figures of the drawn comparator are in the comparator section of the README.
