# Enable time at ff_hot after the ref switch

Run N gave an enable time of 3.88 us at ff_hot, where run L gave 1.54 us. tt moved from 1.57 to 1.68 us and ss_cold from 1.94 to 1.88 us. Between the two runs the detector was drawn again with the ref switch between the two halves of its slow rppd, and the top ties the switch's input low, so the switch is closed with under 9 kohm in series with the 1.5 Mohm. The other commits between the two runs change no block the startup bench holds, except one that draws the detector's GDS identically from a shared row table.

A step of 2.3 us at one corner only looks like the release of ref falling on the other side of a carrier event, as in the note "Reference released on the carrier's level", and not like a slower settling. In run N at ff_hot the reference current settles by 1.16 us, and the figure comes from the output instead: over the 20 shifts of the keying, it follows every step only from 3.51 us, with 0.38 us of response. Reading the 20 runs' output edges shows one late miss. With the keying shifted by 1.9 us, rx_data falls 0.485 us after the dip that starts 3.41 us after en, against the 0.45 us allowed, and the enable time then starts at the next step. Every other shift follows every step from 1.01 us after en. So the figure rests on one response that is 35 ns slow.

A rerun of that shift alone at ff_hot, from the run's own deck with env, ref and ready saved, shows the cause. ready rises about 2.0 us after en, inside the dip that runs from 1.4 to 1.9 us after en, so ref is released near the dip's level (577 mV against an idle envelope of about 622 mV). It climbs only to 583 mV by the next dip, through its 15 us time constant. That dip takes env from 626 to 572 mV, which crosses ref only about 0.35 us in, and rx_data falls 0.485 us after the dip starts. This is the fault of the note "Reference released on the carrier's level" again, at a smaller size. In run L the same release left enough overdrive. The redrawn detector moved ready or ref's level slightly, which the figures here do not separate, and that was enough to tip it. A fix must keep ref from taking a dip's level at the release, and it is open. enable_time_margin (4.5 us) still holds with 0.62 us to spare, and the stretch row enable_time_goal (2 us) is missed and listed in signoff/pending.
