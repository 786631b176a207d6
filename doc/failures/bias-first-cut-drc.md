# DRC on the first cut of the bias layout

The first cut of the bias layout matched its schematic at the first extraction but failed the kit's DRC in 16 places (run bias-1, the drawn checks of the bias configuration):

- pSD.b, 14 times. The pmosHV PCell encloses its active by 0.18 um of pSD, so two PMOS devices whose actives are 0.52 um (matched array, 3.2 um pitch) or 0.6 um apart leave a pSD slot of 0.16 or 0.24 um, under the 0.31 um minimum.
- V1.a, once. The drains of xinv_en_n and xinv_en_p (both enb) are only 0.1 um apart, so their two Via1 cuts on the enb track merged into one 0.29 um shape.
- M1.d, once. The diffusion that xpsen and xpsup share (inject) has no wire, and its contact strip alone is 0.08 um2 of Metal1.

We now fill the pSD between neighbouring PMOS devices whenever the slot is under 0.31 um, place only one Via1 for pins of a net closer than 0.41 um on a track, and lengthen the inject strip by 0.3 um away from the gates. The next run (bias-2) passed DRC with LVS still matched, and `make rules` passed on the block.
