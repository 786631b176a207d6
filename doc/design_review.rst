Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner. The table keeps each fault that held, the fix we built, and the bench and row that cover it.
Rows R8 and R9 came from a second reading of the plan and were checked here by simulation or by test.
"Now" gives the state of the covering rows in run B of the README, on the schematic at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 18 11

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - now
   * - R1
     - From power-down ref starts near 0 V while env jumps to 0.3 to 1.2 V. With the slow tau at its
       ss_cold value the 56 us preamble leaves ref 26 to 100 mV below its mean, more than half a step.
     - high
     - A switch across the slow rppd holds ref on env in power-down and until ready. The frame starts
       10 us after en with an idle carrier. rppd keeps tau within 12 to 18 us.
     - downlink bench from power-down with the frame 10 us after en (downlink_decode)
     - met at every corner and amplitude
   * - R2
     - A 2:1 divider and a follower gain near 0.7 leave 31 to 35 mV of envelope step at a 1 V tank, less
       than the comparator rows allow for.
     - high
     - Divider caps of 0.35 pF and 0.05 pF put about 0.83 of the node on the gate. The step
       at 1 V is held to 50 mV and the 1 V word is decoded on 10 mismatch samples.
     - envelope_step, downlink_decode_mismatch, comparator_trip_mismatch (30 samples)
     - met, 57 mV at worst
   * - R3
     - 10 um of lv off-width leaks 130 to 360 nA at ff_hot against the 100 nA limit.
     - high
     - The VDDL gating, the shifter inputs and the rx_data stage use hv devices. No lv device is used.
     - powerdown bench at 85 C and maximum supplies, VDDL and VDDH currents printed apart (powerdown_current)
     - met, 1.3 nA at ff_hot
   * - R4
     - Switches of 0.45 um driven rail to rail from VDDH exceed the hv gate rating, which holds at 3.3 V
       only from L = 0.6 um (NMOS) and 0.5 um (PMOS).
     - high
     - Every hv NMOS whose gate sees VDDH has L of at least 0.6 um, every such PMOS at least 0.5 um.
     - hv_vgs_max_v printed by the uplink and system benches, held to 3.6 V (hv_gate_uplink, hv_gate_system)
     - misses at ff_hot, 3.634 V against 3.6 V
   * - R5
     - A switch opened fast at the node's positive peak drives its drain to -2.95 V and dumps charge into
       the substrate, and one opened at the negative peak leaves the drain near 2.95 V.
     - medium
     - The last driver stage moves the gates over about 300 ns, so the opening channel clamps the drain
       near ground at any phase. The uplink bench opens code 15 at both peaks.
     - uplink bench (off_drain_peak); the substrate-tie rule script waits for the drawn bank
     - off_drain_peak met, 2.73 V; rule script not built
   * - R6
     - With VDDH up first and VDDL absent, no shifter input can pull down, so a latch settles by mismatch
       and may close code 15 or start the bias.
     - medium
     - Every shifter is a full latch tipped to its low state by its load ratio and a keeper (the enable
       shifter also by two small capacitors), which draw nothing once VDDL is up.
     - supply bench, both orders, 5 mismatch samples (supply_gates_low, supply_bias_off)
     - met, 0.11 V and under 2 nA
   * - R7
     - At the top level ref sits near 0 V after power-down, so the comparator resolves a large step and
       not the 50 mV step that the enable row means.
     - medium
     - The startup bench holds bias, detector and comparator, keys the tank every 0.5 us from before en,
       and takes the later of the reference current within 2% and the output following every step.
     - startup bench (enable_time)
     - met, 4.81 us at worst
   * - R8
     - The ref hold switch keeps env and ref together until ready. If ready comes after 5 us, a 50 mV
       step just before it is not seen, while a bench of bias and comparator alone still passes.
     - high
     - ready is made from a copy of the reference current charging a cap_cmim and rises 2.2 to 4.0 us
       after en. The startup bench includes the detector's filter, hold switch and the real ready.
     - startup bench (enable_time)
     - met, 4.81 us at worst
   * - R9
     - With an idle carrier env equals ref, so offset and hysteresis set rx_data. Parts with opposite
       offsets show preambles that differ by about four bits, so counting zeros cannot find the word,
       and a word starting with 0 looks like preamble.
     - medium
     - A start bit of 1 follows the 14 preamble zeros. The decoder aligns on the first whole-bit low
       after a run of preamble half-bits, from rx_data alone. rx_data is undefined during the idle
       carrier and the early preamble.
     - tests of the decoder with both idle levels and with a word starting with 0
     - passes
