# Downlink latency charged the link's response to the receiver

The first decoder measured the latency of rx_data from the reader's own edge and allowed 0.5 us. At k = 0.04 and a 1 V tank it read 0.64 to 0.72 us, so every word failed although rx_data followed every half-bit. The bare link alone, with an ideal source, takes 0.27 us for its tank envelope to pass halfway up a 20% step and 0.31 us to reach 60% (trapezoidal run at 1 ns, no receiver), because both tanks ring up with time constants near 150 ns. The comparator trips near 60% of the step, so no receiver could meet 0.5 us counted from the reader.

The decoder now measures the latency from the tank envelope, the receiver's own input, to the start-bit edge of rx_data, and still allows 0.5 us. The delay behind the reader's edge is printed beside it as reader_latency_us. In the downlink bench at tt and 1 V the two read 0.37 us and 0.63 us (a single bench run before run B of the README, on the same circuit).
