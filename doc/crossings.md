# Crossings of the ranges

The three corners of the specification move process, supplies, temperature and passives together. We also run the shortest bench of each block once at the points where the ranges cross the other way, so that a block that only works because its corners pull together shows up. These runs are not part of CI. `make crossings` runs them from the configuration in `crossings/`, one bench at a time, and leaves each log in `build/crossings/`.

| crossing | devices | temperature | VDDL | VDDH | resistors and capacitors |
|---|---|---|---|---|---|
| ff_hot_low | ff | 85 C | 1.08 V | 3.0 V | typical |
| ss_hot_low | ss | 85 C | 1.08 V | 3.0 V | typical |
| ss_cold_high | ss | -20 C | 1.32 V | 3.6 V | typical |
| ff_rc_wcs | ff | 27 C | 1.2 V | 3.3 V | wcs |
| ss_rc_bcs | ss | 27 C | 1.2 V | 3.3 V | bcs |

The benches are uplink for the bank and drivers, downlink at a 1 V tank for the detector, comparator for the comparator, and refstart, refloop and startup for the reference. Each figure is one run without mismatch. The configuration lists the drawn blocks with their layouts, so `make crossings` builds them first and simulates them extracted. The runs recorded under Results came before that, from the schematics with estimated wire loads, and the rebuilt comparator's runs below are extracted.

## Results

The receive-path figures below come from `make crossings CROSSING_BENCHES="comparator refstart refloop startup"` at commit 2e479b3, whose circuits are those of commit ef71301. Nothing missed a limit.

| bench | figure | limit | ff_hot_low | ss_hot_low | ss_cold_high | ff_rc_wcs | ss_rc_bcs |
|---|---|---|---|---|---|---|---|
| startup | enable_us | at most 5 us (4.5 us with margin) | 1.52 | 1.54 | 1.96 | 2.13 | 1.46 |
| startup | response_us | | 0.32 | 0.43 | 0.26 | 0.33 | 0.35 |
| refstart | iref_ratio | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| refstart | ready_us | | 2.41 | 2.41 | 3.30 | 3.55 | 2.26 |
| refstart | settle_us | | 1.24 | 1.23 | 1.70 | 1.81 | 1.18 |
| refloop | loop_gain | at most 0.9 | 0.556 | 0.563 | 0.556 | 0.547 | 0.564 |
| comparator | hysteresis_mv | at most 25 mV | 10.7 | 11.7 | 9.0 | 9.4 | 10.5 |
| comparator | trip_excursion_mv | at most 25 mV | 5.4 | 5.9 | 4.5 | 4.7 | 5.4 |
| comparator | delay_ns | | 135 | 149 | 131 | 134 | 129 |
| downlink, 1 V | bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| downlink, 1 V | env_step_mv | at least 50 mV | 55.8 | 55.2 | 57.9 | 58.2 | 55.2 |
| downlink, 1 V | latency_us | at most 0.5 us | 0.40 | 0.42 | 0.37 | 0.43 | 0.34 |
| downlink, 1 V | margin_mv | | 23.6 | 23.3 | 24.6 | 23.8 | 23.9 |
| uplink | step_pct | at least 5 % | 7.64 | 7.76 | 7.50 | 8.78 | 6.39 |
| uplink | efficiency_pct | at least 65 % | 87.1 | 87.1 | 87.2 | 87.2 | 87.1 |
| uplink | off_drain_max_v | at most 3.3 V | 2.89 | 2.88 | 2.90 | 2.91 | 2.87 |
| uplink | off_drain_min_v | at least -0.3 V | -0.224 | -0.222 | -0.187 | -0.199 | -0.220 |
| uplink | hv_vgs_max_v | at most 3.6 V | 2.78 | 2.75 | 2.71 | 2.73 | 2.75 |

The comparator's trip excursion here is its nominal value. The row on it holds 30 mismatch samples at tt, which these runs do not repeat.

The comparator rows of the table above belong to the first comparator, whose hysteresis came from cross-coupled loads. The rebuilt comparator, with its static hysteresis, was run once more at the five crossings with `signoff sim crossings/crossings.toml comparator --corner X -j 1`. The configuration now lists every drawn block with its layout, so these runs hold the comparator and the reference extracted, with the circuits and layouts of commit aead2d1 (run I). Nothing missed a limit of the comparator's rows.

| figure | limit | ff_hot_low | ss_hot_low | ss_cold_high | ff_rc_wcs | ss_rc_bcs |
|---|---|---|---|---|---|---|
| hysteresis_mv (ref of a 1 V tank) | 4 to 25 mV | 10.35 | 10.90 | 8.70 | 8.70 | 10.05 |
| hysteresis_3v_mv (ref of a 3 V tank) | 4 to 25 mV | 10.35 | 10.90 | 8.65 | 8.70 | 10.10 |
| trip_rise_mv | | 4.3 | 4.4 | 2.4 | 3.3 | 2.8 |
| trip_fall_mv | | -6.0 | -6.5 | -6.3 | -5.4 | -7.2 |
| trip_excursion_mv | at most 25 mV | 6.0 | 6.5 | 6.3 | 5.4 | 7.2 |
| delay_ns | at most 120 ns | 82 | 89 | 81 | 88 | 76 |
| iin_na | at most 1 nA | under 0.01 | under 0.01 | under 0.01 | under 0.01 | under 0.01 |

An earlier run of the same comparator at commit e02c50d held it as a schematic, before the configuration listed the layouts. Its hysteresis differed by at most 0.1 mV, and its delay read 39 to 47 ns, about half, because the drawn wiring on dn and decide was missing.

The uplink figures come from `signoff sim` of the uplink bench at the same five corners on commit 2352ee4, whose bank and drivers are the final ones. That run took the bank as its schematic, without the drawn gate-line wiring (10 to 68 fF a line, about a tenth of each line's 0.46 pF), so its gate tails are slightly faster and its open-drain figures slightly lower than on the extracted bank. Nothing missed a limit. An earlier try of the uplink bench at ff_hot_low, before the bench was rewritten for the flat bank, stopped on its old probe names.

## Before the fix

The first circuit (commit aad1452) with its own startup bench, which read the enable time on a 1 us grid, gave these figures in scratch runs of that commit:

| point | enable_us |
|---|---|
| ff_hot_low | 3.95 |
| ss_hot_low | the output does not follow the last input steps |
| ss_cold_high | 4.79 |
| ff_hot at 1.08 V and 3.0 V | the output does not follow the last input steps |
| ss_cold at 85 C, 1.08 V and 3.0 V | the output does not follow the last input steps |
| ss_cold at 1.32 V and 3.6 V | 5.83 |

The last three points are now rows of the project's configuration (enable_time_fast_hot_low, enable_time_slow_hot_low and enable_time_slow_cold_high), so CI holds them. The cause and the fix are in the note on the reference released on the carrier's level.
