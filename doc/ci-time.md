# CI time

CI (`bash .ci/run`) installs the tools, rebuilds the gm/ID tables and the stimulus, builds and checks the drawn blocks, signs off every configuration in `signoff/` and runs the unit tests. A quiet clean-clone run of commit 0a8bfcd took 49.6 minutes on 8 cores and 202 CPU-minutes. We aim at 30 minutes on 8 cores and 120 CPU-minutes, because a later machine may have only 2 cores and CI has 120 minutes there. Every row, corner and sample stays.

## How CI runs now

- `make -j -O layout` builds the drawn blocks at once, one process a block. Each PCell run has its own temporary folder, and each block its own folder under `build/pcells`.
- `make -j -O -k rules` runs the LU.b and wide-metal script and the kit's antenna deck on every block at once. `-k` checks every block even when one fails.
- Every configuration in `signoff/` that is not a limits file is signed off at the same time, each into `build/signoff/NAME` with its log in `build/ci/NAME.log`. The top configuration gets all cores but one (at least two), and each block configuration one core. The sum is above the core count only while the block configurations run, which takes minutes.
- The logs are printed whole, in the order of the file names, each as soon as it and those before it have ended. A configuration that exits non-zero, because it failed or could not run, fails CI.
- Each block fault rebuilds only the block that its patch touches (`make layout BLOCKS=dunlink_bias`), and bank_tie_origin checks only the bank (`make rules BLOCKS=dunlink_bank`). The comparator's and the driver's faults do the same (`make layout BLOCKS=dunlink_comp`, `BLOCKS=dunlink_lsdrv`).

Measured on the shared machine with the Makefile and configurations of commit 2bb1b85:

| step | before (one block after another) | now |
|---|---|---|
| `make layout` | 154 s wall (one block at a time, timed apart) | 61 s wall, 155 s CPU (`make -j 8 -O layout`) |
| `make rules` | 55 s wall | 29 s wall, 53 s CPU (`make -j 8 -O -k rules`) |
| layout build of a fault | 154 s | bank 7 s, envdet 50 s, bias 57 s (comp and lsdrv not timed apart) |
| `signoff run signoff/dunlink_bank.toml -j 1` | not run | 2.8 minutes wall, 165 s CPU, SIGNOFF PASS, its fault caught in 28 s |
| `signoff run signoff/dunlink_bias.toml -j 1` | not run | 1.2 minutes wall, 63 s CPU, SIGNOFF PASS, its fault caught in 54 s |
| `signoff run signoff/dunlink_envdet.toml -j 1` | not run | 1.5 minutes wall, 80 s CPU, SIGNOFF PASS, its fault caught in 60 s |

## The system bench

The system bench runs the downlink word and then the uplink word in one transient of 205 us. Its 1 ns bound is needed only over the uplink word, where the step of the primary current is read. The downlink half prints bit errors, latency and margins, and of these only bit_errors has a row on this bench (hv_gate_system takes the largest stress over the whole run).

ngspice 45 has no piecewise bound in `.tran`, but it reads the variable nostepsizelimit and the options again when a stopped transient is resumed. The bench therefore runs to the end of the downlink frame (136 us) with nostepsizelimit set and trtol at 1, stops, deletes the stop, unsets the variable, sets trtol back to 7 and resumes. The first part runs on the truncation error alone, at about 3.5 ns a step. The same transient then goes on at the 1 ns of tstep, 4 us before the uplink word, so no state is carried by hand. With trtol left at 7 the first part took about 8.5 ns a step and moved the latency by 16 ns, which is why it is tightened.

Figures of `signoff sim signoff/dunlink.toml system --corner tt -j 1`, before (commit 4c7df58, run `build/runs/system_tt_old`) and after (the deck of commit 8f6a337, run `build/runs/system_tt_trtol1`, and the same figures again from `make sim` on a fresh clone of 8f6a337):

| figure | row, limit | before | after | change | a tenth of the margin |
|---|---|---|---|---|---|
| bit_errors | main_function, at most 0 | 0 | 0 | 0 | 0 |
| step_pct | main_step, at least 5 % | 7.87498 | 7.87498 | 0 | 0.29 |
| hv_vgs_max_v | hv_gate_system, at most 3.6 V | 2.64191 | 2.64191 | 0 | 0.096 |
| off_drain_min_v | open_drain_low_system, at least -0.3 V | -0.140664 | -0.140664 | 0 | 0.016 |
| uplink_errors, downlink_errors | none | 0, 0 | 0, 0 | 0 | |
| tank_measured_vpk | none | 1.9976 | 2.0000 | +0.0024 | |
| latency_us | none here (latency_margin, at most 0.45 us, on the downlink bench) | 0.26751 | 0.26984 | +0.0023 | 0.018 |
| reader_latency_us | none | 0.43518 | 0.43791 | +0.0027 | |
| margin_mv | none | 56.943 | 56.914 | -0.029 | |
| env_step_mv | none here (envelope_step_margin, at least 55 mV, on the downlink bench) | 124.52 | 124.46 | -0.06 | 7.0 |
| CPU | | 811 s | 461 s | -43 % | |

Every figure of the uplink word is equal to six digits. The tightest corner of main_step is ff_hot, where we ran the old deck through a scratch configuration with the same corners and cells (`build/runs/system_ff_hot_old`) against the new one (`build/runs/system_ff_hot_new`):

| figure | row, limit | before | after | change | a tenth of the margin |
|---|---|---|---|---|---|
| bit_errors | main_function, at most 0 | 0 | 0 | 0 | 0 |
| step_pct | main_step, at least 5 % | 6.65878 | 6.65878 | 0 | 0.17 |
| hv_vgs_max_v | hv_gate_system, at most 3.6 V | 2.89776 | 2.89776 | 0 | 0.070 |
| off_drain_min_v | open_drain_low_system, at least -0.3 V | -0.152344 | -0.152344 | 0 | 0.015 |
| tank_measured_vpk | none | 1.99643 | 1.99833 | +0.0019 | |
| latency_us | none here | 0.226044 | 0.225264 | -0.0008 | 0.022 |
| reader_latency_us | none | 0.393683 | 0.397176 | +0.0035 | |
| margin_mv | none | 55.3295 | 55.314 | -0.016 | |
| env_step_mv | none here | 121.286 | 121.486 | +0.20 | 6.6 |
| CPU | | 845 s | 497 s | -41 % | |

## Other benches

The powerdown bench averages leakage from 45 to 65 us after the carrier has gone. Its 5 ns bound now ends 2 us after the carrier is ramped off, and the truncation error sets the step from there. `signoff sim signoff/dunlink.toml powerdown` moved idd_na from 1.791 to 1.763 nA at tt and from 2.172 to 2.164 nA at ff_hot (limit 100 nA), and cut the CPU from 99 to 75 s and from 88 to 54 s.

The supply bench was tried with the truncation error alone (scratch run `build/runs/supply_tt_lte`) and left as it was, because the 3 V carrier keeps the step near its 2.5 ns bound anyway: gate_max_v and iddh_ua were unchanged and the CPU was 112 s against 109 s.

The startup bench was tried with the same truncation-error control (trtol 1, scratch run `build/runs/startup_tt_trtol1`) and left as it was. It saved no CPU, and enable_us moved from 1.498 to 1.394 us at tt, because the first followed excursion moved by one 0.1 us step of the keying grid. The figure sits on that grid, so any change of the step must be proven at every corner.

CPU of each bench at tt, one `signoff sim signoff/dunlink.toml BENCH --corner tt -j 1 --samples 0` at a time (at most two at once on the shared machine, commits 2bb1b85 to 05903c0), and the runs that signoff/dunlink.toml makes of it:

| bench | CPU a run at tt | runs | CPU-minutes before | CPU-minutes now |
|---|---|---|---|---|
| downlink | 181 s | 19 (9 corner points, 10 samples) | 57.3 | 57.3 |
| system | 811 s, now 461 s (845 and 497 s at ff_hot) | 3 | 40.6 | 23.1 |
| startup | 134 s | 11 | 24.6 | 24.6 |
| uplink | 258 s | 3 | 12.9 | 12.9 |
| supply | 109 s | 5 samples | 9.1 | 9.1 |
| comparator | 10 s | 33 (3 corners, 30 samples) | 5.5 | 5.5 |
| powerdown | 99 s, now 75 s | 3 | 5.0 | 3.5 |
| model_ber | 81 s | 3 | 4.1 | 4.1 |
| model | 177 s | 1 | 3.0 | 3.0 |
| rx | 73 s | 1 | 1.2 | 1.2 |
| refstart | 14 s | 3 | 0.7 | 0.7 |
| refloop | 4 s | 3 | 0.2 | 0.2 |
| sum | | 88 | 164 | 145 |

In a 25 us cut of the downlink deck at tt, 84% of the time went to loading the matrix, and the four idle bit drivers (80 transistors) took 31% of it: 33.7 s with them and 23.2 s with each gate tied to vss through 1 kohm. Holding the drivers' idle output (the 2.5 Mohm rhigh and the line cap) in place of the drivers would save about 18 CPU-minutes over the 19 downlink runs. It was not done, because the drawn driver may change that output network.

## Estimate

We did not run the whole CI, so these figures are estimates from the tables above and from the record of the run at commit 0a8bfcd.

- CPU: the system bench saves about 17.5 CPU-minutes over its three runs and the powerdown bench about 1.5. The six fault builds took 154 s each and now take 332 s together (bank twice, envdet, bias twice, and the comparator's full build), about 10 CPU-minutes less. From 202 that leaves about 173 CPU-minutes.
- Wall on 8 cores: about 3 minutes before sign-off (install, tables, `make -j layout`, `make -j rules`), then about 170 CPU-minutes of sign-off on 8 cores, which is about 21 minutes if the cores stay busy. The longest single run, the system bench at ss_cold, should now take about 8 minutes (its 13 minutes scaled as at tt and ff_hot), so it must not start last. We expect 25 to 28 minutes.
- Wall on 2 cores: about 90 minutes, inside CI's 120.

The aim of 30 minutes on 8 cores should be met. The aim of 120 CPU-minutes is not: about 50 CPU-minutes remain, and the downlink bench (57), the startup bench (25) and the system bench (23) hold most of the CPU. Holding the idle drivers' output in place of the drivers in the downlink bench would bring the estimate to about 155.

## Not run

The whole CI and a whole `signoff run` of signoff/dunlink.toml were not run. The block configurations of the bank, the detector and the reference were signed off alone (table above), and their faults were caught with the new builds. The comparator's configuration was not run.

The two faults of signoff/dunlink.toml were started with `signoff run signoff/dunlink.toml --only faults -j 2` (`build/runs/cfg_top_faults`). Each fault copy rebuilt only its block and failed its row: model_depth read 2.04 at tt against at most 1 under bank_wiring, and reference_startup fell outside 0.98 to 1.02 at every corner under bias_startup_open. The run was then stopped in its clean pass, which simulates every row of the configuration, so that run gave no verdict on the faults check.

The bench CPU figures come from a machine that three other workers shared.

## Measured

Run I, `bash .ci/run` on a clean clone of commit aead2d1 with an empty HOME and nothing else running, ended green in 28.8 minutes and 167 CPU-minutes of user time, with the rebuilt comparator, the drawn driver and all five blocks extracted. Run J of commit dbefe5f gave the same figures in 28.6 minutes and 162 CPU-minutes, and run K of commit 51d928c the same figures in 31.0 minutes and 180 CPU-minutes. The 30 minutes are met in two of the three runs, and the 120 CPU-minutes in none. From the run folders of run I, the downlink runs took about 63 CPU-minutes, startup 25, system 24, uplink 15, supply 8.5 and the comparator's 33 runs 7.7.
