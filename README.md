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

Every binding row of the specification is met at tt, ss_cold and ff_hot in run F, `bash .ci/run` on a clean clone of commit 6553501 with an empty HOME, where both configurations ended SIGNOFF PASS. The full table, with each row's figure at each corner, its margin and whether it comes from the model, the schematic or the extracted bank, is in `doc/datasheet.md`, together with the main curves, the pins, the frame timing and the devices chosen. The uplink and link benches hold the extracted bank, with the other blocks as schematics with estimated wire loads (signoff labels such a mixed deck "on the schematic"). The smallest margins are these:

| row | worst figure (corner) | limit |
|---|---|---|
| envelope_step | 53.9 mV (ff_hot) | at least 50 mV |
| open_drain_low_uplink | -0.222 V (ff_hot) | at least -0.3 V |
| uplink_step | 6.51 % (ff_hot) | at least 5 % |
| bank_step | 6.54 % (ff_hot) | at least 5 % |
| main_step | 6.67 % (ff_hot) | at least 5 % |
| model_depth | 0.174 (tt) | at most 1 |
| enable_time | 2.18 us (ss_cold) | at most 5 us |

The stretch row enable_time_goal (2 us) is missed by 0.18 us at ss_cold, and model_ber_goal is met with a bit-error rate that underflows to 0.

The crossings of the specification's ranges were run once outside CI and are recorded in `doc/crossings.md`.

## The model

`model/dunlink_model.py` solves the link at 13.56 MHz with the bank as one branch a half per unit (the unit cap in series with the switch, Ron when closed and its off capacitance and loss when open), and gives depth against code and k, link efficiency with coil, switch and capacitor loss, the envelope step at the comparator and a bit-error estimate. Two command benches feed it parameters simulated at the corner of the run:

- `benches/model.py` (bench model) takes the unit from the extracted bank in AC at 13.56 MHz, then runs the extracted bank in the link through codes 0 to 15, and prints depth_error_ratio for model_depth.
- `benches/model_ber.py` (bench model_ber) runs the detector at 1, 2 and 3 V, .noise of the detector and the comparator, and 30 fixed-seed mismatch samples of the comparator's trip points, and prints ber_k004 for the stretch row model_ber_goal. Its noise is an estimate from .noise at the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient.

`make sweep-depth` and `make sweep-ber` run the long sweeps outside CI and record them in `doc/sweeps/` with the commit that made them. The planted fault `tests/faults/bank_wiring.patch` wires one bit-3 unit to the bit-2 gate line in the layout and the schematic alike, and model_depth catches it.

## The drawn bank

![dunlink_bank](doc/bank_layout.png)

`layout/dunlink_bank.py` draws the bank in 290.3 x 175.6 um (50,978 um2). Each half is three rows of five units, every bit is spread symmetrically about the centre unit, and the tank_n half is the mirror image of the tank_p half. A ring of 30 dummy units surrounds the array. Their caps have both plates on vss, and their switches are drawn as gate fingers and Metal1 without diffusion, so the extracted bank holds only the 60 working transistor fingers. Each switch has its own substrate tie, so every part of every N+ area lies within 4 um of a tie, and a p+ ring closes the array. The tank lines run on TopMetal1 and never cross the gate lines, which run on Metal2 and Metal3. `make layout` builds `build/gds/dunlink_bank.gds` (no GDS is committed), `make layout-png` remakes the picture above, and `make rules` runs the project's own measurement of LU.b and of the wide-metal spacing rule (`layout/rules.py`).

The external capacitor C2 sets the code-0 tank 2 pF above the value that resonates L2 with the load, 32.08 pF in all, so that the depth rises with the code. The top with the extracted bank adds 0.16 pF across the tank at code 0 (a small-signal run at 13.56 MHz and tt, of which the bank is 0.08 pF), so C2 is 31.92 pF. A user with another detector load or bank parasitics subtracts the top's own code-0 capacitance from 32.08 pF in the same way.

## The drawn detector

![dunlink_envdet](doc/envdet_layout.png)

`layout/dunlink_envdet.py` draws the envelope detector in 100.2 x 160.1 um (16,042 um2). Two rows of 1.5/10 um bias and sink units with a dummy at each end are placed at the bottom, then the switch row, the PMOS row and the follower row. The follower row is drawn once for tank_p and reflected about the vertical axis for tank_n, and the coupling caps, ground caps and bias resistors of the dividers are reflected with it, so both tank nodes and both gates see the same load. In the extracted netlist gate_p and gate_n carry 8.2 fF of wiring each, and tank_p and tank_n 6.4 fF. The hold, filter and reference caps form one array of 25 cap_cmim units of 0.5 pF (2 on hold, 3 on env, 20 on ref) whose Metal5 plates are one vss sheet, and the bent rppd resistors lie under it. Every part of every N+ area lies within 6.3 um of a substrate tie.

We measure the block alone in its own configuration, `signoff/dunlink_envdet.toml`, whose row envdet_step drives the extracted detector between ideal tank sources.

| Corner | envdet_step (mV) | env_step_mv, downlink (mV) | latency_us, downlink (us) |
|---|---|---|---|
| tt | 59.79 | 58.20 | 0.385 |
| ss_cold | 60.86 | 59.44 | 0.438 |
| ff_hot | 57.89 | 55.85 | 0.340 |

The downlink figures are at a 1 V tank with the extracted bank and detector and the other blocks as schematics, and every run decoded the word without a bit error. The 10 mismatch samples of downlink_decode_mismatch at tt also decoded without error, with env_step_mv between 58.08 and 58.36 mV. The planted fault `tests/faults/envdet_divider.patch` draws the divider ground caps at the coupling cap's 0.35 pF in the layout and the schematic alike. It leaves 31.7 to 33.5 mV, and envdet_step catches it at every corner.

## Using it

```
make sim     # main job: the whole exchange (downlink word, then uplink word) at the typical corner
make test    # the whole of CI: installs, rebuilds the generated files, signs off and runs the unit tests
```

`make test` runs `bash .ci/run`. Its last clean-clone run, run G (commit 9f4d06c, empty HOME, green with both configurations at SIGNOFF PASS), took 33.7 minutes on 8 cores and 186 CPU-minutes (user time), while one other simulation shared the machine. Run F took 29.7 minutes and 170 CPU-minutes. Both miss the aim of about 120 CPU-minutes, and run G misses the 30 minutes as well, so ci_time stays in `signoff/pending`. On 2 cores CI would take about 85 to 95 minutes, inside CI's 120. The 19 downlink runs of 137 us are most of it. The dummy switches of the bank are drawn without diffusion, so the extracted bank holds 60 transistors, and the downlink, system, uplink and supply benches use the KLU solver, the downlink and system benches at reltol 1e-3. Each of these changes moved no figure by a tenth of its margin, as the bench comments record. `make layout`, `make layout-png` and `make rules` build, picture and measure the drawn blocks (the bank and the bias reference), `make crossings` runs the shortest bench of each block at the crossings of the ranges (about an hour, outside CI), `make sweep-depth` and `make sweep-ber` run the long sweeps, `make datasheet RUN=...` remakes the datasheet's rows and plots from a signoff run in build/signoff, `make gmid` remakes the gm/ID tables, `make link` prints the link figures that the benches use, and `make unit` runs the unit tests alone.

The project needs:

- `signoff`, the project's sign-off, which runs every bench at every corner and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, pytest, matplotlib and gdstk (`requirements.txt`), and KLayout with its Python module (`$PYTHON_EXE`) for the PCells, the picture and the rule script.

## Documents

- `doc/datasheet.md` is the datasheet: pins and supplies, frame timing, devices, every row at every corner, curves and the model.
- `doc/design_review.rst` keeps the faults found in the plan, with their fixes and covering benches.
- `doc/failures/` has a short note for each design failure met, with its cause and fix.
- `doc/crossings.md` records the run at the crossings of the specification's ranges.
