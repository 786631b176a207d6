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

Every figure below is the worst of tt, ss_cold and ff_hot in run C. The uplink rows and bank_step are taken on the extracted bank, with the other blocks as schematics with estimated wire loads (signoff labels such a mixed deck "on the schematic"). Every other row is on the schematics. The margin is the distance to the limit. Rows that are not met stand in `signoff/pending` with their reason, together with the parts of the specification that are not built yet (the model and its benches, the sweeps, the datasheet and the model fault).

| row | figure | limit | worst (corner) | margin | from |
|---|---|---|---|---|---|
| uplink_step | uplink.step_pct | at least 5 % | 6.51 % (ff_hot) | 1.51 points | extracted bank |
| link_efficiency | uplink.efficiency_pct | at least 65 % | 86.88 % (ff_hot) | 21.9 points | extracted bank |
| off_drain_peak | uplink.off_drain_max_v | at most 3.3 V | 2.89 V (ss_cold) | 0.41 V | extracted bank |
| bank_step | bank.step_pct | at least 5 % | 6.54 % (ff_hot) | 1.54 points | extracted bank alone |
| downlink_decode | downlink.bit_errors | 0 at 1, 2 and 3 V | 0 (every corner and amplitude) | slicing margin 23.4 mV (ff_hot, 1 V), decoder latency 0.44 us of 0.5 (ss_cold, 1 V) | schematic |
| downlink_decode_mismatch | downlink.bit_errors | 0 on 10 samples at 1 V | 0 | slicing margin 23.7 mV (sample 4) | schematic |
| envelope_step | downlink.env_step_mv | at least 50 mV | 54.1 mV (ff_hot) | 4.1 mV | schematic |
| comparator_hysteresis | comparator.hysteresis_mv | at most 25 mV | 11.0 mV (ff_hot) | 14.0 mV | schematic |
| comparator_trip_mismatch | comparator.trip_excursion_mv | at most 25 mV on 30 samples | 9.5 mV (tt, sample 27) | 15.5 mV | schematic |
| enable_time | startup.enable_us | at most 5 us | 2.18 us (ss_cold) | 2.82 us | schematic |
| enable_time_goal | startup.enable_us | at most 2 us (stretch) | 2.18 us (ss_cold) | missed by 0.18 us, gates nothing | schematic |
| reference_startup | refstart.iref_ratio | 0.98 to 1.02 | 1.000 (every corner) | 0.02 | schematic |
| reference_stability | refloop.loop_gain | at most 0.9 | 0.559 (ss_cold) | 0.341 | schematic |
| powerdown_current | powerdown.idd_na | at most 100 nA at 85 C, 1.32 V, 3.6 V | 2.3 nA (ff_hot) | 97.7 nA | schematic |
| rx_current | rx.idd_ua | at most 40 uA at tt | 12.4 uA (tt) | 27.6 uA | schematic |
| main_function_typical | system.bit_errors | 0 at tt | 0 (tt) | | schematic, extracted bank |
| main_function | system.bit_errors | 0 | 0 (every corner) | | schematic, extracted bank |
| main_step_typical | system.step_pct | at least 5 % at tt | 7.88 % (tt) | 2.88 points | schematic, extracted bank |
| main_step | system.step_pct | at least 5 % | 6.66 % (ff_hot) | 1.66 points | schematic, extracted bank |
| model_depth | model.depth_error_ratio | at most 1 at tt | not built | | pending |
| model_ber_goal | model_ber.ber_k004 | at most 1e-6 (stretch) | not built | | gates nothing |
| hv_gate_uplink (project) | uplink.hv_vgs_max_v | at most 3.6 V | 2.91 V (ff_hot) | 0.69 V | extracted bank |
| hv_gate_system (project) | system.hv_vgs_max_v | at most 3.6 V | 2.90 V (ff_hot) | 0.70 V | extracted bank |
| open_drain_low_uplink (project) | uplink.off_drain_min_v | at least -0.3 V | -0.222 V (ff_hot) | 0.078 V | extracted bank |
| open_drain_low_system (project) | system.off_drain_min_v | at least -0.3 V | -0.152 V (ff_hot) | 0.148 V | extracted bank |
| supply_gates_low (project) | supply.gate_max_v | at most 0.3 V on 5 samples | 0.092 V (tt, sample 3) | 0.208 V | schematic |
| supply_bias_off (project) | supply.iddh_ua | at most 1 uA on 5 samples | 0.021 uA (tt, sample 2) | 0.979 uA | schematic |
| enable_time_margin (project) | startup.enable_us | at most 4.5 us | 2.18 us (ss_cold) | 2.32 us | schematic |
| enable_time_mismatch (project) | startup.enable_us | at most 4.5 us on 5 samples | 1.87 us (tt, sample 4) | 2.63 us | schematic |
| enable_time_fast_hot_low (project) | startup.enable_us | at most 5 us, ff, 85 C, 1.08 V, 3.0 V | 1.29 us | 3.71 us | schematic |
| enable_time_slow_hot_low (project) | startup.enable_us | at most 5 us, ss, 85 C, 1.08 V, 3.0 V | 1.78 us | 3.22 us | schematic |
| enable_time_slow_cold_high (project) | startup.enable_us | at most 5 us, ss, -20 C, 1.32 V, 3.6 V | 2.38 us | 2.62 us | schematic |

Run D, the CI run below, gave every figure of run C again. Run C is `signoff run signoff/dunlink.toml` on commit 991fff4 and `signoff run signoff/dunlink_bank.toml` on the bank, drivers and bench of commit 0bc657a. The bank's run ended SIGNOFF PASS (zero DRC errors, LVS matched, bank_step met at every corner and the substrate-tie fault caught). The models run met every row but model_depth. It ended SIGNOFF FAIL only because signoff/pending still named the two hv gate rows, which that run met, and the next commit removed them. The crossings of the specification's ranges were run once outside CI and are recorded in `doc/crossings.md`.

## The drawn bank

![dunlink_bank](doc/bank_layout.png)

`layout/dunlink_bank.py` draws the bank in 290.3 x 175.6 um (50,978 um2). Each half is three rows of five units, every bit is spread symmetrically about the centre unit, and the tank_n half is the mirror image of the tank_p half. A ring of 30 dummy units, with every terminal on vss, surrounds the array. Each switch has its own substrate tie, so every part of every N+ area lies within 4 um of a tie, and a p+ ring closes the array. The tank lines run on TopMetal1 and never cross the gate lines, which run on Metal2 and Metal3. `make layout` builds `build/gds/dunlink_bank.gds` (no GDS is committed), `make layout-png` remakes the picture above, and `make rules` runs the project's own measurement of LU.b and of the wide-metal spacing rule (`layout/rules.py`).

The external capacitor C2 sets the code-0 tank 2 pF above the value that resonates L2 with the load, 32.08 pF in all, so that the depth rises with the code. The top with the extracted bank adds 0.16 pF across the tank at code 0 (a small-signal run at 13.56 MHz and tt, of which the bank is 0.08 pF), so C2 is 31.92 pF. A user with another detector load or bank parasitics subtracts the top's own code-0 capacitance from 32.08 pF in the same way.

## Using it

```
make sim     # main job: the whole exchange (downlink word, then uplink word) at the typical corner
make test    # the whole of CI: installs, rebuilds the generated files, signs off and runs the unit tests
```

`make test` runs `bash .ci/run`, which took 53.7 minutes on 8 cores and 247 CPU-minutes (user time) in run D, a clean clone of commit 66ba2e7 with an empty HOME, against the aim of 30 minutes and about 120 CPU-minutes. Both are missed and stay in `signoff/pending` as ci_time. The drawn bank brings 120 transistors (60 of them dummy fingers) into every link bench, so the 19 downlink runs took 129 CPU-minutes even at 2.5 ns steps, the three system runs 67 (29 minutes for ss_cold alone) and the 11 startup runs of 20 shifts each 31. `make layout`, `make layout-png` and `make rules` build, picture and measure the drawn bank, `make crossings` runs the shortest bench of each block at the crossings of the ranges (about an hour, outside CI), `make gmid` remakes the gm/ID tables, `make link` prints the link figures that the benches use, and `make unit` runs the unit tests alone.

The project needs:

- `signoff`, the project's sign-off, which runs every bench at every corner and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, pytest, matplotlib and gdstk (`requirements.txt`), and KLayout with its Python module (`$PYTHON_EXE`) for the PCells, the picture and the rule script.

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
- `doc/crossings.md` records the run at the crossings of the specification's ranges.
