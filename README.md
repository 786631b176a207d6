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

Every block is a hand-written SPICE subcircuit in `cells/`, sized from the gm/ID tables in `tables/`, and the top `cells/dunlink.spice` wires them with estimated wire loads between the blocks. All five blocks are drawn, and every bench that holds one of them simulates it extracted. Nothing but the link is ideal: the gating, the level shifters and the enable shifter are transistors too. The benches in `benches/` are plain ngspice decks, and the link they share is `benches/link.inc`.

## Results

The figures below come from run N, `bash .ci/run` on a clean clone of commit d68795c with an empty HOME and nothing else running. All five block configurations end SIGNOFF PASS, and `signoff/dunlink.toml` ends SIGNOFF OPEN: every row is met but the three rows of the switched rail that need a running clock on the logic's gate netlist (see The frame logic), which are not measured and stand in `signoff/pending`. Every bench of the top holds all five blocks extracted, and every planted fault is caught. The full table, with each row's figure at each corner, its margin and the netlists it comes from, is in `doc/datasheet.md`, together with the main curves, the pins, the frame timing and the devices chosen. The smallest margins are these:

| row | worst figure (corner) | limit | margin | netlists |
|---|---|---|---|---|
| rx_current_margin (project) | 9.67 uA (tt) | at most 10 uA | 0.33 uA | all five blocks extracted |
| envelope_step_margin (project) | 55.79 mV (ff_hot, 1 V tank) | at least 55 mV | 0.79 mV | all five blocks extracted |
| envelope_step | 55.79 mV (ff_hot, 1 V tank) | at least 50 mV | 5.79 mV | all five blocks extracted |
| envdet_step (detector alone) | 57.94 mV (ff_hot) | at least 50 mV | 7.94 mV | extracted detector |
| open_drain_low_uplink (project) | -0.219 V (ff_hot) | at least -0.3 V | 0.081 V | all five blocks extracted |
| latency_margin (project) | 0.340 us (ss_cold, 1 V tank) | at most 0.45 us | 0.110 us | all five blocks extracted |
| uplink_step | 6.50 % (ff_hot) | at least 5 % | 1.50 % | all five blocks extracted |
| main_step | 6.66 % (ff_hot) | at least 5 % | 1.66 % | all five blocks extracted |
| lsdrv_rise (driver alone) | 452 ns (ss_cold) | at most 500 ns | 48 ns | extracted driver |
| comparator_hysteresis_static (project) | 8.15 mV (ss_cold, 1 V tank level) | 4 to 25 mV | 4.15 mV | extracted comparator and reference |
| comparator_hysteresis_low (project) | 8.22 mV (tt, mean less three sigma of 30 samples) | at least 4 mV | 4.22 mV | extracted comparator and reference |
| comparator_delay (project) | 92.2 ns (ss_cold) | at most 120 ns | 27.8 ns | extracted comparator and reference |
| enable_time_margin (project) | 3.88 us (ff_hot) | at most 4.5 us | 0.62 us | extracted receive path |

The comparator's hysteresis is now static: its trip points come from DC sweeps in both directions, and it reads 8.15 to 10.95 mV over the corners at the ref levels of both a 1 V and a 3 V tank, with the rising trip 2.6 to 3.9 mV above zero. The DC current into its inputs is at most 7 pA (ff_hot). The receive path draws 9.67 uA at tt, of which the rx bench gives 3.27 uA to the reference, 1.09 uA to the detector, 5.31 uA to the comparator and 2 nA to the drivers, against 32.5 uA in run H. The stretch row model_ber_goal is met at every corner, with a bit-error estimate below 1e-450. The stretch row enable_time_goal (2 us) is missed at ff_hot with 3.88 us, where run L gave 1.54 us. The detector was drawn again with its ref switch between runs L and N, and the other corners moved by less than 0.11 us (1.68 us at tt, 1.88 us at ss_cold). In one shift of the keying, ready rises inside a dip and ref is released about 45 mV below the idle envelope, so the next dip is followed 35 ns late (`doc/failures/enable-time-ff-hot.md`). The fix is open, and the miss stands in `signoff/pending`. powerdown_current now holds the switched rail and the logic's gate netlist, 2.00 to 2.77 nA.

The crossings of the specification's ranges were run once outside CI, before the receive path was drawn, and the comparator bench was run there again after the comparator was rebuilt. Both are recorded in `doc/crossings.md`.

## The model

`model/dunlink_model.py` solves the link at 13.56 MHz with the bank as one branch a half per unit (the unit cap in series with the switch, Ron when closed and its off capacitance and loss when open), and gives depth against code and k, link efficiency with coil, switch and capacitor loss, the envelope step at the comparator and a bit-error estimate. Two command benches feed it parameters simulated at the corner of the run:

- `benches/model.py` (bench model) takes the unit from the extracted bank in AC at 13.56 MHz, then runs the extracted bank in the link through codes 0 to 15, and prints depth_error_ratio for model_depth.
- `benches/model_ber.py` (bench model_ber) runs the detector at 1, 2 and 3 V, .noise of the detector and the comparator, and 30 fixed-seed mismatch samples of the comparator's trip points, and prints ber_k004 for the stretch row model_ber_goal. Its noise is an estimate from .noise at the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient.

`make sweep-depth` and `make sweep-ber` run the long sweeps outside CI and record them in `doc/sweeps/` with the commit that made them.

## The drawn blocks

The bank, the four bit drivers, the detector, the comparator and the reference are drawn, each block by one short gdstk script in `layout/` from the kit's PCells (`layout/devices.py`, `layout/pcell.py`). `make layout` builds them into `build/gds/` (no GDS is committed), `make layout-png` remakes the pictures below, and `make rules` runs the project's own measurement of LU.b and of the wide-metal spacing rule (`layout/rules.py`) and the kit's antenna deck (`layout/antenna.py`) on each. Every bench of `signoff/dunlink.toml` that holds a drawn block simulates it extracted with its wiring capacitance, and each block also has a configuration of its own with one row on the block alone and a planted fault that changes its layout and schematic alike.

| block | size | area | own row, worst figure in run N |
|---|---|---|---|
| dunlink_bank | 290.3 x 175.6 um | 50,978 um2 | bank_step 6.54 % (ff_hot), at least 5 % |
| dunlink_lsdrv (one a bit) | 60.4 x 53.7 um | 3,243 um2 | lsdrv_rise 452 ns (ss_cold), at most 500 ns |
| dunlink_envdet | 101.0 x 167.6 um | 16,924 um2 | envdet_step 57.94 mV (ff_hot), at least 50 mV |
| dunlink_comp | 60.2 x 86.7 um | 5,219 um2 | comp_hysteresis 9.85 mV (ff_hot), at most 25 mV |
| dunlink_bias | 78.6 x 23.4 um | 1,842 um2 | bias_settle 0.77 us (ss_cold), at most 5 us |

### Bank

![dunlink_bank](doc/bank_layout.png)

Each half is three rows of five units, every bit is spread symmetrically about the centre unit, and the tank_n half is the mirror image of the tank_p half. A ring of 30 dummy units surrounds the array. Their caps have both plates on vss, and their switches are drawn as gate fingers and Metal1 without diffusion, so the extracted bank holds only the 60 working transistor fingers. Each switch has its own substrate tie, so every part of every N+ area lies within 4 um of a tie, and a p+ ring closes the array. The tank lines run on TopMetal1 and never cross the gate lines, which run on Metal2 and Metal3. The planted fault `tests/faults/bank_wiring.patch` wires one bit-3 unit to the bit-2 gate line, and model_depth catches it.

### Driver

![dunlink_lsdrv](doc/lsdrv_layout.png)

One drawn driver serves every bit. The line cap that sets each gate line to about 0.45 pF (16.3, 15.3, 13.2 and 6.8 um square for bits 0 to 3) is no longer inside the driver. The top places it beside each driver instance, and benches/bank.sp and benches/model.py do the same, so every deck holds the same circuit as before.

The NMOS row at the bottom holds the VDDL gating stack, the shifter's pulls and keeper, both driver inverters, the two edge diodes and the rail follower. The PMOS row above it holds the shifter loads and the driver's PMOS in a well on rail, and the gating PMOS in a VDDL well of their own. The shifter is drawn with its power-up asymmetry as designed: load_a 0.5/1 um against load_b 0.5/6 um, pull_a 4 um wide against pull_b 2 um, the keeper, and two 8 x 8 um hold caps. The 0.5 pF rail decap and the hold caps sit above the rows, and the 2.5 Mohm rhigh is bent into 40 legs of 22.34 um beside them, the same effective length as one straight 920 um strip. The tracks and spines of the nets that fall on a rising data edge (sel_n, shift_a, drive1) are kept away from those that rise, because shift_b is charged by load_b alone and its wiring sets most of the difference from the schematic (see the failure note "Drawn driver slower than its schematic").

| port | function |
|---|---|
| en, data, code | VDDL inputs, the gate line is high when all three are high |
| out | the bit's gate line |
| rail | the driver's rail, one threshold below VDDH and the gate's high level, for benches only (left open in the top) |
| vddl, vddh, vss | supplies |

The bench `benches/lsdrv.sp` drives the drawn driver with the bit-3 line cap and the gates of the 16 bit-3 switches (6/0.6 um in two fingers, drains and sources grounded), and times data to the gate line at half the rail. The rail is read just before the data edge, because the line is still climbing on the rhigh tail microseconds later. The planted fault `tests/faults/lsdrv_rise_open.patch` leaves the rise diode xrise off the gate line, and lsdrv_rise catches it at every corner.

| corner | schematic | extracted | extracted, with the fault |
|---|---|---|---|
| tt | 121.6 ns | 141.6 ns | 957 ns |
| ss_cold | 410.1 ns | 452.0 ns | 1296 ns |
| ff_hot | 60.7 ns | 73.6 ns | 620 ns |

The extracted and fault figures are those of run L (the fault copy's worst is 1296 ns at ss_cold), and the schematic figures come from `signoff sim signoff/dunlink_lsdrv.toml lsdrv --corner C --schematic -j 1` at commit a645255, which holds the same driver. At ss_cold the rail sits at 2.30 V before the edge and sags to about 1.96 V while the line charges, so half the rail is crossed near the end of the fast diode rise and the row keeps 48 ns of its 500 ns.

### Detector

![dunlink_envdet](doc/envdet_layout.png)

Two rows of 1.5/10 um bias and sink units with a dummy at each end are placed at the bottom, then the switch row, the PMOS row and the follower row. The follower row is drawn once for tank_p and reflected about the vertical axis for tank_n, with the coupling caps, ground caps and bias resistors of the dividers, so both tank nodes and both gates see the same load. The extracted gate_p and gate_n carry 8.2 fF of wiring each, and tank_p and tank_n 6.4 fF. The hold, filter and reference caps form one array of 25 cap_cmim units of 0.5 pF (2 on hold, 3 on env, 20 on ref) whose Metal5 plates are one vss sheet, with the bent rppd resistors under it. The boost followers' gates leave the dividers once the pre-charge ends and are then tied to hold, which restored the envelope step (design review R19). Three of the four 1.5/10 um gate-bias units have their drains on a switch, and their mirror copies in the reference come in on a port of their own (ibboost) through a second switch, so both open when the pre-charge ends and one unit at 1 uA holds the same gate bias voltage. That saves 3 uA of receive current (design review R32). The planted fault `tests/faults/envdet_divider.patch` draws the divider ground caps at the coupling cap's 0.35 pF, and envdet_step catches it at every corner.

### Comparator

![dunlink_comp](doc/comp_layout.png)

The comparator sets its hysteresis as an input-referred voltage. A 16/2 um PMOS pair on a 2.4 uA tail drives a mirror load with a rhigh gain resistor of about 650 kohm between its drains, so the first stage has a gain near 10 and a pole near 20 ns. A second stage at 1.2 uA and the decision inverter follow it, and the decision steers a 75 nA copy of the bias (a 0.5/8 um PMOS) into one side of the first stage or the other. The trip points then sit at plus and minus that current over the pair's gm, about the offset, so mismatch of the pair and the loads moves both together. The inputs see only hv gates, and the core draws 2.5 uA with the output low and 3.7 uA with it high, beside the 1.2 uA bias input. `doc/failures/comparator-hysteresis-not-static.md` records why the first comparator's hysteresis was not static.

The input pair is four fingers a side in ABBA order in its own well. The diode and mirror loads are two 2/4 um fingers each in ABBA order, and the gain resistor lies turned over below them. The second-stage fingers, the dn pull-down and the decision inverter sit together at the spine end of the NMOS row, and the decision inverter and the steering pair at the spine end of the PMOS row, with an empty pitch on each side of the dn and decide tracks. Every matched row has dummy fingers at its ends. The extracted side_p and side_n carry 25 and 22 fF, and dn 12 fF. A 0.49 pF cap_cmim over the PMOS row holds ibias when a decision kicks the bias gates. The planted fault `tests/faults/comp_hysteresis_current.patch` draws the hysteresis source 0.5/2 um, and comp_hysteresis catches it at every corner (37.6 to 44.5 mV).

The comparator bench takes its trip points from DC sweeps in both directions, at the ref level of a 1 V tank (0.58 V) and of a 3 V tank (1.2 V), with the comparator and the reference extracted. In run L it read:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| static hysteresis at 0.58 V | 9.30 mV | 8.15 mV | 10.95 mV | 4 to 25 mV |
| static hysteresis at 1.2 V | 9.30 mV | 8.15 mV | 10.95 mV | 4 to 25 mV |
| rising trip at 0.58 V | 3.13 mV | 2.63 mV | 3.93 mV | |
| falling trip at 0.58 V | -6.18 mV | -5.53 mV | -7.03 mV | |
| delay at 20 mV past a trip point | 82 ns | 92 ns | 77 ns | at most 120 ns |
| DC current into inp or inn | 5 fA | 4 fA | 7 pA | at most 1 nA |
| comp_hysteresis (block alone, ideal inputs) | 9.05 mV | 8.55 mV | 9.85 mV | at most 25 mV |

Over the 30 samples at tt the hysteresis less three sigma is 8.22 mV, against the 4 mV of comparator_hysteresis_low, and the largest trip excursion is 9.9 mV. Each decision kicks ref through the input capacitance, and the downlink bench prints ref's largest step at a decision apart from the hysteresis (ref_kick_mv, 0.14 to 0.82 mV over the corners and amplitudes of run L). With this comparator the receiver's latency fell from 0.429 us in run H to 0.343 us at ss_cold and a 1 V tank.

### Reference

![dunlink_bias](doc/bias_layout.png)

The 1:4 pair of the beta multiplier is one common-centroid row (xm2a xm2b xncomp_a xm1 xncomp_b xm2c xm2d) with dummies at both ends, and the detector's mirror copies sit on both sides of the loop's PMOS pair, the one that stays on (ibdet) beside xp1 and the three of the pre-charge (ibboost) around it. The 150 um rppd source resistor is bent into two strips under the substrate rail. A 0.1 pF cap_cmim holds the start-up node kick low while VDDH ramps (see the note on the reference left at zero current by a slow ramp). lpo and lpi stay separate ports, so that the refloop bench can break the loop. The planted fault `tests/faults/bias_startup_open.patch` leaves the start-up injector's drain on a net of its own, and reference_startup and bias_settle catch it at every corner.

### Tank capacitor

The external capacitor C2 sets the code-0 tank 2 pF above the value that resonates L2 with the load, 32.08 pF in all, so that the depth rises with the code. The top with the extracted bank adds 0.16 pF across the tank at code 0 (a small-signal run at 13.56 MHz and tt, of which the bank is 0.08 pF), so C2 is 31.92 pF. A user with another detector load or bank parasitics subtracts the top's own code-0 capacitance from 32.08 pF in the same way.

## The frame logic

The frame logic is the specification's later work: an on-chip Manchester encoder for the uplink and a start-up search for the best code. It is one synthesisable SystemVerilog design in `logic/` (top `dunlink_logic`) on the kit's standard cells, hardened through the kit's stock OpenROAD flow, and it runs on a switched rail from `cells/dunlink_domain.spice`. The top cell does not hold the logic and the domain yet, so the whole-circuit benches still drive the drivers from the data and code pins, and the search in the whole circuit is listed in `signoff/pending`.

| port | direction | function |
|---|---|---|
| clk | in | carrier clock from the PMIC, 13.56 MHz |
| reset_b | in | power-good from the switched rail, asynchronous, released by a two-flop synchroniser on clk |
| send | in | 1 sends data through the encoder; the PMIC launches it from clk's falling edge |
| data, code[3:0] | in | uplink bit and code from the PMIC |
| search | in | sampled at the release of reset: 1 searches the code in the first downlink preamble |
| rx_data | in | the comparator's output, through a two-flop synchroniser |
| line, code_eff[3:0] | out | to the bit drivers: line high closes the bank at code_eff |
| bit_clock | out | rises at the start of each encoded bit and falls at its middle |
| code_used[3:0] | out | the code the drivers use for the uplink |
| hold | out | high opens the detector's ref switch during a trial |

A bit lasts 54 carrier periods (3.98 us). With send high the encoder samples data at each rise of bit_clock and sends it with the IEEE 802.3 convention of the downlink (a 1 is low then high). A falling send ends the bit at once. line follows data only in direct mode, which is entered while send and data are both low and left when send rises, so a word that ends in 1 leaves the bank open. Direct mode is held in a kit latch with reset (sg13g2_dlhrq_1), placed by hand so that synthesis cannot make it a latch that races when send falls, and it needs no clock. Note that in direct mode a data bit raised before send closes the bank, so a PMIC that sends through the encoder puts its first bit on data with send or after it.

The search runs in the reader's first frame after power-up, which carries 20 preamble bits. The first rise of rx_data is not counted, rises 2 to 7 spaced 54 plus or minus 6 periods detect the preamble, and an edge out of time restarts the count. Four trials of a successive approximation from code 8 then close the code under trial about 1.2 us before the carrier rises on every second bit, read rx_data about 1 us after it, and open the bank again. A trial keeps its bit when rx_data is high, because the receiver then reads the dipped tank as full carrier. Without a preamble within 150 us of the release the search ends and code[3:0] stands, and send is ignored while the search runs.

Nothing is clocked while idle. One AND gate passes clk while send is high or while a falling-edge flip-flop holds the logic awake (reset sequence, search, and one edge after the encoder's last bit), and the search's slow counters run from clk divided by 8 through a second gate.

The command bench `logic` (`benches/logic.py`) compiles the RTL with its testbench `benches/logic_tb.sv` in Icarus and prints the misses of 17 cases: the encoder's line for the frame's word and 31 fixed-seed random words against `benches/manchester.py`'s halves, direct mode and its entry, send falling mid-bit, a word ending in 1, data high before send rises, the search's choice against the model's best code for the tank dips at k = 0.04, 0.08, 0.12 and 0.17 (codes 7, 8, 10 and 13 for the nominal unit), a missing first edge, rises out of time, no preamble, search low and power-up sequences. The same run counts every output that is unknown or floating at any clock edge after reset. The planted fault `tests/faults/logic_trial_code.patch` builds each trial on the previous trial code in place of the accepted result, and logic_bench counts its misses.

### The switched rail

The kit's flip-flops leak too much for the power-down budget (25 nA each at ff, 85 C and 1.32 V), so the logic runs on vddl_sw. `cells/dunlink_domain.spice` holds the rail and everything that must stay on VDDL:

- a 20/0.5 um hv PMOS header from VDDL, whose gate falls through a long NMOS to soften the inrush from VDDL, and a pull-down that empties the rail while en is low
- 10 pF of cap_cmim decap on vddl_sw, sized from the charge of a clock edge
- a power-good reset: reset_b is low while en is low or vddl_sw is more than about an lv threshold below VDDL (about 0.8 of VDDL), and a snap device holds it through the rail's ripple once released
- NAND isolation of bit_clock and code_used[3:0] with reset_b, so those pins stay low while the rail is off or charging
- the level shifter that takes hold to hold_h on VDDH for the detector's ref switch

Off, the cell draws nothing but leakage, and the power-good detector draws nothing once the rail is up.

### The gate netlist

`tools/gates.py` synthesises `logic/*.sv` with yosys on the kit's typical Liberty (script `tools/gates.ys`) and writes `cells/dunlink_logic_gates.spice`, a subcircuit of the kit's standard cells with each cell's pins in the order of the kit's SPICE file (yosys's own SPICE writer does not fit the kit). Each flip-flop is named after its register, so a bench can set its nodes. The file is generated and committed with its generator, `make gates` remakes it, and `.ci/run` rebuilds it and compares it byte for byte. It holds 224 cells and 2,546 transistors, of which 42 cells are flip-flops and one is a latch. The RTL uses no constant, so synthesis places no tie cell: the kit's tie cell stopped ngspice while the rail rose (`doc/failures/gate-netlist-timestep.md`).

The domain bench (`benches/domain.sp`) starts the flip-flops in their worst states by .ic (the search done at code 15, busy, a trial and hold on, direct mode set), raises en, and checks reset_b's release and, 0.5 us after en, code_used against code[3:0] and line low. It repeats the check after en has been low for 2 us, with code and search changed in between. The powerdown bench holds the domain and the gate netlist beside the top, wired as the top will wire them, so powerdown_current includes their leakage with the rail off. ngspice stops on the gate netlist at the first clock edges once the logic is out of reset, with every integration method, step bound and tolerance that was tried, so both benches hold the clock low. The rows that need a running clock (the rail's droop while sending, the logic's current while sending and searching) and the rx bench with the logic idle are listed in `signoff/pending`.

The command bench `flow` (`benches/flow.py`) runs `flow/run.sh`, the stock flow for ihp-sg13g2 with CORNERS = slow fast, a 5% derate in `flow/constraints.sdc`, the settings that this kit needs (tracks at 0.48 and 0.42 um, CTS clusters of 8, plain fill) and one core. It then runs the kit's KLayout DRC and antenna decks on the flow's GDS, extracts slow and fast parasitics, and times each corner in its own OpenSTA run with only that corner's Liberty. `make logic` runs both benches. The figures below are from run N.

| figure | value | limit |
|---|---|---|
| logic.failures, logic.reset_unknowns | 0, 0 | 0 |
| routing and kit DRC violations | 0 | 0 |
| antenna violations (flow and kit deck) | 0 | 0 |
| setup slack, slow / fast | 13.22 / 14.11 ns | at least 0 |
| hold slack, slow / fast | 0.48 / 0.20 ns | at least 0 |
| clock-gate enable setup and hold, slow | 21.07 / 0.87 ns | |
| cells (without fill), area | 292, 4,723 um2 | |

## Using it

```
make sim     # main job: the whole exchange (downlink word, then uplink word) at the typical corner
make test    # the whole of CI: installs, rebuilds the generated files, signs off and runs the unit tests
```

`make sim` installs the Python packages of `requirements.txt`, builds the drawn blocks' GDS and then runs the system bench at tt, because the bench simulates the drawn blocks extracted and a fresh clone holds no GDS. On a fresh clone of commit 7d85e64 with an empty HOME it took 12.1 minutes (11.7 CPU-minutes of user time), most of it the system bench on one core, with a few short comparator runs sharing the machine. It ends with every row of the system bench met at tt, and no bit errors either way. The layouts are built one after another, and `make -j sim` builds them at once.

`make test` runs `bash .ci/run`, which builds the drawn blocks and runs the rule checks on them side by side, then signs off every configuration in `signoff/` that is not a limits file at the same time (the top on every core, each block configuration on one), prints each log whole in a fixed order, and runs the unit tests. Each planted fault rebuilds only the block its patch touches, and each block draws its PCells in one KLayout run. Run O, the last, on a clean clone of commit ddbe97b, took 35.0 minutes on 8 cores and 214 CPU-minutes (user time, 12,850 s, and 85 s of system time), with nothing else on the machine; its sign-off ends as run N's did, and run N (commit d68795c) took 38.2 minutes and 227 CPU-minutes. That misses both the 30-minute aim and the 120 CPU-minutes, so ci_time stays in `signoff/pending`. Run M (commit 1948b7c, before the frame logic) took 22.3 minutes and 142 CPU-minutes. Most of the rise is the logic's gate netlist on transistors: 2,546 more of the kit's PSP devices in the domain bench (about 23 CPU-minutes over its three corners) and in the powerdown bench (about 27, where it took a few before), in runs of the same decks outside CI. In run N the domain bench's three runs started 23 minutes in, after the downlink's 19 runs and the other benches. On 2 cores run O's 214 CPU-minutes alone take 107 minutes, at the edge of CI's 120. In run L the 19 downlink runs of 137 us took about 58 CPU-minutes, the startup bench 24 and the system bench 23, and a profile of the downlink deck puts 72 % of the time in the kit's PSP model. `doc/ci-time.md` shows that no step or solver change moved a figure by more than a tenth of its margin, and records what was tried and left. The downlink, system, uplink, supply and startup benches use the KLU solver, the downlink, system and supply benches at reltol 1e-3, and the bench comments record what each change moved. `make layout`, `make layout-png` and `make rules` build, picture and measure the drawn blocks, `make crossings` runs the shortest bench of each block at the crossings of the ranges (about an hour, outside CI), `make sweep-depth` and `make sweep-ber` run the long sweeps, `make datasheet RUN=...` remakes the datasheet's rows and plots from a signoff run in build/signoff, `make gmid` remakes the gm/ID tables, `make gates` remakes the logic's gate netlist, `make logic` runs the logic's Icarus bench and the flow, `make link` prints the link figures that the benches use, and `make unit` runs the unit tests alone.

The project needs:

- `signoff`, the project's sign-off, which runs every bench at every corner and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy, scipy, pytest, matplotlib and gdstk (`requirements.txt`), and KLayout with its Python module (`$PYTHON_EXE`) for the PCells, the pictures, the rule script and the kit's antenna deck.

## Documents

- `doc/datasheet.md` is the datasheet: pins and supplies, frame timing, devices, every row at every corner, curves and the model.
- `doc/design_review.rst` keeps the faults found in the plan, with their fixes and covering benches.
- `doc/failures/` has a short note for each design failure met, with its cause and fix.
- `doc/crossings.md` records the run at the crossings of the specification's ranges.
