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
PHASES = 20               # runs of the deck, the keying shifted by PHASE_STEP each time
PHASE_STEP = 0.1e-6
FIRST_DIP = 0.5e-6        # start of the first dip of the unshifted keying
KEY_PERIOD = 2e-6
GRID_SLACK = 0.02e-6      # allowed error of an excursion start against its phase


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


def check_phase(steps, shift):
    """The excursions must fall where the keying of this shift puts them."""
    if len(steps) < 4:
        raise FrameError("too few input steps in the run")
    for t, high in steps:
        offset = (t - FIRST_DIP - shift - (KEY_PERIOD / 2 if high else 0)) % KEY_PERIOD
        if min(offset, KEY_PERIOD - offset) > GRID_SLACK:
            kind = "rise" if high else "dip"
            raise FrameError(f"a {kind} at {t * 1e6:.3f} us does not belong to a shift of {shift * 1e6:.1f} us")


def responses(times, rx, keying, vdd):
    """Each excursion that the run shows whole: start, polarity, followed, and the output's delay
    if the excursion moved it (None if the output was already at that level)."""
    found = []
    rx_edges = edges(times, rx, vdd / 2)
    for t, high in excursions(times, keying):
        if t + FOLLOW_TIME > times[-1]:
            continue
        followed = (value_at(times, rx, t + FOLLOW_TIME) > vdd / 2) == high
        delay = None
        if followed and (value_at(times, rx, t) > vdd / 2) != high:
            delay = next((edge - t for edge, level in rx_edges if edge >= t and level == high), None)
            if delay is None:
                raise FrameError(f"no output edge after the excursion at {t * 1e6:.3f} us")
        found.append((t, high, followed, delay))
    return found


def enable_time(paths, t_enable, vdd):
    """From runs whose keying is shifted by PHASE_STEP apart: the first excursion start after the
    last one that any run fails to follow, plus the slowest response from there on."""
    if len(paths) != PHASES:
        raise FrameError(f"{len(paths)} runs, expected {PHASES}")
    runs = []
    outputs = []
    settled = []
    finals = []
    for index, path in enumerate(paths):
        data = read_waveform(path, ["iref", "rx", "mod"])
        times = data["time"]
        check_phase(excursions(times, data["mod"]), index * PHASE_STEP)
        runs.append(responses(times, data["rx"], data["mod"], vdd))
        outputs.append(edges(times, data["rx"], vdd / 2))
        when, final = reference_settled(times, data["iref"])
        settled.append(when)
        finals.append(final)

    missed = [t for run in runs for t, _, followed, _ in run if not followed]
    if not missed:
        raise FrameError("every excursion is followed, so the runs show no start")
    last_missed = max(missed)
    later = [step for run in runs for step in run if step[0] > last_missed]
    if not later:
        raise FrameError("the output does not follow the last input steps")
    start = min(t for t, _, _, _ in later)
    if start - last_missed > PHASE_STEP + GRID_SLACK:
        raise FrameError(f"the runs leave a gap of {(start - last_missed) * 1e6:.2f} us between excursions")
    # Every run must show the output moving both ways after the start, or a stuck output would pass.
    for index, levels in enumerate(outputs):
        moving = {level for t, level in levels if t >= start}
        if moving != {True, False}:
            raise FrameError(f"run {index}: the output does not move both ways after {start * 1e6:.2f} us")
    delays = [delay for _, _, _, delay in later if delay is not None]
    if not delays:
        raise FrameError("no excursion moves the output after the start")
    response = max(delays)
    resolved = start + response
    settle = max(settled)
    return {
        "total": max(settle, resolved) - t_enable,
        "settled": settle - t_enable,
        "resolved": resolved - t_enable,
        "start": start - t_enable,
        "response": response,
        "final": sum(finals) / len(finals),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--enable", type=float, required=True, metavar="SECONDS", help="time of the en edge")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not args.dir or vdd != vdd:
        parser.error("give --dir and --vdd, or set SIGNOFF_DIR and SIGNOFF_VDD")
    paths = [Path(args.dir) / f"startup_{index}.txt" for index in range(PHASES)]
    try:
        result = enable_time(paths, args.enable, vdd)
    except FrameError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print_figures({
        "enable_us": result["total"] * 1e6,
        "iref_settle_us": result["settled"] * 1e6,
        "resolve_us": result["resolved"] * 1e6,
        "follow_start_us": result["start"] * 1e6,
        "response_us": result["response"] * 1e6,
        "iref_ua": result["final"] * 1e6,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
