# ngspice stops on the logic's gate netlist

The frame logic's gate netlist (224 kit cells, 2,546 transistors on the kit's PSP model) stopped every transistor-level run that powered it up with "timestep too small", in the domain and rx benches at tt. Two separate causes were found. The runs below are scratch runs at tt, `signoff sim` of the benches or ngspice on copies of the decks it wrote, between commits b10c573 and a4fca14.

## The rail's rise from zero

The runs stopped while vddl_sw rose through about 0.42 V, where the cells' devices begin to conduct. A bisection of the netlist, driven by an ideal 100 ns ramp on its supply, pointed at the kit's tie cell (sg13g2_tiehi), whose inner node is set only by its own diode-connected NMOS. With that cell replaced by a wire the run passed. The RTL now needs no constant: the reset synchroniser's first stage samples reset_b, and the direct-mode latch takes reset_b as its D, both high whenever the stage is out of reset. Synthesis places no tie cell since.

The rise through the domain's header (about 15 V/us) still stopped near 0.42 V at steps of a few ns, and it passes at 0.2 ns. The domain bench bounds its step at 0.2 ns over each power-up and lifts the bound in between. The powerdown bench passed its single power-up at tt without a bound, with the clock stopped.

## Clock edges once the logic runs

With the logic out of reset, the first clock edges stopped ngspice, with the supply held at 1.2 V and reset_b driven by a source, so the domain plays no part. These were run at tt, and none passed the first microsecond:

- gear (reltol 1e-4 and 1e-3), the trapezoidal rule, and backward Euler (maxord 1)
- a step bound of 5, 1, 0.5 and 0.25 ns
- itl4 = 100, gmin = 1e-10, rshunt of 1e10 and 1e11, 1 Gohm or 1 fF from every net of the netlist to ground
- vntol 1e-4 with abstol 1e-9 and chgtol 1e-12
- KLU and the sparse solver, the inputs driven through 1 kohm or 1 ohm, a pulse clock and a smooth tanh clock

A chain of 20 kit flip-flops with a running clock stops under gear as well, and it passes under the trapezoidal rule and backward Euler. The whole netlist stops under every setting above.

## The operating point at ss_cold

With the worst states set by .ic on 19 flip-flops, the domain bench's operating point failed at ss_cold in gmin and source stepping, and ngspice fell back to a transient operating point that drops the .ic, so the run started with the rail empty and no flip-flop in its worst state (code_errors 10). The other 23 flip-flops are now guided to Q low by .nodeset, and the operating point converges at every corner (run N).

## The powerdown bench's en-low

Moving en's fall in the powerdown bench from 15 us to 6 us, to save time, stopped ngspice at en's fall at ss_cold and ff_hot, and 6.02 us passed. The deck keeps 15 us, which passes at every corner in run N.

## What the benches do now

- The domain bench holds clk low. Its power-up checks (reset_b's release, code_used and line) rest on the asynchronous power-good reset and the isolation, which need no clock. The droop of vddl_sw and the logic's current while sending and searching need a running clock, so their rows are listed in signoff/pending.
- The powerdown bench holds the domain and the gate netlist with the clock stopped.
- The rx bench does not hold the logic. The logic idle with clk running is listed in signoff/pending.
