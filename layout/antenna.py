#!/usr/bin/env python3
"""Run the kit's antenna deck on a drawn block and fail on any violation."""

import argparse
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DECK = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
TIMEOUT = 600
HOLD, VIOLATED, CANNOT_RUN = 0, 1, 2

# The deck's first rules; a report without them did not come from a whole antenna run
EXPECTED = ("Ant.a", "Ant.b_Metal1", "Ant.c")


class ReportError(Exception):
    pass


def read_report(path):
    """Violations per rule in a KLayout report database, every rule of the run listed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path} cannot be read: {error}")
    if root.tag != "report-database":
        raise ReportError(f"{path} is no report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError(f"{path} has no categories or no items")
    counts = {}
    for category in categories.iter("category"):
        name = category.findtext("name")
        if not name:
            raise ReportError(f"{path} has a rule without a name")
        counts[name] = 0
    missing = [rule for rule in EXPECTED if rule not in counts]
    if missing:
        raise ReportError(f"{path} lacks the rules {', '.join(missing)}")
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in counts:
            raise ReportError(f"{path} has a violation of an unlisted rule '{rule}'")
        counts[rule] += 1
    return counts


def run_deck(gds, folder):
    if not DECK.is_file():
        raise ReportError(f"the kit's deck {DECK} is missing")
    command = [sys.executable, str(DECK), f"--path={gds}", "--antenna_only", "--mp=1",
               f"--run_dir={folder}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ReportError(f"the antenna deck ran over {TIMEOUT} s")
    # The deck exits 1 when it finds a violation, and its report then lists it
    if result.returncode not in (0, 1):
        raise ReportError(f"the antenna deck exited with {result.returncode}\n{result.stdout[-2000:]}"
                          f"{result.stderr[-2000:]}")
    reports = sorted(Path(folder).glob("*antenna*.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"the antenna deck left {len(reports)} reports in {folder}")
    return reports[0], result.returncode == 1


def check(report, deck_failed):
    counts = read_report(report)
    if deck_failed != any(counts.values()):
        raise ReportError(f"the deck's exit status and its report {report.name} disagree")
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("block")
    args = parser.parse_args()
    try:
        if not Path(args.gds).is_file():
            raise ReportError(f"{args.gds} is missing; run make layout first")
        with tempfile.TemporaryDirectory(prefix="antenna.") as folder:
            counts = check(*run_deck(Path(args.gds).resolve(), folder))
    except ReportError as error:
        print(f"antenna {args.block}: {error}")
        print("ANTENNA NOT CHECKED")
        return CANNOT_RUN
    violated = {rule: count for rule, count in counts.items() if count}
    for rule, count in sorted(violated.items()):
        print(f"antenna {args.block}: {rule}: {count} violations")
    if violated:
        print(f"ANTENNA FAIL: {args.block}")
        return VIOLATED
    print(f"ANTENNA PASS: {args.block}, {len(counts)} rules of the kit's deck, no violation")
    return HOLD


if __name__ == "__main__":
    sys.exit(main())
