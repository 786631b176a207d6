# CI time

CI (`bash .ci/run`) installs the tools, rebuilds the gm/ID tables and the stimulus, builds and checks the drawn blocks, signs off every configuration in `signoff/` and runs the unit tests. A quiet clean-clone run of commit 0a8bfcd took 49.6 minutes on 8 cores and 202 CPU-minutes. We aim at 30 minutes on 8 cores and 120 CPU-minutes, because a later machine may have only 2 cores and CI has 120 minutes there. Every row, corner and sample stays.

## How CI runs now

- `make -j -O layout` builds the drawn blocks at once, one process a block. Each block draws all its PCells in one KLayout run with a temporary folder of its own, into its own folder under `build/pcells`.
- `make -j -O -k rules` runs the LU.b and wide-metal script and the kit's antenna deck on every block at once. `-k` checks every block even when one fails.
- Every configuration in `signoff/` that is not a limits file is signed off at the same time, each into `build/signoff/NAME` with its log in `build/ci/NAME.log`. The top configuration gets every core (at least two), and each block configuration one core. The sum is above the core count only while the block configurations run, which takes about six minutes, and without the extra core the top would leave one core idle for the rest of its run.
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

## Third attempt

Run L, `bash .ci/run` on a clean clone of commit 12448e7 with an empty HOME and nothing else running, ended green in 22.6 minutes and 142 CPU-minutes of user time (8,515 s, and 62 s of system time), with 182 tests passed. The top configuration's spec check took 1,071 s against 1,519 s in run K. Every figure of every configuration equals run K's, apart from the uplink and supply figures in the tables below. The 30 minutes are met and the 120 CPU-minutes are missed by 22. Run M, the same on a clean clone of commit 1948b7c (documents, bench comments and a layout script change that draws identical GDS), gave every figure equal to run L's in 22.3 minutes and 142 CPU-minutes. Four changes went in:

- The uplink bench runs on the trapezoidal rule at 0.5 ns in place of Gear at 0.25 ns.
- The supply bench runs on the trapezoidal rule at reltol 1e-3 in place of Gear at 1e-4, which rejected nearly a third of its steps.
- Each block draws all its PCells in one KLayout run in place of one run a device. The five GDS files compare identical with KLayout's LayoutDiff. `make -j 8 layout` took 5.0 s and 16 s of CPU against 50 s and 158 s, and the faults of the reference, comparator, detector and driver configurations now take 14 to 25 s against 79 to 117 s in run K.
- The top configuration runs on every core, so no core idles once the block configurations have ended.

Uplink figures, Gear at 0.25 ns (run K) against the trapezoidal rule at 0.5 ns (scratch runs of the deck of run K, then run L, with equal figures):

| figure | row, limit | corner | Gear, 0.25 ns | trapezoidal, 0.5 ns | change | a tenth of the margin |
|---|---|---|---|---|---|---|
| step_pct | uplink_step, at least 5 % | tt | 7.72424 | 7.72483 | +0.0006 | 0.27 |
| | | ss_cold | 9.10378 | 9.10443 | +0.0007 | 0.41 |
| | | ff_hot | 6.50119 | 6.50171 | +0.0005 | 0.15 |
| efficiency_pct | link_efficiency, at least 65 % | worst, ff_hot | 86.859 | 86.864 | +0.005 | 2.2 |
| off_drain_max_v | off_drain_peak, at most 3.3 V | worst, ss_cold | 2.89071 | 2.89069 | -0.00002 | 0.041 |
| off_drain_min_v | open_drain_low_uplink, at least -0.3 V | tt | -0.200084 | -0.197304 | +0.0028 | 0.010 |
| | | ss_cold | -0.190157 | -0.191692 | -0.0015 | 0.011 |
| | | ff_hot | -0.221119 | -0.219364 | +0.0018 | 0.0079 |
| hv_vgs_max_v | hv_gate_uplink, at most 3.6 V | worst, ff_hot | 2.92297 | 2.92279 | -0.0002 | 0.068 |
| CPU at tt | | | 214 s | 150 s | -30 % | |

At 1 ns the trapezoidal rule read step_pct 7.905 at tt, 0.18 point high, from the frequency warping of the two resonators, which is why the bench stays at 0.5 ns.

Supply figures on the five samples at tt, Gear at 1e-4 (run K) against the trapezoidal rule at 1e-3 (scratch runs, then run L):

| figure | row, limit | Gear, 1e-4 | trapezoidal, 1e-3 | largest change | a tenth of the margin |
|---|---|---|---|---|---|
| gate_max_v | supply_gates_low, at most 0.3 V | 0.0998 to 0.1005 | 0.1007 to 0.1014 | +0.0009 | 0.020 |
| iddh_ua | supply_bias_off, at most 1 uA | 0.02727 to 0.02767 | 0.02727 to 0.02766 | -0.00002 | 0.097 |
| tank_vpk | none, 3 V set | 2.973 to 2.977 | 2.994 | +0.021 | |
| CPU of sample 1 | | 91 s | 43 s | -52 % | |

### Tried and left

- Startup on the trapezoidal rule at 1e-3 cut its CPU by 28 %, and Gear at 1e-3 by 16 %. Both moved enable_us by one 0.1 us step of the keying grid at four of the eleven points (up at tt, ff_hot at low supplies and sample 5, down at ss_cold). A reference run, Gear at reltol 1e-5 and 1 ns, read 1.667 us at tt and 1.938 us at ss_cold. Both new settings give 1.67 us at tt, as the reference does, but 1.84 us at ss_cold, one step below it. The worst figure of enable_time_goal (at most 2 us) would then fall from 1.938 to 1.843 us, which is more than a tenth of its margin and on the optimistic side, so the bench stays on Gear at 1e-4.
- A 0.1 mV step in the comparator's DC sweeps in place of 0.05 mV cut its runs from about 11.7 to 9.3 s and moved hysteresis_low from 8.221 to 8.199 mV. The sweep step sets the resolution of every trip point, and the saving is 1.3 CPU-minutes, so it was left at 0.05 mV.
- The system bench's uplink word at 0.5 ns in place of 1 ns read step_pct 6.494 in place of 6.659 at ff_hot (scratch run of the deck of run K), so the 1 ns bound reads main_step 0.17 point high, inside the 0.3 point that the bench's comment gives. main_step still holds with 1.49 points to spare. The run took 692 s in place of about 500 s, which over three corners would add about 10 CPU-minutes and three minutes to the longest run of CI, so the bound stays at 1 ns.
- vntol at 1e-5 and 1e-4, abstol at 1e-10, and reltol at 2e-3 and 5e-3 each left the downlink's Newton iterations at 3.0 a time point (20 us cuts at tt).

### Where the CPU goes

In a 20 us cut of the downlink deck at tt (`perf record`, one thread), 72 % of the time is the kit's PSP model: 53 % in its evaluation, 16 % in the pow, log and exp calls of the C library, nearly all made by the model, and 3.5 % in loading its Jacobian and right-hand side. The matrix load takes 83 % of the analysis time, the KLU factorisation 9 % and the solves 2 %. Every bench of the top holds 253 PSP transistors: 60 in the bank, whose 30 two-finger switches are extracted as one device a finger, 80 in the four drivers, 42 in the detector, 37 in the reference and 34 in the comparator. Each time point takes 3.0 Newton iterations, and the step sits on the bound that each bench's comment justifies.

So the CPU is the number of benches and corners, times their time points, times 253 evaluations of about 4 us each. In run L the 19 downlink runs took about 58 CPU-minutes, startup 24, system 23, uplink 8, the comparator's 33 runs 7, model_ber 5, supply 4, model 3.5 and powerdown 2.6 (from the run folders, so a little high where runs shared a core). The downlink alone runs a 137 us frame that the architecture fixes, at a 3 ns bound that a tenth of envelope_step_margin's 0.85 mV does not let grow (2.5 ns at 1e-4 against 3 ns at 1e-3 moved env_step_mv by up to 0.22 mV). Its 19 runs are set by the locked rows (three corners at three amplitudes, ten samples).

With every row, corner and sample kept, every bench holding five extracted blocks, and no step moved by more than a tenth of a margin, we found no change that takes the remaining 22 CPU-minutes out. The two largest we know of both break one of these: holding the four idle drivers' output in place of the drivers in the downlink bench would save about 18 CPU-minutes, and the startup bench on the trapezoidal rule about 7. ci_time stays in `signoff/pending` after three recorded attempts, with run L's 142 CPU-minutes as its best figure.
