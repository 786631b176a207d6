# Drawn driver slower than its schematic

The first cut of the drawn driver read lsdrv_rise 476 ns at ss_cold, against 410 ns for the schematic and the row's 500 ns. At tt it read 164 ns against 122 ns.

## Cause

On a rising data edge shift_b is charged by load_b alone (0.5/6 um, a few uA at ss_cold) into hold_b's 0.1 pF, so every fF of wiring on shift_b adds to the rise. We removed the extracted capacitors of one net at a time in a copy of the tt deck:

| capacitors removed | rise at tt |
|---|---|
| none | 164 ns |
| shift_b | 129 ns |
| shift_a | 148 ns |
| drive1 | 147 ns |
| out, drive2, sel, sel_n or rail | 161 to 163 ns |
| all | 120 ns |

In the first cut the spines of shift_a, shift_b and drive1 lay side by side, and so did several of their tracks. shift_a and drive1 fall while shift_b rises, so their coupling counted about twice.

## Fix

The spines and tracks were reordered so that a net that falls on a rising data edge (sel_n, shift_a, drive1) lies beside static nets or nets that fall with it, and shift_b lies beside nets that rise. The rise at ss_cold came to 446 ns. hold_b was then moved to the lowest cap position, which shortens shift_b's spine and saves 4% of the area, and the rise settled at 452 ns. shift_b still carries 34 fF of wiring, most of it the tracks and spine that join its four gates and drains to hold_b.

A slip on the way put the Metal4 runs of rail and shift_b at the same height. LVS reported the short before any bench ran.

The figures come from `signoff sim signoff/dunlink_lsdrv.toml lsdrv --corner ss_cold -j 1` during the layout work, and from `signoff run signoff/dunlink_lsdrv.toml -j 2` for the final layout.
