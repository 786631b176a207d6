# Comparator latency with the drawn wiring

Longer loads add gate capacitance on the side nodes, so the tail current was raised with them. On the schematic, with 1/6 um loads, the downlink bench at ss_cold and a 1 V tank read 0.452 us at a 4.8 uA tail (run comp-d2) and 0.437 us at 7.2 uA (run comp-d3), against the 0.45 us of latency_margin.

The first drawn comparator then read 0.574 us and 16 bit errors in the same bench (run comp-d4). Its side_p and side_n tracks ran side by side on Metal2 at a 0.5 um pitch, which gave 26 fF between the two side nodes, and decide ran beside turn with 17 fF between them. Both pairs swing in opposite directions. The tracks were reordered so that the side nodes are three pitches apart and decide and turn have a static net (enh, enhb, ibias) beside them. This cut the coupling to 6 fF and the latency to 0.518 us (run comp-d5).

The remaining attempts, all on the drawn comparator at ss_cold and a 1 V tank, are listed below.

| Change | Latency | Bit errors | Run |
|---|---|---|---|
| 7.2 uA tail, side tracks apart | 0.518 us | 16 | comp-d5 |
| 14.4 uA tail, 0.5 um load fingers | 0.324 us | 0 | comp-d6 |
| 2/6 um loads in 1 um fingers, 1.08 ratio | 0.540 us | 16 | comp-d8 |
| 2/2 um second-stage copies | 0.519 us | 16 | comp-d9 |
| 1.04 ratio | 0.465 us | 0 | comp-d10 |
| 21.6 uA tail | 0.398 us | 0 | comp-d11 |
| 14.4 uA tail, 1/3 um copies, pull_p 2/1 um, 1.03 ratio | 0.439 us | 0 | comp-d13 |

The 0.5 um load fingers were fast, but their hysteresis collapsed at a higher bias current (see the note on hysteresis collapse at high load current density). The latency follows the rising trip point closely, because the envelope approaches its new level slowly and a trip point a few mV further out is reached tens of ns later. Reducing the ratio from 1.08 to 1.04 gained 54 ns and the 2/2 um second-stage copies only 21 ns.

The 21.6 uA tail with 2/2 um copies met the latency but drew 63.4 uA in the rx bench at tt (run comp-rx1), over the 40 uA of rx_current. The copies carried three times the diode current in every state. The final comparator has a 14.4 uA tail (six 4/2 um copies of the 2/2 um bias diode), second-stage copies of 1/3 um that carry the diode current, and a pull_p of twice turn_p. In the decide-low state pull_p is off, so the doubled mirror costs current only while decide is high. The rx bench then reads 30.2 uA (run comp-rx2).
