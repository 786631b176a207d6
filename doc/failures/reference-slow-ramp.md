# Reference left at zero current by a slow VDDH ramp

The first clean-clone CI run with every receive block drawn (commit 8862017) failed reference_startup at ss_cold. In the refstart bench's slow power-up (VDDH ramped over 100 us, en already high) the reference ended at 29 pA into the detector against 3.4 uA after the fast power-up.

The start-up injector xpsup conducts while its gate kick is low, and kick has no path of its own once the block is enabled. In the extracted reference kick followed VDDH at about 0.8 of its level (2.46 V at the end of the ramp), through the wiring and junction capacitance to VDDH and 1.7 fF of coupling to enh. The injector then had about 0.5 V of gate drive, which at -20 C on slow devices lifted the loop to 0.29 V and no further. The same bench had passed on the extracted reference with the earlier detector and comparator, where kick sat near 0.7 of VDDH and the loop crept up to 0.44 V and started. The start-up rested on a few hundred mV of margin either way.

We added a 0.1 pF cap_cmim from kick to vss (xckick), about five times kick's own capacitance, so kick stays near ground while VDDH ramps and the injector is fully on until the loop current charges kick. In probe runs of the CI netlists with the cap added, reference_startup read 1.000 at tt, ss_cold and ff_hot with 50 fF or 100 fF, and the fast power-up settled sooner (1.72 us against 2.18 us at ss_cold). With the cap drawn, the refstart bench reads 1.000 at every corner and settles within 0.96 to 1.64 us (runs lead-rs-tt, lead-rs-ss_cold and lead-rs-ff_hot), and the bias configuration still catches its start-up fault at every corner.
