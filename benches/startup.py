#!/usr/bin/env python3
"""Enable time of the receive path from the startup bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

from manchester import FrameError, edges, print_figures, read_waveform, value_at

SETTLE_BAND = 0.02        # reference current within 2% of final
FINAL_WINDOW = 0.5e-6     # the final current is the mean over the last 0.5 us
FOLLOW_TIME = 0.45e-6     # the output must show each step this soon after it
EXCURSION = 0.2           # keyed carrier steps 20% above and below its idle level


def reference_settled(times, current):
    """Last time the current stands outside the band around its final value."""
    tail = [i for t, i in zip(times, current) if t >= times[-1] - FINAL_WINDOW]
    final = sum(tail) / len(tail)
    if final <= 0:
        raise FrameError("the reference current is not positive at the end of the run")
    if abs(tail[-1] - tail[0]) > SETTLE_BAND / 4 * final:
        raise FrameError("the reference current still moves at the end of the run")
    outside = [t for t, i in zip(times, current) if abs(i - final) > SETTLE_BAND * final]
    if outside and outside[-1] >= times[-1] - FINAL_WINDOW:
        raise FrameError("the reference current has not settled by the end of the run")
    return outside[-1] if outside else times[0], final


def excursions(times, keying):
    """Starts of the keyed excursions above (True) and below (False) the idle level of 1."""
    found = [(t, True) for t, rising in edges(times, keying, 1 + EXCURSION / 2) if rising]
    found += [(t, False) for t, rising in edges(times, keying, 1 - EXCURSION / 2) if not rising]
    return sorted(found)


def output_resolves(times, rx, keying, vdd):
    """When the output first shows an excursion from which on every excursion is followed."""
    steps = [(t, high) for t, high in excursions(times, keying) if t + FOLLOW_TIME <= times[-1]]
    if len(steps) < 4:
        raise FrameError("too few input steps in the run")
    followed = [(value_at(times, rx, t + FOLLOW_TIME) > vdd / 2) == high for t, high in steps]
    first = len(steps)
    while first > 0 and followed[first - 1]:
        first -= 1
    if first > len(steps) - 3:
        raise FrameError("the output does not follow the last input steps")
    # Excursions alternate in polarity, so a run of followed ones shows the output moving both ways.
    # The run is counted from its first excursion that moves the output, since one that finds the
    # output already at its level shows nothing.
    while first < len(steps) and (value_at(times, rx, steps[first][0]) > vdd / 2) == steps[first][1]:
        first += 1
    if first > len(steps) - 3:
        raise FrameError("the output does not move with the last input steps")
    step_time, high = steps[first]
    for t, level in edges(times, rx, vdd / 2):
        if t >= step_time and level == high:
            return t
    raise FrameError("no output edge after the first followed step")


def enable_time(path, t_enable, vdd):
    data = read_waveform(path, ["iref", "rx", "mod"])
    settled, final = reference_settled(data["time"], data["iref"])
    resolved = output_resolves(data["time"], data["rx"], data["mod"], vdd)
    return max(settled, resolved) - t_enable, settled - t_enable, resolved - t_enable, final


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--enable", type=float, required=True, metavar="SECONDS", help="time of the en edge")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not args.dir or vdd != vdd:
        parser.error("give --dir and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD")
    worst = {}
    try:
        for case in ("rise", "fall"):
            total, settled, resolved, final = enable_time(Path(args.dir) / f"startup_{case}.txt", args.enable, vdd)
            for name, value in (("enable_us", total * 1e6), ("iref_settle_us", settled * 1e6),
                                ("resolve_us", resolved * 1e6)):
                worst[name] = max(worst.get(name, value), value)
            worst["iref_ua"] = final * 1e6
    except FrameError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print_figures(worst)
    return 0


if __name__ == "__main__":
    sys.exit(main())
