# Mismatch decks lost the solver options

The command benches write their own decks from the corner header that signoff hands over, and switch its MOS, resistor and capacitor sections to their mismatch versions for a fixed-seed sample. signoff puts its solver options on the same line as the seed (`.option seed=1 method=gear reltol=1e-4`). The first runner replaced that whole line with the new seed, so every mismatch sample of the comparator ran with ngspice's default method and tolerance, while the run without mismatch kept Gear at reltol 1e-4. Nothing failed, but the offset spread came from decks solved differently from the nominal one.

The runner in `model/ngspice.py` now replaces only the seed's value and keeps the rest of the line. A test of the model_ber bench checks the rewritten header.
