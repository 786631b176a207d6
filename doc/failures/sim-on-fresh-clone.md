# make sim on a fresh clone

On a fresh clone `make sim`, the README's main job, stopped before its first run. Every row of the system bench read "there is no file build/gds/dunlink_bias.gds", because no GDS is committed and `make sim` only rebuilt the stimulus before it called signoff. The system bench simulates the bank, the detector, the comparator and the reference extracted from their layouts, so it cannot run without them. A user with an empty HOME would also lack gdstk, which the layout scripts import.

`make sim` now installs `requirements.txt` first, as `.ci/run` does, and then builds the layouts with `make layout` before it simulates. On a fresh clone of commit 8f6a337 with an empty HOME it installed, built the four blocks and ran the system bench at tt without a hand step, in 10.4 minutes on a shared machine.
