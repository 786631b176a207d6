# Comparator hysteresis lost on mismatch

The comparator's hysteresis comes from the width ratio of the cross-coupled loads to the diode loads. With 1/4 um loads at 0.6 uA/um and a 1.08 ratio, a mismatch sigma between them moves the hysteresis by about 28% of its value. The comparator bench at tt with 30 samples (signoff sim, run comp-s0) read a mean of 9.9 mV and a sigma of 2.9 mV, so the mean less three sigma was 1.2 mV against the 4 mV of comparator_hysteresis_low. The smallest sample had 4.2 mV.

The fix is more load area at a lower gm/ID, so that one sigma of load mismatch is a smaller share of the ratio. Every attempt below is the comparator bench at tt with 30 samples. The first three ran on the schematic and the others on the drawn comparator.

| Loads (diode, cross) | Tail | Mean | Sigma | Mean less 3 sigma | Largest trip excursion | Run |
|---|---|---|---|---|---|---|
| 1/4, 1.08/4 um | 2.4 uA | 9.9 mV | 2.87 mV | 1.2 mV | 10.0 mV | comp-s0 |
| 1/8, 1.12/8 um | 4.8 uA | 19.9 mV | 1.18 mV | 16.5 mV | 13.1 mV | comp-s1 |
| 1/6, 1.08/6 um | 4.8 uA | 12.8 mV | 1.51 mV | 8.6 mV | 9.9 mV | comp-s2 |
| 2 x 0.5/6, 2 x 0.54/6 um | 14.4 uA | 17.1 mV | 1.93 mV | 11.3 mV | 14.9 mV | comp-s6 |
| 2 x 1/6, 2 x 1.08/6 um | 14.4 uA | 24.9 mV | 1.41 mV | 20.4 mV | 17.6 mV | comp-s8 |
| 2 x 1/6, 2 x 1.04/6 um | 14.4 uA | 14.4 mV | 1.67 mV | 9.1 mV | 13.8 mV | comp-s10 |
| 2 x 1/6, 2 x 1.04/6 um | 21.6 uA | 12.6 mV | 1.58 mV | 7.7 mV | 13.0 mV | comp-s11 |
| 2 x 1/6, 2 x 1.03/6 um | 14.4 uA | 12.7 mV | 1.46 mV | 8.3 mV | 12.3 mV | comp-s13 |

The 8 um loads with a 1.12 ratio left too little room under the 25 mV of comparator_hysteresis and took 170 ns at 20 mV overdrive. The final loads are 2/6 um, each drawn as two 1 um fingers. Their sigma stays near 1.5 mV, so the ratio could be cut to 1.03 to bring the trip point earlier on the envelope step (see the note on comparator latency with the drawn wiring).

Note that the drawn comparator reads more hysteresis in the comparator bench, which feeds the inputs through the detector's filter resistors and takes its bias from dunlink_bias, than in the comp bench of the drawn block with ideal inputs and bias. With the final sizes the comp bench reads 5.4 to 6.2 mV over its three corners (run comp-10), and the comparator bench 13.1 mV at tt with its trip points at +4.2 and -8.8 mV. We have not yet found the source of these 7 mV and of the 2.3 mV shift.

## At the detector's common mode

Every attempt above ran the comparator bench with both inputs near 0.8 V. The detector's ref sits near 0.58 V at a 1 V tank (0.579 V in model_ber at tt), which is where the envelope's ripple matters. There the final comparator has less hysteresis:

| Bench | Common mode | Hysteresis at tt | Run |
|---|---|---|---|
| comp (alone, ideal 1.2 uA bias) | 0.8 V | 6.0 mV | cmprobe/b |
| comp (alone, ideal 1.2 uA bias) | 0.58 V | 3.7 mV | cmprobe/a |
| comparator (30 samples, mean less three sigma) | 0.58 V | 2.99 mV, nominal 6.94 mV | lead-cmp-058 |
| model_ber (slow DC sweep, no mismatch) | 0.579 V | 1.36 mV | first clean-clone CI of commit 8862017 |

The comparator bench now runs at 0.58 V, and comparator_hysteresis_low is missed there. In the same CI run the model_ber bench's DC sweeps of the 30 mismatch samples read from no hysteresis to about 4 mV, so the bench stopped and the stretch row model_ber_goal was not measured. Both stay in signoff/pending. The gap between the DC sweep and the triangle of the comparator bench (1.4 against 6.9 mV) is larger than the 1.5 mV of ramp lag that the datasheet gives for the first comparator, and we have not found its cause. A larger load ratio or a longer load at the same current density is the next step, inside latency_margin at ss_cold and rx_current at tt.
