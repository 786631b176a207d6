#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIBERTY = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
DECK = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
DESIGN = "dunlink_logic"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
UNCOUNTED = ("Fill cell", "Tap cell", "Endcap cell")
GATING = "gated clock"          # OpenSTA's path group of clock-gating checks

# Guards against a hung tool, far above a normal run (flow 2 min, deck 1.5 min, timer 1 s)
FLOW_TIMEOUT = 3600
DECK_TIMEOUT = 1800
STA_TIMEOUT = 600


class ReportError(Exception):
    pass


# ROUTER AND ANTENNA REPORTS
def route_drc_count(report, log):
    """Violations in the detailed router's last report, which must agree with its last count in the log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the routing log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise ReportError(f"the routing report lists {listed} violations, its log {counts[-1]}")
    return listed


def antenna_count(log):
    """Net violations of the last antenna check in the routing log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise ReportError("the routing log holds no antenna check")
    return int(counts[-1])


def deck_count(text, source):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{source} cannot be read: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{source} is no report database")
    if not list(root.find("categories").iter("category")):
        raise ReportError(f"{source} names no rule")
    return len(list(root.find("items").iter("item")))


# TIMER OUTPUT
def timer_sections(text):
    """The timer's output split at its markers. Any warning or error while loading fails."""
    for marker in ("LOADED", "WORST max", "WORST min", "CHECKS", "DONE"):
        if not re.search(rf"^{marker}$", text, re.M):
            raise ReportError(f"the timer's output lacks {marker}")
    loading, rest = re.split(r"^LOADED\n", text, maxsplit=1, flags=re.M)
    trouble = [line for line in loading.splitlines() if re.match(r"(Warning|Error)", line)]
    if trouble:
        raise ReportError(f"the timer complained while loading: {trouble[0]}")
    parasitics, rest = re.split(r"^WORST max\n", rest, maxsplit=1, flags=re.M)
    setup, rest = re.split(r"^WORST min\n", rest, maxsplit=1, flags=re.M)
    hold, rest = re.split(r"^CHECKS\n", rest, maxsplit=1, flags=re.M)
    checks = re.split(r"^DONE$", rest, maxsplit=1, flags=re.M)[0]
    return parasitics, setup, hold, checks


def group_slacks(section):
    """Slack of each path group in one report_checks -format end, each group's row checked."""
    parts = re.split(r"^(max|min)_delay/\S+ group (.*)\n", section, flags=re.M)
    if len(parts) < 4:
        raise ReportError("a slack report holds no path group")
    slacks = {}
    for delay, group, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        rows = re.findall(r"^\S.*?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$",
                          body, re.M)
        if len(rows) != 1 or group in slacks:
            raise ReportError(f"path group {group} of a slack report has {len(rows)} endpoint rows in place of one")
        required, arrival, slack, verdict = rows[0]
        margin = float(required) - float(arrival) if delay == "max" else float(arrival) - float(required)
        if abs(margin - float(slack)) > 0.0015 or (float(slack) < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"slack {slack} {verdict} does not follow from {required} and {arrival}")
        slacks[group] = float(slack)
    return slacks


def unconstrained(checks):
    """Endpoints that check_setup lists as unconstrained."""
    found = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.\n((?:  \S.*\n?)*)",
                      checks, re.M)
    if not found:
        return []
    names = found[2].split()
    if len(names) != int(found[1]):
        raise ReportError(f"check_setup counts {found[1]} unconstrained endpoints and lists {len(names)}")
    return names


def unannotated(parasitics):
    """Drivers without parasitics, leaving out outputs that drive no net (the tree's dummy loads)."""
    whole = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", parasitics, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", parasitics, re.M)
    if not whole or not partial:
        raise ReportError("the timer's output lacks the annotation report")
    names = whole[2].split()
    if len(names) != int(whole[1]):
        raise ReportError(f"the annotation report counts {whole[1]} drivers and lists {len(names)}")
    if int(partial[1]):
        raise ReportError(f"{partial[1]} drivers are partly annotated")
    open_pins = set(re.findall(r"^UNCONNECTED (\S+)$", parasitics, re.M))
    return [name for name in names if name not in open_pins]


def cell_total(checks):
    found = re.search(r"^CELLS (\d+)$", checks, re.M)
    if not found:
        raise ReportError("the timer's output lacks the cell count")
    return int(found[1])


def timing(corner, text, count):
    """Figures and notes of one corner's timer run on a netlist of `count` cells."""
    parasitics, setup, hold, checks = timer_sections(text)
    bare = unannotated(parasitics)
    if bare:
        raise ReportError(f"{len(bare)} drivers at the {corner} corner have no parasitics: {bare[0]}")
    if cell_total(checks) != count:
        raise ReportError(f"the netlist holds {cell_total(checks)} cells, the cell type report {count}")
    setup_slacks, hold_slacks = group_slacks(setup), group_slacks(hold)
    if GATING not in setup_slacks or GATING not in hold_slacks:
        raise ReportError(f"the timer did not check clock_gate's enable at the {corner} corner")
    free = unconstrained(checks)
    figures = {
        f"setup_{corner}_ns": min(setup_slacks.values()),
        f"hold_{corner}_ns": min(hold_slacks.values()),
        f"enable_setup_{corner}_ns": setup_slacks[GATING],
        f"enable_hold_{corner}_ns": hold_slacks[GATING],
        f"unconstrained_{corner}": len(free),
    }
    notes = [f"unconstrained endpoint at the {corner} corner: {name}" for name in free]
    notes += [f"check_setup at the {corner} corner: {line}" for line in checks.splitlines()
              if line.startswith("Warning") and "unconstrained endpoint" not in line]
    return figures, notes


# CELL USAGE
def cell_usage(log):
    """Standard cells and their area from the flow's last cell type report, fill and taps left out."""
    tables = re.findall(r"^Cell type report:\s+Count\s+Area\n((?:  .*\n)+)", log, re.M)
    if not tables:
        raise ReportError("the final log holds no cell type report")
    rows, total = [], None
    for line in tables[-1].splitlines():
        row = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)", line)
        if not row:
            raise ReportError(f"unread line in the cell type report: {line.strip()}")
        if row[1] == "Total":
            total = (int(row[2]), float(row[3]))
        else:
            rows.append((row[1], int(row[2]), float(row[3])))
    # Each area is rounded to 0.01 um2 in the report.
    if (total is None or total[0] != sum(number for _, number, _ in rows)
            or abs(total[1] - sum(size for _, _, size in rows)) > 0.01 * len(rows)):
        raise ReportError("the cell type report's rows do not add up to its total")
    counted = [(number, size) for kind, number, size in rows if kind not in UNCOUNTED]
    return sum(number for number, _ in counted), sum(size for _, size in counted)


# TOOL RUNS
def run(command, log, timeout, what, env=None, accept=(0,)):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                    timeout=timeout, cwd=ROOT)
    except subprocess.TimeoutExpired:
        raise ReportError(f"{what} ran over {timeout} s, see {log}")
    except OSError as error:
        raise ReportError(f"{what} cannot start: {error}")
    if result.returncode not in accept:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise ReportError(f"{what} exited with {result.returncode}, see {log}\n{tail}")
    return result.returncode


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path} cannot be read: {error.strerror}")


def run_deck(gds, folder, options, what):
    """The kit's KLayout deck on the flow's GDS. It exits 1 when it finds a violation."""
    if not DECK.is_file():
        raise ReportError(f"the kit's deck {DECK} is missing")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, str(DECK), f"--path={gds}", f"--topcell={DESIGN}", f"--run_dir={folder}",
               "--mp=1", *options]
    status = run(command, folder / "deck.log", DECK_TIMEOUT, what, accept=(0, 1))
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise ReportError(f"{what} left {len(reports)} report databases in {folder}")
    count = deck_count(read(reports[0]), reports[0])
    if (status == 1) != (count > 0):
        raise ReportError(f"{what}: exit status {status} and {count} markers in {reports[0].name} disagree")
    return count


def run_timer(corner, results, folder):
    env = dict(os.environ, LIBERTY=str(LIBERTY / CORNERS[corner]), NETLIST=str(results / "6_final.v"),
               SDC=str(FLOW / "constraints.sdc"), SPEF=str(results / f"7_{corner}.spef"))
    log = folder / f"sta_{corner}.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, STA_TIMEOUT,
        f"OpenSTA at the {corner} corner", env=env)
    return read(log)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"

    figures = {}
    try:
        # FLOW
        work.mkdir(parents=True, exist_ok=True)
        run(["bash", str(FLOW / "run.sh"), str(work)], work / "run.log", FLOW_TIMEOUT, "the flow")

        # ROUTING AND DRC
        route_drc = route_drc_count(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        # Density rules are left out, because the logic gets no metal fill of its own.
        kit_drc = run_deck(results / "6_final.gds", work / "kit_drc", ["--no_density"], "the kit's DRC deck")
        figures["route_drc_violations"] = route_drc
        figures["kit_drc_violations"] = kit_drc
        figures["drc_violations"] = route_drc + kit_drc

        # ANTENNAS
        if not (reports / "drt_antennas.log").is_file():
            raise ReportError("the antenna check after routing wrote no report")
        route_antenna = antenna_count(read(logs / "5_2_route.log"))
        kit_antenna = run_deck(results / "6_final.gds", work / "kit_antenna", ["--antenna_only"],
                               "the kit's antenna deck")
        figures["route_antenna_violations"] = route_antenna
        figures["kit_antenna_violations"] = kit_antenna
        figures["antenna_violations"] = route_antenna + kit_antenna

        # TIMING
        count, area = cell_usage(read(logs / "6_report.log"))
        notes = []
        for corner in CORNERS:
            corner_figures, corner_notes = timing(corner, run_timer(corner, results, work), count)
            figures.update(corner_figures)
            notes += corner_notes

        figures["cell_count"] = count
        figures["area_um2"] = area
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
