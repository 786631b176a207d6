# Operating point of the top fails on the driver rails

signoff noted that the uplink, downlink, rx and system benches reach their operating point only through ngspice's transient fallback. Dynamic gmin stepping, true gmin stepping and source stepping all fail on the top, and the transient op then finishes.

## Cause

We took the rx deck at tt and ran `.op` on each block alone, every block with its pins at their power-up levels. Each converged, and so did the bank in the link with its gates grounded and the receive path alone in the top. The top failed whenever the four drivers were in it, and the result moved with the order of the netlist lines, which points at an ill-conditioned node and not at a latch that has two solutions.

The node is the driver rail (`rail` in dunlink_lsdrv, one a bit). Its follower carries only the leakage of the idle shifter and driver, so the rail's level is set by a subthreshold current against leakage, and Newton's method sees a near-zero conductance there. A 1 Gohm resistor from each rail to ground, added in a scratch copy only, made the plain `.op` converge at the first try. Placing it on shift_a helped as well, while stack1, stack2, shift_b and drive2 did not.

The state is defined all the same. The transient op puts every rail at 2.435 V at tt and the latches at shift_a high, shift_b low, and the scratch `.op` with the bleed gives 2.419 V and the same latch states.

## Why it stays

A bleed that sets the rail by design would have to exceed the follower's leakage at ff_hot by a wide factor, several nA on each of the four rails, drawn in power-down and while the uplink idles. We left the rails as they are and the transient fallback in place, because the fallback reaches the physical power-up state and no figure depends on the rail's level at t = 0.

Each of these benches reads its figures only after the circuit has settled:

| bench | enable at | figures read from |
|---|---|---|
| uplink | 0.2 us | 1 us (code 0 current, 27 carrier cycles before code 8 at 3 us) |
| downlink | 2 us | 12 us (decoder), after the 10 us power-up of the receiver |
| rx | 1 us | 16 us |
| system | 2 us | 12 us (downlink word) and 140 us (uplink word) |

The uplink's code-0 window opens 0.8 us after enable, but it reads only the tank and the open bank, whose drains and gates start from the same transient op as in every other run, and the rail is recharged by its follower within ns of any gate edge.
