# dunlink datasheet

dunlink is the uplink load modulator and downlink ASK receiver of an implanted neural recorder, placed beside the power-receiver PMIC on IHP SG13G2. For the uplink, a 4-bit split-half cap_cmim bank detunes the 13.56 MHz secondary tank, so the reader sees a step of at least 5% in its coil current while the link keeps at least 65% efficiency. For the downlink, a source-follower envelope detector and a hysteretic comparator slice the reader's 20% ASK at 250 kb/s into rx_data.

Every block is transistors on the kit's hv devices, and all five blocks are drawn and extracted. Unless a figure names another source, it comes from run N, `bash .ci/run` on a clean clone of commit d68795c with an empty HOME and nothing else running. Figures come from signoff runs at three corners (tt at 1.2 V, 3.3 V and 27 C, ss_cold at 1.08 V, 3.0 V and -20 C, ff_hot at 1.32 V, 3.6 V and 85 C), from the Python model, and from sweeps outside CI.

## Block diagram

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

| block | contents |
|---|---|
| dunlink_bank | 15 units a half, each a 0.6 pF cap_cmim in series with a grounded hv NMOS, binary weighted 1, 2, 4, 8 |
| dunlink_lsdrv | one a bit: en AND data AND code on VDDL, a latching level shifter and a two-stage driver on a rail one threshold below VDDH, and a gate edge network; each bit's line cap sits beside it in the top |
| dunlink_envdet | capacitively coupled hv source followers into a 1 pF hold, a 50 kohm and 1.5 pF filter to env, and ref averaged from env through 1.5 Mohm; boost followers, sinks and three of the four gate-bias units on only during the pre-charge |
| dunlink_comp | hv PMOS input pair on a 2.4 uA tail into a mirror load with a 650 kohm gain resistor, a second stage and a decision inverter that steers 75 nA into one side of the pair for hysteresis, VDDL output stage |
| dunlink_bias | hv beta multiplier with an rppd resistor, start-up with a hold cap, enable shifter and a local ready timer |

The whole receive path draws 9.67 uA at tt with a 2 V carrier: 3.27 uA in the reference (with the detector's 1 uA gate bias copy), 1.09 uA in the detector, 5.31 uA in the comparator (its 1.2 uA bias input included) and 2 nA in the four drivers.

## Pins and supplies

| pin | domain | direction | function |
|---|---|---|---|
| tank_p, tank_n | tank | inout | secondary tank nodes, each swinging about ground |
| vddl | 1.08 to 1.32 V | supply | pin logic, shifter inputs, rx_data output stage |
| vddh | 3.0 to 3.6 V | supply | switch drivers, detector, comparator core, reference |
| vss | 0 V | supply | ground and substrate |
| en | VDDL | in | 1 enables the receive path, 0 is power-down with every switch open |
| code0 to code3 | VDDL | in | modulation depth, binary, code 0 adds nothing |
| data | VDDL | in | uplink bit, 1 closes the units selected by code |
| rx_data | VDDL | out | sliced envelope, 1 above the slicing reference, 0 in power-down |

rx_data is not valid while data toggles, because the receiver then slices the tank's own load modulation. It is also undefined during the idle carrier and the first preamble bits, where the comparator's offset and hysteresis set its level.

## Frame timing

| event | time |
|---|---|
| en to ready (inside the block) | 1.9 us (ff_hot) to 3.3 us (ss_cold) |
| en to reference within 2% and the comparator resolving 50 mV | 2.34 us at worst (ss_cold, both supplies high) |
| idle carrier after en | 10 us |
| preamble | 14 zeros, 56 us, which settle ref |
| start bit | one 1, 4 us |
| word | 16 bits, MSB first, 64 us |
| decoder latency from the tank envelope's edge | 0.34 us at worst (ss_cold, 1 V), of 0.5 us allowed |

Manchester coding follows IEEE 802.3 (a 1 rises at mid-bit) in both directions at 250 kb/s. On the downlink, the low half-bit carries 0.8 of the full carrier. On the uplink, data carries the coded word and a 1 on data closes the units that code selects, so the reader sees its coil current step with every level of data. The decoder (`benches/manchester.py`) aligns on the start bit from rx_data alone, as the first rising edge after a whole-bit low that ends a run of preamble half-bits. It reads each half-bit at its middle, and a bit is an error unless both halves match it. A start-bit edge more than 0.5 us behind the tank envelope's own edge fails the whole word.

## Devices and supplies

- **hv devices throughout.** Every transistor is sg13_hv_nmos or sg13_hv_pmos, the VDDL gating and shifter inputs included. At 1.08 V they switch with about 0.3 V of overdrive, and they leak about a hundred times less than lv devices at 85 C, so power-down reads 2.2 nA at 85 C and the top of both supplies.
- **VDDH above the gate rating.** The kit rates the hv gate at 3.3 V at 27 C, from L = 0.6 um for the NMOS and 0.5 um for the PMOS, while VDDH reaches 3.6 V. The drivers therefore run from a rail one threshold below VDDH, which is also the level that the switch gates approach on their 1 us tail. The uplink bench prints gate_high_v, the lowest gate voltage of the code-8 switches while the step is read, and gate_end_v at the end of that window: 1.78 and 2.19 V at tt, 1.33 and 1.74 V at ss_cold, and 2.27 and 2.64 V at ff_hot. The gates are still rising through the window, so the step is read at a higher Ron than the rail level would give. A closed switch keeps its gate-drain voltage inside the rating while its drain swings below ground. The uplink and system benches read the gate-source and gate-drain voltage of the four drivers' devices and of the bank switches, and the worst is 2.92 V (ff_hot); no bench reads the other hv devices. Those on VDDH in the reference, the detector and the comparator hold the full VDDH across their gate, 3.6 V at the top of the range. While en is low and through the pre-charge, the detector's boost-gate switches (xmbgate_p and xmbgate_n) hold their gate at VDDH while their channel follows a divider node below ground, so with a 3 V carrier they fail the kit's 3.3 V gate rating.
- **Open switches.** An open drain swings with its tank node through the unit cap, about the charge left when the switch opened. The gate edge network holds each opening switch in the channel for about 1 us, so the drain clamps near ground while the tank recovers. An open drain then peaks at 2.89 V (ss_cold), under the 3.3 V rating, and never falls below -0.22 V (ff_hot), so no drain junction injects into the substrate.
- **Switch size.** Each switch is 6 um wide in two fingers at L = 0.6 um, sized for 425 ohm at 2.05 V of gate, the rail level at ss_cold when the drivers were sized. The model bench reads 384 ohm closed at tt. Against the 19.4 kohm of the 0.606 pF unit at 13.56 MHz that keeps a closed unit's Q near 50. In the model at k = 0.17, with the unit that the model bench read at tt, the closed switches cost 0.7 points of efficiency at code 8 and 1.2 at code 15 against ideal switches, and none at code 0. The open switch adds 8.5 fF from drain to ground, so an open unit is 8.4 fF across its node, and code 0 hardly loads the tank. A wider switch would lower Ron further but add to the gate line, which the edge network must slow.
- **cap_cmim** is used for the bank units, the detector's coupling dividers, the hold and filter caps, the driver rail decaps and the gate line caps. It has the best matching and the lowest parasitic to substrate of the kit's capacitors, and the bank's step rests on its ratio.
- **rppd and rhigh.** rppd sets the beta multiplier's current (78 kohm) and forms the detector's filter (50 kohm) and reference averaging (50 kohm and 1.5 Mohm). rhigh gives the detector's gate bias (250 kohm each) and the 2.5 Mohm of each gate edge network, where its 1360 ohm a square keeps the resistors short.

## Operating figures

Each row gives the worst figure at each corner, its limit, and the least margin over the corners. A row marked (stretch) gates nothing. "From" names the blocks that the row's bench holds extracted and those it holds as schematics. The top keeps its estimated wire loads between the blocks, and signoff labels a deck with any schematic block "on the schematic".

<!-- rows: generated by make datasheet (tools/datasheet.py); do not edit by hand -->
Figures of run N, bash .ci/run on a clean clone of commit d68795c with an empty HOME and nothing else running.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Least margin | From |
|---|---|---|---|---|---|---|---|
| uplink_step | ≥ 5 | % | 7.725 | 9.104 | 6.501 | 1.501 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| link_efficiency | ≥ 65 | % | 86.98 | 87.05 | 86.86 | 21.86 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| off_drain_peak | ≤ 3.3 | V | 2.868 | 2.891 | 2.842 | 0.4093 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| downlink_decode | ≤ 0 |  | 0 | 0 | 0 | 0 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| downlink_decode_mismatch | ≤ 0 |  | 0 |  |  | 0 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| envelope_step | ≥ 50 | mV | 58.18 | 59.45 | 55.79 | 5.793 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| comparator_hysteresis | ≤ 25 | mV | 9.3 | 8.15 | 10.95 | 14.05 | transistors; extracted bias, comp |
| comparator_trip_mismatch | ≤ 25 | mV | 9.875 |  |  | 15.12 | transistors; extracted bias, comp |
| enable_time | ≤ 5 | us | 1.677 | 1.879 | 3.882 | 1.118 | transistors; extracted bias, comp, envdet |
| enable_time_goal (stretch) | ≤ 2 | us | 1.677 | 1.879 | 3.882 | missed by 1.882 | transistors; extracted bias, comp, envdet |
| reference_startup | ≥ 0.98 and ≤ 1.02 |  | 1 | 1 | 1 | 0.02 | transistors; extracted bias, comp, envdet |
| reference_stability | ≤ 0.9 |  | 0.5557 | 0.5589 | 0.5558 | 0.3411 | transistors; extracted bias, comp, envdet |
| powerdown_current | ≤ 100 | nA | 2.054 | 2.003 | 2.774 | 97.23 | transistors; extracted bank, bias, comp, envdet, lsdrv; schematic domain, logic_gates |
| rx_current | ≤ 40 | uA | 9.67 |  |  | 30.33 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| main_function_typical | ≤ 0 |  | 0 |  |  | 0 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| main_function | ≤ 0 |  | 0 | 0 | 0 | 0 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| main_step_typical | ≥ 5 | % | 7.877 |  |  | 2.877 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| main_step | ≥ 5 | % | 7.877 | 9.198 | 6.659 | 1.659 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| model_depth | ≤ 1 |  | 0.1804 |  |  | 0.8196 | model; extracted bank, lsdrv |
| model_ber_goal (stretch) | ≤ 1e-06 |  | 0 | 0 | 0 | 1.00e-06 | model; extracted bias, comp, envdet |
| logic_bench | ≤ 0 |  | 0 |  |  | 0 | RTL in Icarus |
| logic_reset | ≤ 0 |  | 0 |  |  | 0 | RTL in Icarus |
| logic_route | ≤ 0 |  | 0 |  |  | 0 | stock flow and OpenSTA |
| logic_antenna | ≤ 0 |  | 0 |  |  | 0 | stock flow and OpenSTA |
| logic_setup_slow | ≥ 0 | ns | 13.22 |  |  | 13.22 | stock flow and OpenSTA |
| logic_hold_slow | ≥ 0 | ns | 0.477 |  |  | 0.477 | stock flow and OpenSTA |
| logic_setup_fast | ≥ 0 | ns | 14.11 |  |  | 14.11 | stock flow and OpenSTA |
| logic_hold_fast | ≥ 0 | ns | 0.195 |  |  | 0.195 | stock flow and OpenSTA |
| hv_gate_uplink | ≤ 3.6 | V | 2.708 | 2.634 | 2.923 | 0.6772 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| hv_gate_system | ≤ 3.6 | V | 2.65 | 2.136 | 2.906 | 0.6938 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| open_drain_low_uplink | ≥ -0.3 | V | -0.1971 | -0.1917 | -0.219 | 0.08102 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| open_drain_low_system | ≥ -0.3 | V | -0.1371 | -0.1229 | -0.1554 | 0.1446 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| supply_gates_low | ≤ 0.3 | V | 0.1012 |  |  | 0.1988 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| supply_bias_off | ≤ 1 | uA | 0.02778 |  |  | 0.9722 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| envelope_step_margin | ≥ 55 | mV | 58.18 | 59.45 | 55.79 | 0.7927 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| latency_margin | ≤ 0.45 | us | 0.2982 | 0.3399 | 0.2696 | 0.1101 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| rx_current_margin | ≤ 10 | uA | 9.67 |  |  | 0.3303 | transistors; extracted bank, bias, comp, envdet, lsdrv |
| comparator_hysteresis_low | ≥ 4 | mV | 8.221 |  |  | 4.221 | transistors; extracted bias, comp |
| comparator_hysteresis_static | ≥ 4 and ≤ 25 | mV | 9.3 | 8.15 | 10.95 | 4.15 | transistors; extracted bias, comp |
| comparator_hysteresis_static_3v | ≥ 4 and ≤ 25 | mV | 9.3 | 8.15 | 10.95 | 4.15 | transistors; extracted bias, comp |
| comparator_delay | ≤ 120 | ns | 82.06 | 92.17 | 77.41 | 27.83 | transistors; extracted bias, comp |
| comparator_input_current | ≤ 1 | nA | 4.66e-06 | 3.55e-06 | 0.007201 | 0.9928 | transistors; extracted bias, comp |
| enable_time_margin | ≤ 4.5 | us | 1.677 | 1.879 | 3.882 | 0.6177 | transistors; extracted bias, comp, envdet |
| enable_time_mismatch | ≤ 4.5 | us | 1.894 |  |  | 2.606 | transistors; extracted bias, comp, envdet |
| enable_time_fast_hot_low | ≤ 5 | us |  |  | 1.35 | 3.65 | transistors; extracted bias, comp, envdet |
| enable_time_slow_hot_low | ≤ 5 | us |  | 1.636 |  | 3.364 | transistors; extracted bias, comp, envdet |
| enable_time_slow_cold_high | ≤ 5 | us |  | 2.429 |  | 2.571 | transistors; extracted bias, comp, envdet |
| domain_reset_release | ≤ 0.5 | us | 0.1169 | 0.2193 | 0.08267 | 0.2807 | transistors; schematic domain, logic_gates |
| domain_code_after_power_up | ≤ 0 |  | 0 | 0 | 0 | 0 | transistors; schematic domain, logic_gates |
| domain_line_after_power_up | ≤ 0 |  | 0 | 0 | 0 | 0 | transistors; schematic domain, logic_gates |
| domain_droop | ≤ 50 | mV |  |  |  | not measured | transistors; schematic domain, logic_gates |
| domain_logic_send_current | ≤ 15 | uA |  |  |  | not measured | transistors; schematic domain, logic_gates |
| domain_logic_search_current | ≤ 15 | uA |  |  |  | not measured | transistors; schematic domain, logic_gates |
| bank_step | ≥ 5 | % | 7.725 | 9.003 | 6.543 | 1.543 | transistors; extracted bank; schematic lsdrv |
| bias_settle | ≤ 5 | us | 0.6722 | 0.77 | 0.5727 | 4.23 | transistors; extracted bias |
| comp_hysteresis | ≤ 25 | mV | 9.05 | 8.55 | 9.85 | 15.15 | transistors; extracted comp |
| envdet_step | ≥ 50 | mV | 59.83 | 60.9 | 57.94 | 7.938 | transistors; extracted envdet |
| lsdrv_rise | ≤ 500 | ns | 141.6 | 452 | 73.64 | 47.99 | transistors; extracted lsdrv |
<!-- end of generated rows -->

### Comparator

The comparator's trip points come from DC sweeps in both directions with the comparator and the reference extracted, at the ref level of a 1 V tank (0.58 V) and of a 3 V tank (1.2 V), relative to zero differential input. The delay is from an input step 20 mV past a trip point to rx_data at half VDDL. Each decision kicks ref through the comparator's input capacitance. The downlink bench prints ref's largest step at a decision (ref_kick_mv), which reads 0.14 to 0.82 mV in run I and decays with ref's 15 us.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rising trip, 0.58 V / 1.2 V | 3.13 / 3.18 mV | 2.63 / 2.68 mV | 3.93 / 3.98 mV |
| falling trip, 0.58 V / 1.2 V | -6.18 / -6.13 mV | -5.53 / -5.48 mV | -7.03 / -6.98 mV |
| delay, rising / falling | 82 / 72 ns | 92 / 87 ns | 77 / 64 ns |
| DC current into inp or inn | 5 fA | 4 fA | 7 pA |

Over 30 mismatch samples at tt the hysteresis less three sigma is 8.22 mV, and the largest trip excursion is 9.9 mV.

## Curves

![depth against code](depth_vs_code.png)

Depth against code at k = 0.04, 0.08 and 0.17 at a 3 V tank and tt: the model as lines, the extracted bank in a transient as points (`make sweep-depth`, doc/sweeps/depth.csv).

![downlink at 1 V](downlink_1v.png)

The downlink word at a 1 V tank, k = 0.04 and tt: tank, env and ref at the comparator, and rx_data.

![uplink word](uplink_word.png)

The primary current through the uplink word of the whole exchange at k = 0.17 and tt, code 8.

![bit-error rate against k](ber_vs_k.png)

The model's bit-error estimate against k, with the reader's drive set for a 1 V tank at k = 0.04 (`make sweep-ber`, doc/sweeps/ber.csv).

![the drawn bank](bank_layout.png)

The drawn bank, 290.3 x 175.6 um, with its ring of dummy units.

![the drawn detector](envdet_layout.png)

The drawn detector, 101.0 x 167.6 um, with the tank_n half reflected from the tank_p half and the cap array above.

![the drawn comparator](comp_layout.png)

The drawn comparator, 60.2 x 86.7 um, with its input pair and mirror loads in ABBA rows with dummies and the ibias cap over the PMOS row.

![the drawn driver](lsdrv_layout.png)

The drawn driver, 60.4 x 53.7 um, one for each bit, with the level shifter's asymmetry drawn as designed.

![the drawn reference](bias_layout.png)

The drawn reference, 78.6 x 23.4 um, with the 1:4 pair in one common-centroid row.

## The model

`model/dunlink_model.py` solves the link at 13.56 MHz as phasors. The primary is the 50 ohm source, the 4.165 ohm coil loss (Q = 90), the 4.4 uH coil and the 31.31 pF tuning cap, and the secondary reflects into it as (omega M)^2 over its own impedance. The secondary is the coil with its loss in series with the tank, which is C2, the 2178 ohm load, the rest of the top, and the bank. The bank is one branch a half per unit: the unit cap with its series resistance in series with the switch, which is Ron when closed and its off capacitance and loss when open, and a fixed part per half that holds the wiring and dummies. Depth is the primary current at a code over that at code 0, and efficiency is the load power over the power delivered to the primary, so coil, switch and capacitor loss all count.

The model bench (`benches/model.py`) takes the unit from the extracted bank at the corner of the run. It drives the tank and one unit's drain in AC at 13.56 MHz, with the real drivers holding code 0 and then code 15, and solves the cap and switch from the drain's impedance and the drain's share of the tank. The fixed part is what the measured code-0 admittance leaves. The same bench then runs the extracted bank in the link through codes 0 to 15 in one transient (code 0 for 5 us from rest, then 2.5 us a code), and compares the two on depth at every code. The worst error over codes 1 to 15 was 17% of its allowance at tt in run F (code 4, 2.66% in the model against 2.73% on transistors). The transistor reads slightly high because an open drain rectifies the tank swing and sits reverse-biased, where its junction is smaller than at the operating point of the AC run.

The downlink part gives the envelope step at the comparator against the tank amplitude, from detector runs at 1, 2 and 3 V, and the tank amplitude against k from the link equations. The bit-error estimate takes the margin as half the step, less the untrimmed offset at three sigma (from a fixed-seed mismatch run of 30 samples of the comparator) and half the hysteresis. It counts 2 x bandwidth x bit time independent noise samples in a bit, each with the Gaussian probability of passing the margin. The noise comes from .noise of the detector and the comparator at their operating point, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise figure is therefore an estimate, and so is the bit-error rate.

The model_ber bench refers the detector's and the comparator's .noise spectra to the comparator's input and adds their powers. It reads the offset as |mean| + 3 sigma of the 30 samples and the hysteresis from the sample without mismatch. A check in the same run shows that a lone rppd and a lone rhigh make 1.00 times 4kTR of noise, so the kit's poly resistors are not silent in .noise. In run L at a 1 V tank and k = 0.04 it gave these figures:

| corner | envelope step (env - ref) | noise | offset sigma | hysteresis | margin | log10 bit-error rate |
|---|---|---|---|---|---|---|
| tt | 55.6 mV | 229 uV | 2.21 mV | 9.32 mV | 15.5 mV | -993 |
| ss_cold | 57.1 mV | 190 uV | 2.17 mV | 8.16 mV | 17.0 mV | -1738 |
| ff_hot | 53.4 mV | 291 uV | 2.27 mV | 10.94 mV | 13.4 mV | -458 |

The rate underflows to 0 in floating point, so the bench prints it in decades as well. A margin of about 45 sigma at ff_hot means that the slicer's errors come from the offset and hysteresis budget and from interference, never from thermal noise. The comparator's noise is taken just past its rising trip point, where its output can only be high, because the rebuilt comparator has no balance point between its trips.

## Frame logic

The frame logic (a Manchester encoder for the uplink and a start-up search for the best code, `logic/`) is built and hardened, but the top does not hold it yet, so none of the rows above runs through it. It runs on vddl_sw, a rail switched from VDDL by `cells/dunlink_domain.spice`, which also holds the power-good reset, the isolation of the outputs that leave the macro and the level shifter of hold. The figures below are from run N.

| figure | value |
|---|---|
| logic on the kit's cells, after synthesis | 224 cells, 2,546 transistors, 42 flip-flops and one latch |
| logic through the stock flow, without fill | 292 cells, 4,723 um2 |
| setup slack, slow / fast corner | 13.22 / 14.11 ns |
| hold slack, slow / fast corner | 0.48 / 0.20 ns |
| reset_b released after en | 0.08 us (ff_hot) to 0.22 us (ss_cold) |
| code_used and line 0.5 us after en, from the worst states and after 2 us of en low | equal to code[3:0] and low at every corner |
| powerdown_current with the domain and the logic on transistors, at 85 C and both supplies high | 2.00 nA (ss_cold) to 2.77 nA (ff_hot) |

A bit lasts 54 carrier periods. With send high, the encoder samples data at each rise of bit_clock, and the PMIC launches send from clk's falling edge. The first frame after power-up carries 20 preamble bits for the search. The search's figures in the whole circuit, the timing of bit_clock against the tank, and the logic's current while idle, sending and searching are not measured yet (signoff/pending).

## What is not covered

- No ESD structures are in the block. The tank pins are meant to sit behind the PMIC's own protection.
- No periodic noise analysis, so the detector's noise while it conducts in the carrier's peaks is estimated from its quiescent operating point.
- The crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against transistors) were run once outside CI, and every block met its limits there (`doc/crossings.md`).
- The crossings were run before the receive path was drawn, and the comparator bench was run there again after the comparator was rebuilt.
- CI took 35.0 minutes and 214 CPU-minutes in run O (a clean clone of commit ddbe97b) against the project's aims of 30 minutes and 120 CPU-minutes (ci_time, in signoff/pending).
- The stretch row enable_time_goal is missed at ff_hot (3.88 us) since the detector was drawn again with its ref switch: in one shift of the keying ready rises inside a dip, and ref is released about 45 mV below the idle envelope (doc/failures/enable-time-ff-hot.md).
- ngspice stops at the clock edges of the logic's gate netlist once it is out of reset, so no bench runs the logic on transistors with a running clock (doc/failures/gate-netlist-timestep.md).
