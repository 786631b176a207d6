Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the worst
corner. The table keeps each fault that held, the fix we built, and the bench and row that cover it.
Rows R8 and R9 came from a second reading of the plan and were checked here by simulation or by test.
Rows R10 to R18 came from a review of the first circuit, rows R19 to R30 from a review of the
finished specification before the receive path was drawn, rows R31 to R38 from a review of the
drawn receive path, rows R39 to R44 from a review of the plan for the frame logic, and row R45
from a reading of the detector's gates against the benches' gate-voltage loops. "Now"
gives the state of the covering rows at tt, ss_cold and ff_hot, in run C of the README for rows R1
to R18, in run H for rows R19 to R30, in run I for rows R31 to R38, where R33 gives runs L and M,
and in run N for rows R39 to R44; the state of R45 comes from no run.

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
     - met, 54.1 mV at worst
   * - R3
     - 10 um of lv off-width leaks 130 to 360 nA at ff_hot against the 100 nA limit.
     - high
     - The VDDL gating, the shifter inputs and the rx_data stage use hv devices. No lv device is used.
     - powerdown bench at 85 C and maximum supplies, VDDL and VDDH currents printed apart (powerdown_current)
     - met, 2.3 nA at ff_hot
   * - R4
     - Switches of 0.45 um driven rail to rail from VDDH exceed the hv gate rating, which holds at 3.3 V
       only from L = 0.6 um (NMOS) and 0.5 um (PMOS).
     - high
     - Every hv NMOS whose gate sees VDDH has L of at least 0.6 um, every such PMOS at least 0.5 um.
     - hv_vgs_max_v printed by the uplink and system benches, held to 3.6 V (hv_gate_uplink, hv_gate_system)
     - met, 2.91 V at ff_hot (see R10)
   * - R5
     - A switch opened fast at the node's positive peak drives its drain to -2.95 V and dumps charge into
       the substrate, and one opened at the negative peak leaves the drain near 2.95 V.
     - medium
     - The last driver stage moves the gates over about 300 ns, so the opening channel clamps the drain
       near ground at any phase. The uplink bench opens code 15 at both peaks.
     - uplink bench (off_drain_peak), the project's LU.b script on the drawn bank (make rules)
     - met, 2.89 V; every N+ area within 4 um of a tie
   * - R6
     - With VDDH up first and VDDL absent, no shifter input can pull down, so a latch settles by mismatch
       and may close code 15 or start the bias.
     - medium
     - Every shifter is a full latch tipped to its low state by its load ratio and a keeper (the enable
       shifter also by two small capacitors), which draw nothing once VDDL is up.
     - supply bench, both orders, 5 mismatch samples (supply_gates_low, supply_bias_off)
     - met, 0.092 V and 21 nA
   * - R7
     - At the top level ref sits near 0 V after power-down, so the comparator resolves a large step and
       not the 50 mV step that the enable row means.
     - medium
     - The startup bench holds bias, detector and comparator, keys the tank every 0.5 us from before en,
       and takes the later of the reference current within 2% and the output following every step.
     - startup bench (enable_time)
     - met, 2.18 us at worst
   * - R8
     - The ref hold switch keeps env and ref together until ready. If ready comes after 5 us, a 50 mV
       step just before it is not seen, while a bench of bias and comparator alone still passes.
     - high
     - ready is made from a copy of the reference current charging a cap_cmim and rises 2.2 to 4.0 us
       after en. The startup bench includes the detector's filter, hold switch and the real ready.
     - startup bench (enable_time)
     - met, 2.18 us at worst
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
   * - R10
     - A closed switch held its gate at VDDH while its drain swung 34 mV below ground, 3.634 V from
       gate to drain at ff_hot.
     - medium
     - The shifter and driver of each bit run from a rail one threshold below VDDH, which is also the
       gates' high level (about 2.05 V at ss_cold and 2.8 V at ff_hot). The switches widened from 4 to
       6 um, so Ron stays near 430 ohm at ss_cold. The benches read every driver device's gate against
       its other terminals, shifter nodes included.
     - hv_gate_uplink, hv_gate_system at every corner
     - met, 2.91 V at ff_hot
   * - R11
     - The powerdown bench held en low from t = 0, so it never showed a running part powering down.
     - medium
     - The bench runs the receiver with a 2 V carrier and code 15 closed, drops en, data and code,
       removes the carrier and takes the current 30 to 50 us later.
     - powerdown_current
     - met, 2.3 nA at ff_hot
   * - R12
     - enable_us was read from excursions every 0.5 us, up to 1 us late, with 4% margin at tt.
     - medium
     - The startup bench runs 20 times with the keying shifted by 0.1 us. Project rows hold 4.5 us at
       every corner and on 5 mismatch samples.
     - enable_time, enable_time_margin, enable_time_mismatch
     - met, 2.18 us at ss_cold and 1.87 us on 5 samples
   * - R13
     - refloop printed the loop gain at 1 kHz alone.
     - low
     - loop_gain is the largest gain over the sweep from 1 Hz to 1 GHz.
     - reference_stability
     - met, 0.559
   * - R14
     - CI took 33.7 minutes on 8 cores and 175 CPU-minutes.
     - medium
     - The downlink bench steps at 2.5 ns with the trapezoidal rule. At tt and 1 V this moved env_step_mv by -0.27 mV against a 7.0 mV margin, margin_mv by -0.08 mV and the decoder latency by +0.004 us against 1 ns steps.
     - the README's CI record
     - missed, 53.7 minutes and 247 CPU-minutes in run D (ci_time in pending)
   * - R15
     - rx_data toggles while the bank modulates.
     - low
     - The README's pin table says that rx_data is not valid while data toggles.
     - README pin table
     - documented
   * - R16
     - The benches probed drains inside the bank's unit instances, and the extracted bank is flat.
     - high
     - The bank is written flat with drains named at its own level (d3_0_p), and the layout labels each
       drain so that the extraction keeps the names. The uplink and system benches count the drains they
       find and void their drain figures below 30.
     - uplink and system benches on the extracted bank (drains_found)
     - met, 30 of 30 drains found on the extracted bank
   * - R17
     - off_drain_max_v improves when an opening fails to clamp, and faster drawn edges make that
       likelier.
     - high
     - The benches print off_drain_min_v, held to -0.3 V by project rows. The gate lines move fast to
       within a threshold and then follow a 1 us tail. The per-bit line caps were sized from an
       estimate and checked by hand against the extracted wiring (19 to 68 fF a line): with about
       20 fF of gate a switch the four lines come to 0.46 to 0.48 pF, so one rhigh length stands. No NWell ring is drawn, because the drains never forward-bias their
       junctions.
     - open_drain_low_uplink, open_drain_low_system at every corner
     - met, -0.22 V at ff_hot
   * - R18
     - At the crossings the reference was released by a timer at whatever level the keyed carrier had,
       and the envelope settled about 4 us after en at ss, -20 C and high supplies.
     - high
     - Boosted followers pre-charge hold and ref until a local timer ends the pre-charge at about half the ready delay. ref then averages hold through 50 kohm until ready, so it is released on the mean of the envelope. The gate bias takes four times the current, so the envelope settles within about 1 us of en.
     - enable_time at every corner and three project rows at the crossing points
     - met, 2.38 us at worst (ss, -20 C, high supplies); crossings in doc/crossings.md
   * - R19
     - envelope_step read 53.9 mV at ff_hot against 50 mV, because the boost followers' gates stayed on
       the dividers after the pre-charge and took about 5% of the step. Drawn wiring at gate_p and
       gate_n adds to the 0.05 pF ground caps and lowers the divider's 0.83 further.
     - high
     - The boost gates follow the dividers through small hv switches while early is high and are
       tied to hold after it, so the followers alone load the dividers. Tied to vss instead, they
       pulled charge out of hold as ref began to average it. The detector is drawn with the tank_p
       and tank_n halves as mirror images.
     - envelope_step_margin (at least 55 mV at every corner on the extracted detector),
       downlink_decode_mismatch
     - met in run H, 55.86 mV at worst (ff_hot); the 10 mismatch samples decode without error
   * - R20
     - The uplink, downlink, rx and system benches reach their operating point only through ngspice's
       transient fallback, so a node may float at t = 0.
     - low
     - The failing node is each driver's rail, set only by leakage. A bleed would draw power-down
       current, so the rails stay and every bench reads its figures after settling, as the note on the
       top's operating point gives.
     - the note in doc/failures/ and the benches' read windows
     - documented
   * - R21
     - signoff runs no antenna rules, and the bank's gate lines and the receive blocks' wiring reach
       gates over long runs of metal.
     - medium
     - ``make rules`` runs the kit's antenna deck on one thread on every drawn block and fails on a
       violation. signoff/pending keeps the tool row.
     - make rules (layout/antenna.py)
     - make rules passes on the four drawn blocks, 31 rules of the kit's deck, no violation
   * - R22
     - The switches' high level, on which Ron and the step rest, was quoted from a bench no longer run.
     - low
     - The uplink bench prints gate_high_v, the lowest closed-gate voltage while code 8 is closed, and
       the datasheet quotes the run.
     - uplink bench
     - gate_high_v 1.80 V (tt), 1.35 V (ss_cold), 2.30 V (ff_hot) in run H
   * - R23
     - The README's CI figures came from a run that shared the machine.
     - low
     - CI is measured once at the end, on a clean clone with nothing else running.
     - the README's CI record
     - run H, in the README
   * - R24
     - latency_us read 0.44 us at ss_cold and 1 V against the 0.5 us of the decoder's alignment, and
       the drawn detector and comparator add capacitance on the path.
     - medium
     - A project row latency_margin of at most 0.45 us at every corner and amplitude, judged with the
       detector and comparator extracted.
     - latency_margin
     - met in run H, 0.429 us at worst (ss_cold, 1 V tank)
   * - R25
     - bias_startup_open patched only the schematic, so once the reference is drawn either LVS fails
       and the run errors or the unchanged layout passes.
     - high
     - The patch makes the same slip in layout/dunlink_bias.py and cells/dunlink_bias.spice, and its
       fault entry rebuilds the layout.
     - faults check of signoff/dunlink.toml (reference_startup)
     - caught at every corner in run H
   * - R26
     - .ci/run named two configurations, so new ones would never run.
     - medium
     - CI runs every configuration in signoff/ that is not a limits file.
     - .ci/run
     - done
   * - R27
     - A planted fault that changes only a drawn size fails LVS first, and one near the margin is
       caught only inside a window of about 1 mV.
     - medium
     - The detector's fault draws the divider ground caps with the coupling cap's size (0.35 pF) in
       the layout and the schematic alike, which leaves about 0.57 of the step.
     - faults check of signoff/dunlink_envdet.toml (envdet_step)
     - caught at every corner in run H
   * - R28
     - tools/datasheet.py labelled each row's source from fixed lists of bench names.
     - low
     - Each row's source comes from the cells its bench holds and which of them have a layout key.
     - make datasheet, tests/test_datasheet.py
     - done
   * - R29
     - The model benches included schematics of blocks from cells/ directly.
     - low
     - Every block is named in the command bench's ``cell`` list and the direct includes are gone.
     - model and model_ber benches
     - done
   * - R30
     - The comparator's hysteresis had a sigma of 2.8 mV about a 9.9 mV mean over 30 mismatch
       samples, so a part could toggle on the envelope's ripple (about 1.5 mV peak to peak at a 1 V
       idle carrier). The 1.08 ratio of 1/4 um loads made the mismatch move it by about 28% a sigma.
     - medium
     - The loads were resized to 2/6 um in two fingers at a 1.03 ratio with a 14.4 uA tail, which met the row with the comparator bench at 0.8 V. The bench now runs at the detector's common mode of 0.58 V, where the row is missed.
     - comparator_hysteresis_low (mean less three sigma at least 4 mV over 30 samples)
     - missed in run H, 2.99 mV, in signoff/pending
   * - R31
     - The comparator's hysteresis was the difference between 1.03-ratio cross-coupled loads and
       their diodes, so its latch barely regenerated. With nominal devices at the detector's 0.58 V
       and a slow ramp it read 1.8 mV at tt and 0.05 mV at ff_hot, and the benches' larger figures
       were ramp lag and the decision's kick into ref.
     - high
     - A PMOS pair with a mirror load and a 650 kohm gain resistor between its drains, and the
       decision steering 75 nA into one side or the other, so the trip points sit at plus and minus
       that current over the pair's gm about the offset. Drawn again with dummies at the ends of
       both matched rows.
     - comparator_hysteresis_static and comparator_hysteresis_static_3v (4 to 25 mV at every
       corner), comparator_hysteresis_low, model_ber's trip sweep at every corner, comp_hysteresis
       and its fault
     - met in run I: static hysteresis 8.15 to 10.95 mV at both levels over the corners, 8.22 mV less three sigma, model_ber_goal measured at every corner, the fault caught at every corner
   * - R32
     - The receive current rose from 12.4 to 32.5 uA, and the detector's four gate-bias units stayed
       on after the pre-charge that needs them.
     - medium
     - The comparator's core at 2.5 to 3.7 uA. Three of the detector's four gate-bias mirror copies
       (ibboost) and their diode units are switched off with the pre-charge, which keeps the gate
       bias voltage.
     - rx_current_margin (at most 10 uA at tt), with each block's current printed by the rx bench
     - met in run I: 9.67 uA at tt (reference 3.27, detector 1.09, comparator 5.31 uA)
   * - R33
     - CI took 49.6 minutes and 202 CPU-minutes, because configurations, rules and faults ran one
       after another and the system bench kept its 1 ns step over the whole exchange.
     - high
     - Layouts, rules and configurations run side by side, each fault rebuilds only its block, the
       system bench's 1 ns bound starts 4 us before the uplink word, and the powerdown bench leaves
       the step to the truncation error once the carrier is gone. The uplink and supply benches run on
       the trapezoidal rule, each block draws its PCells in one KLayout run, and the top configuration
       runs on every core. doc/ci-time.md shows the changed benches' figures before and after.
     - the README's CI record from a quiet clean-clone run
     - 22.3 minutes met, 142 CPU-minutes missed in run M (22.6 and 142 in run L) after three
       recorded attempts (28.6 to 31.0 minutes and 162 to 180 CPU-minutes in runs I to K), ci_time
       in signoff/pending
   * - R34
     - The plan's delay under 200 ns was looser than the receiver allows, with 21 ns of
       latency_margin left at ss_cold.
     - medium
     - The comparator's delay at 20 mV past a trip point is held at most 120 ns.
     - comparator_delay, latency_margin, enable_time_slow_cold_high
     - met in run I: delay 92.2 ns at worst (ss_cold), latency 0.343 us at worst
   * - R35
     - A hysteresis made by a current into the inputs would return it through ref's 1.5 Mohm.
     - medium
     - The inputs see only hv gates. The comparator bench prints the DC current into inp and inn.
     - comparator_input_current (at most 1 nA)
     - met in run I: 7 pA at worst (ff_hot)
   * - R36
     - A ramp and a DC sweep measure different things, because the ramp includes the kick into ref.
     - medium
     - The hysteresis and trip points come from DC sweeps in both directions in the comparator,
       comp and model_ber benches. The downlink post-processing prints ref's step at each decision
       (ref_kick_mv, the step over 0.3 us less what the 1.5 Mohm carries).
     - comparator and model_ber benches, ref_kick_mv of the downlink bench
     - done in run I, ref_kick_mv 0.14 to 0.82 mV
   * - R37
     - A gate level read a few us after the edge still climbs on the slow tail.
     - low
     - The lsdrv bench takes half of the driver's rail, read just before the data edge, with the
       rail brought out as a port.
     - lsdrv_rise and its fault (rise diode left off)
     - met in run I: 452 ns at worst (ss_cold), the fault caught at every corner
   * - R38
     - On a fresh clone ``make sim`` failed, because the drawn blocks' GDS files were not built.
     - medium
     - ``make sim`` installs the Python packages and builds the layouts before it simulates.
     - ``make sim`` on a fresh clone with an empty HOME
     - done, ``make sim`` on a fresh clone of 7d85e64 with an empty HOME
   * - R39
     - The logic on VDDL in power-down. A kit flip-flop leaks 25 nA at ff, 85 C and 1.32 V, so four
       of them spend the 100 nA of powerdown_current.
     - high
     - The logic runs on vddl_sw behind an hv PMOS header in dunlink_domain, emptied while en is
       low, with NAND isolation of the outputs that leave the macro.
     - powerdown bench with the domain and the gate netlist on transistors (powerdown_current)
     - met in run N: 2.00 to 2.77 nA at 85 C and both supplies high
   * - R40
     - The search's trials broke the frame's own word, and the first rise after the idle carrier
       is weak.
     - high
     - The first frame after power-up carries 20 preamble bits. The first rise is not counted,
       rises 2 to 7 detect, an edge out of time restarts the count, trials run on bits 8, 10, 12
       and 14, and bits 15 to 19 are left alone.
     - logic_bench cases with a missing first edge and an edge out of time; the codesearch bench
       of the whole circuit
     - logic_bench met in run N; the codesearch bench is not built (code_search in signoff/pending)
   * - R41
     - ref drifts down over the trials, so the search ends two codes high at ff_hot.
     - medium
     - The logic's hold opens an hv switch between the two halves of ref's rppd for each trial,
       with a dummy, through the domain's level shifter to VDDH. The detector is drawn again with
       the switch, and the top ties its refhold input low until it holds the logic.
     - the detector bench's refhold_step_mv and refhold_drift_mv; the codesearch bench
     - done in run N: the detector's configuration SIGNOFF PASS with the switch drawn, ref's step at the hold 0.07 to 0.11 mV and its drift while held 0.03 mV; the codesearch bench is not built
   * - R42
     - The bank stayed closed after a word ending in 1, and a first bit put on data before send
       closed it early.
     - medium
     - Direct mode is entered only while send and data are both low and left when send rises, in
       a kit latch with reset that needs no clock. Otherwise line is low while send is low.
     - logic_bench cases: send falling mid-bit, a word ending in 1, data high before send rises
     - met in run N: no failure of logic_bench
   * - R43
     - The switched rail's flip-flops power up at random, and a short en-low leaves the rail up.
     - high
     - A power-good reset in dunlink_domain holds reset_b low while en is low or vddl_sw is under
       about 0.8 of VDDL, a pull-down empties the rail while en is low, and a two-flop synchroniser
       in the logic releases its reset on clk.
     - domain bench from the flip-flops' worst states (domain_reset_release,
       domain_code_after_power_up, domain_line_after_power_up)
     - met in run N with clk held low: reset_b released 0.08 to 0.22 us after en, code_used and line right at both power-ups at every corner
   * - R44
     - The clock's wake-up could give a runt pulse, and the logic's current and its edge charge
       were underestimated.
     - medium
     - The PMIC launches send from clk's falling edge, given to the flow as an input delay against
       that edge, and the clock enable comes from a falling-edge flip-flop. The search's slow
       counters run from clk divided by 8. vddl_sw carries 10 pF of decap, and 15 uA is budgeted
       while active.
     - the flow's timing of the clock gate's enable; domain_droop, domain_logic_send_current,
       domain_logic_search_current
     - the enable's setup and hold slack 21.07 and 0.87 ns at the slow corner in run N; the droop and current rows not measured (signoff/pending)
   * - R45
     - In power-down and pre-charge the detector's boost-gate switches hold VDDH on their gate
       while their channel follows a divider node below ground.
     - high
     - open
     - none
     - over the kit's 3.3 V rating with a 3 V carrier
