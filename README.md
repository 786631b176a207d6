# dunlink

dunlink is the uplink load modulator and downlink ASK receiver that sits beside the power-receiver PMIC of an implanted neural recorder, on IHP SG13G2. For the uplink a 4-bit split-half cap_cmim bank detunes the 13.56 MHz secondary tank, so the reader sees a step of at least 5% in its coil current while the link keeps at least 65% efficiency. For the downlink a source-follower envelope detector and a hysteretic comparator slice the reader's 20% ASK into rx_data.

```
            tank_p ───────────────┬──────────────────────┬──────────── to PMIC rectifier
                                  │                      │
 code[3:0] ─┐   ┌─────────────┐   │  ┌────────────────┐  │  ┌──────────────┐   ┌─────────────┐
 data ──────┼──▶│ dunlink_    │══▶│  │ dunlink_bank   │  ├─▶│ dunlink_     │──▶│ dunlink_    │──▶ rx_data
 en ────────┘   │ lsdrv (x4)  │ g[3:0] (2 x 15 units) │  │  │ envdet       │env│ comp        │   (VDDL)
   (VDDL)       └─────────────┘   │  └────────────────┘  │  │ (2 followers,│ref│ (hysteresis)│
                                  │                      │  │  hold, RC)   │   └─────────────┘
            tank_n ───────────────┴──────────────────────┴─▶└──────────────┘         ▲
                                                                    ▲ bias            │ bias
 en ──▶ level shift ──▶ dunlink_bias (beta multiplier + start-up) ──┴─────────────────┘
```

Every block is a hand-written SPICE subcircuit in `cells/`, sized from the gm/ID tables in `tables/`, and the top `cells/dunlink.spice` wires them with estimated wire loads. Nothing but the link is ideal: the gating, the level shifters and the enable shifter are transistors too. The benches in `benches/` are plain ngspice decks, and the link they share is `benches/link.inc`.

## Results

Every figure below is from run B (below), is taken on the schematic because no block is drawn yet, and gives the worst of tt, ss_cold and ff_hot. Rows that are not met stand in `signoff/pending` with their reason, together with the parts of the specification that are not built yet (the model, the drawn and extracted bank, the rule scripts, the datasheet and two planned faults).

| row | figure | limit | worst (corner) | state |
|---|---|---|---|---|
| uplink_step | uplink.step_pct | at least 5 % | 6.61 % (ff_hot) | met on the schematic; the bank is not drawn, so the extracted figure is pending |
| link_efficiency | uplink.efficiency_pct | at least 65 % | 87.04 % (ff_hot) | met on the schematic; extraction pending |
| off_drain_peak | uplink.off_drain_max_v | at most 3.3 V | 2.73 V (ff_hot) | met on the schematic; extraction pending |
| downlink_decode | downlink.bit_errors | 0 at 1, 2 and 3 V | 0 (every corner and amplitude) | met |
| downlink_decode_mismatch | downlink.bit_errors | 0 on 10 samples at 1 V | 0 (smallest margin_mv 25 mV at tt) | met |
| envelope_step | downlink.env_step_mv | at least 50 mV | 57.2 mV (ff_hot) | met |
| comparator_hysteresis | comparator.hysteresis_mv | at most 25 mV | 11.0 mV (ff_hot) | met |
| comparator_trip_mismatch | comparator.trip_excursion_mv | at most 25 mV on 30 samples | 10.3 mV (tt, sample 9) | met |
| enable_time | startup.enable_us | at most 5 us | 4.81 us (tt) | met |
| enable_time_goal | startup.enable_us | at most 2 us (stretch) | 4.81 us (tt) | missed, gates nothing |
| reference_startup | refstart.iref_ratio | 0.98 to 1.02 | 1.000 (every corner) | met |
| reference_stability | refloop.loop_gain | at most 0.9 | 0.559 (ss_cold) | met |
| powerdown_current | powerdown.idd_na | at most 100 nA at 85 C, 1.32 V, 3.6 V | 1.26 nA (ff_hot) | met |
| rx_current | rx.idd_ua | at most 40 uA at tt | 9.20 uA (tt) | met |
| main_function_typical | system.bit_errors | 0 at tt | 0 (tt) | met |
| main_function | system.bit_errors | 0 | 0 (every corner) | met |
| main_step_typical | system.step_pct | at least 5 % at tt | 7.98 % (tt) | met |
| main_step | system.step_pct | at least 5 % | 6.79 % (ff_hot) | met |
| model_depth | model.depth_error_ratio | at most 1 at tt | not built | pending |
| model_ber_goal | model_ber.ber_k004 | at most 1e-6 (stretch) | not built | pending, gates nothing |
| hv_gate_uplink (project) | uplink.hv_vgs_max_v | at most 3.6 V | 3.634 V (ff_hot) | pending, 34 mV over |
| hv_gate_system (project) | system.hv_vgs_max_v | at most 3.6 V | 3.623 V (ff_hot) | pending, 23 mV over |
| supply_gates_low (project) | supply.gate_max_v | at most 0.3 V on 5 samples | 0.106 V (tt) | met |
| supply_bias_off (project) | supply.iddh_ua | at most 1 uA on 5 samples | 0.00028 uA (tt, sample 4) | met |

Run B is `bash .ci/run` in a clean clone of commit 46355da, whose `signoff run signoff/dunlink.toml` ended SIGNOFF OPEN with three rows open: model_depth and the two hv gate rows. Every figure is from the schematic with estimated wire loads.

## Using it

```
make sim     # main job: the whole exchange (downlink word, then uplink word) at the typical corner
make test    # the whole of CI: installs, rebuilds the generated files, signs off and runs the unit tests
```

`make test` runs `bash .ci/run`, which took 34.5 minutes on 8 cores in run B, over the 30-minute aim. The 19 downlink runs (137 us of carrier each, at 1 ns steps) take 150 of its 185 CPU-minutes. `make gmid` remakes the gm/ID tables, `make link` prints the link figures that the benches use, and `make unit` runs the unit tests alone.

The project needs:

- `signoff`, the project's sign-off, which runs every bench at every corner and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`).

## Supplies and pins

| pin | domain | direction | function |
|---|---|---|---|
| tank_p, tank_n | tank | inout | secondary tank nodes, each swinging about ground |
| vddl | 1.08 to 1.32 V | supply | pin logic, shifter inputs, rx_data output stage |
| vddh | 3.0 to 3.6 V | supply | switch drivers, detector, comparator core, reference |
| vss | 0 V | supply | ground and substrate |
| en | VDDL | in | 1 enables the receive path, 0 is power-down with every switch open |
| code0 to code3 | VDDL | in | modulation depth, binary, code 0 adds nothing |
| data | VDDL | in | uplink bit, 1 closes the units selected by code |
| rx_data | VDDL | out | sliced envelope, 1 above the slicing reference, 0 in power-down; not valid while data toggles, because the receiver then slices the tank's own load modulation |

rx_data is valid once ready has risen inside the block (2.2 to 3.7 us after en) and the preamble has settled the reference. During the idle carrier and the first preamble bits its level is set by the comparator's offset and hysteresis, so a receiver must not read it there.

## Downlink frame

Manchester coding follows IEEE 802.3 (a 1 rises at mid-bit) at 250 kb/s, and the low half-bit carries 0.8 of the carrier. The reader keeps an idle carrier for 10 us after en, then sends 14 preamble zeros, a start bit of 1 and the 16-bit word, MSB first. The decoder (`benches/manchester.py`) aligns on the start bit from rx_data alone: it is the first rising edge after a whole-bit low that ends a run of preamble half-bits. It reads each half-bit at its middle, and a bit is an error unless both halves match it. A start-bit edge more than 0.5 us behind the tank envelope's own edge fails the whole word.

## Documents

- `doc/design_review.rst` keeps the faults found in the plan, with their fixes and covering benches.
- `doc/failures/` has a short note for each design failure met, with its cause and fix.
