# The code search's first cut in the whole circuit

A first cut of the codesearch bench ran at tt with the logic in the top through d_cosim and the detector's ref switch, on branch wt-top (commit 114c4fd, outside main). It chose code 9 at k = 0.17 with a 2 V tank, where the yardstick allows 12 or 13, and code 5 at k = 0.04 with a 1 V tank, where the best is 6. Three faults were found.

| case | trials (kept or not) | chosen | best | ref shift per trial |
|---|---|---|---|---|
| k = 0.17, 2 V | 8 kept, 12 no, 10 no, 9 kept | 9 | 13 | -0.08, -0.89, +0.30, -0.63 mV |
| k = 0.04, 1 V | 8 no, 4 kept, 6 no, 5 kept | 5 | 6 | -0.03, -0.34, +0.12, -0.24 mV |

## Start bits after a rejected trial (decoder)

A rejected trial's late rise ends a low of about 3.1 us, inside the decoder's window of 0.75 to 1.25 bit for a start bit, so `benches/manchester.py` found false starts and read 16 errors. The low before such a rise and the gap to the next mid-bit fall add up to one bit, so the next edge comes within a quarter bit. The fix accepts a start only if the next edge comes half a bit or a whole bit after it, each within 25 %, and then finds the real starts with no bit error. It is committed on wt-top (d7389c8) and lands with the codesearch bench. The PMIC's decoder needs the same rule.

## The receiver's start-up rise (RTL)

`logic/dunlink_search.sv` takes any rise after the first as rise 2, whatever its timing. rx_data rises once when the receiver becomes ready, well before the frame, and that rise takes the place of the uncounted first rise, so bit 1's rise becomes rise 2 and the trials fall on bits 7, 9, 11 and 13. No idle time before the frame avoids it. A copy of the RTL in which an out-of-time rise after the first restarts the count put the trials on bits 8, 10, 12 and 14 and chose 11 at k = 0.17. logic_bench has no case with a rise long before the preamble. The fix and its case are open (code_search in signoff/pending).

## The search's threshold (design)

At k = 0.17 the trial of code 12 (dip 8.60 %) is rejected. env settles 4.0 to 4.7 mV below the held ref, which sits 10.3 mV above the midpoint of the carrier's levels (918.5 and 792.7 mV): ref has not settled from the idle level (6.4 mV at the second trial), and the hold catches it high in its ripple (3.9 mV). The comparator's rising trip of about 3.9 mV comes on top, so the search's own threshold is near 7.4 %, against the yardstick's 10 %. The ways out, none tried yet, are to let ref settle before the trials, to take the hold at the ripple's low, and to allow for the comparator's trip.
