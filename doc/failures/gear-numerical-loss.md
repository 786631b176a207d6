# Gear integration inflates the uplink step

The Gear method adds numerical loss to the two Q = 90 resonators of the link, so a transient reads the code-8 step too high. In scratch decks of the bare link, not kept, with an ideal 2.4 pF step the converged step is 7.0%, while Gear read 9.8% at 2.5 ns steps, 8.0% at 1 ns and 7.1% at 0.25 ns. The trapezoidal rule read 7.3% at 1 ns. The first system bench run at tt, with Gear at 2.5 ns, read 10.2%, and the trapezoidal rule at 1 ns reads 7.98% in run B of the README.

The uplink bench used Gear at 0.25 ns over its short run. The system bench uses the trapezoidal rule at 1 ns and the downlink bench at 3 ns, because their runs are 137 to 205 us long. The block benches keep Gear, which the MOS models need to avoid timestep failures.

The trapezoidal rule has no such loss, but at 1 ns its frequency warping still reads the step high. On the drawn blocks the uplink bench read 7.905% at tt against 7.724% with Gear at 0.25 ns, and 0.5 ns brought it to 7.725% (scratch runs of the deck of run K, recorded in `doc/ci-time.md`). The uplink bench therefore moved to the trapezoidal rule at 0.5 ns, which also takes 30% less CPU. The system bench read main_step 6.659% at ff_hot at 1 ns against 6.494% at 0.5 ns. It stays at 1 ns, inside the 0.3 point its comment gives, because 0.5 ns would add about 10 CPU-minutes to CI.
