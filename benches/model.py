#!/usr/bin/env python3
import argparse
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dunlink_model as model  # noqa: E402
from model.ngspice import SimulationError, run, workdir  # noqa: E402

PERIOD = 1 / model.FREQUENCY
CODES = range(2 ** len(model.UNIT_WEIGHTS))
PROBE_UNIT = "d3_0"             # a bit-3 unit in the middle of the array
LINE_CAP = {1: "16.3u", 2: "15.3u", 4: "13.2u", 8: "6.8u"}    # as the top places them


def corner_value(name, default=None):
    """A corner or sweep value that signoff sets; one without a default must be set."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set; run this bench through signoff")
    return float(value)


# UNIT AT 13.56 MHZ
def echo_complex(name, vector, names):
    names += [f"{name}_re", f"{name}_im"]
    return [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})",
            f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']


def ac_deck(vdd):
    lines = [
        "vsupl vddl 0 {vdd}",
        "vsuph vddh 0 {vddh}",
        "ven en 0 {vdd}",
        "vdata data 0 {vdd}",
    ]
    for bit, weight in enumerate(model.UNIT_WEIGHTS):
        lines += [f"vcode{bit} code{bit}_s 0 dc 0",
                  f"rcode{bit} code{bit}_s code{bit} 1k",
                  f"xdrv{bit} en data code{bit} g{bit} rail{bit} vddl vddh 0 dunlink_lsdrv",
                  f"xline{bit} g{bit} 0 cap_cmim w={LINE_CAP[weight]} l={LINE_CAP[weight]}"]
    lines += [
        "xdut tank_p tank_n g0 g1 g2 g3 0 dunlink_bank",
        "vtank_p tank_p 0 dc 0 ac 0.5 0",
        "vtank_n tank_n 0 dc 0 ac 0.5 180",
        f"idrain_p 0 xdut.{PROBE_UNIT}_p dc 0 ac 0",
        f"idrain_n 0 xdut.{PROBE_UNIT}_n dc 0 ac 0",
        "",
        ".control",
    ]
    names = []
    for state, code_level in (("open", 0), ("closed", vdd)):
        lines += [f"alter vcode{bit} dc = {code_level}" for bit in range(len(model.UNIT_WEIGHTS))]

        # Tank driven: each half's admittance and the unit's divider ratio
        lines += [
            "alter @vtank_p[acmag] = 0.5", "alter @vtank_n[acmag] = 0.5",
            "alter @idrain_p[acmag] = 0", "alter @idrain_n[acmag] = 0",
            "ac lin 1 13.56meg 13.56meg",
            "let half = (-i(vtank_p) / v(tank_p) - i(vtank_n) / v(tank_n)) / 2",
            f"let ratio = (v(xdut.{PROBE_UNIT}_p) / v(tank_p) + v(xdut.{PROBE_UNIT}_n) / v(tank_n)) / 2",
        ]
        lines += echo_complex(f"{state}_half", "half", names)
        lines += echo_complex(f"{state}_ratio", "ratio", names)

        # Drain driven with the tank held: the drain's own impedance, each half in turn
        for side, other in (("p", "n"), ("n", "p")):
            lines += [
                "alter @vtank_p[acmag] = 0", "alter @vtank_n[acmag] = 0",
                f"alter @idrain_{side}[acmag] = 1", f"alter @idrain_{other}[acmag] = 0",
                "ac lin 1 13.56meg 13.56meg",
                f"let drain = v(xdut.{PROBE_UNIT}_{side})",
            ]
            lines += echo_complex(f"{state}_drain_{side}", "drain", names)
    lines += [".endc"]
    return "\n".join(lines), names


def unit_from_ac(figures):
    """Cap and switch of one unit from the drain impedances and the divider ratio.

    With the tank held, the drain sees the cap and the switch in parallel, Yd = Yc + Ys. With the
    tank driven and the switch open, the drain divides the tank by Yc / (Yc + Ys).
    """
    def complex_of(name):
        return complex(figures[f"{name}_re"], figures[f"{name}_im"])

    omega = model.OMEGA
    drain_open = 2 / (complex_of("open_drain_p") + complex_of("open_drain_n"))
    drain_closed = 2 / (complex_of("closed_drain_p") + complex_of("closed_drain_n"))
    cap = complex_of("open_ratio") * drain_open
    switch_open = drain_open - cap
    switch_closed = drain_closed - cap
    cap_impedance = 1 / cap
    unit = model.Unit(
        cap=-1 / (omega * cap_impedance.imag),
        cap_resistance=max(cap_impedance.real, 0.0),
        on_resistance=(1 / switch_closed).real,
        off_capacitance=switch_open.imag / omega,
        off_resistance=1 / switch_open.real,
    )
    bank = model.bank_from_measurement(unit, complex_of("open_half"))
    return unit, bank, complex_of("closed_half")


# TRANSISTOR STEP
def level(high):
    return "{vdd}" if high else "0"


def tran_deck(k, tank_vpk, source_vpk, hold0, hold, periods):
    stop = hold0 + hold * (len(CODES) - 1)
    edge = 5e-9
    lines = [
        f".include {ROOT}/benches/link.inc",
        f".param k = {k}",
        f".param tank_vpk = {tank_vpk}",
        f"vreader drive 0 sin(0 {source_vpk:.6g} 13.56meg)",
        "crest_p tank_p 0 156f",
        "crest_n tank_n 0 156f",
        "vsupl vddl 0 {vdd}",
        "vsuph vddh 0 {vddh}",
        "ven en 0 {vdd}",
        "vdata data 0 {vdd}",
    ]
    for bit, weight in enumerate(model.UNIT_WEIGHTS):
        points = ["0 0"]
        for code in CODES[1:]:
            start = hold0 + hold * (code - 1)
            before, after = (code - 1) >> bit & 1, code >> bit & 1
            if before != after:
                points += [f"{start:.6g} {level(before)}", f"{start + edge:.6g} {level(after)}"]
        lines += [f"vcode{bit} code{bit}_s 0 pwl({' '.join(points)})",
                  f"rcode{bit} code{bit}_s code{bit} 1k",
                  f"xdrv{bit} en data code{bit} g{bit} rail{bit} vddl vddh 0 dunlink_lsdrv",
                  f"xline{bit} g{bit} 0 cap_cmim w={LINE_CAP[weight]} l={LINE_CAP[weight]}"]
    lines += [
        "xdut tank_p tank_n g0 g1 g2 g3 0 dunlink_bank",
        "",
        "* Gear adds numerical loss to the two resonators; bank.sp reads the step at 0.5 ns trapezoidal",
        ".options method=trap",
        f".tran 0.5n {stop:.6g} 0 0.5n",
        ".control",
        "save i(vprim) v(tank_p) v(tank_n)",
        "run",
        "let tank = v(tank_p) - v(tank_n)",
    ]
    window = periods * PERIOD
    names = []
    for code in CODES:
        end = hold0 + hold * code
        lines += [f"let irms_{code} = 0",
                  f"meas tran irms_{code} rms i(vprim) from={end - window:.9g} to={end:.9g}"]
        names.append(f"irms_{code}")
    lines += ["let tank_max = 0", f"meas tran tank_max max tank from={hold0 - window:.9g} to={hold0:.9g}"]
    names.append("tank_max")
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [".endc"]
    return "\n".join(lines), names


def worst_row(rows):
    """The (code, model, transistor) row that is furthest apart against its allowance."""
    return max(rows, key=lambda row: model.depth_error_ratio(row[1], row[2]))


def main():
    parser = argparse.ArgumentParser(description="Model against the extracted bank on depth")
    parser.add_argument("--hold0", type=float, default=5e-6, help="code 0 time from rest, s")
    # 2.5 us a code read every step at most 0.035 points above 4 us a code, at tt
    parser.add_argument("--hold", type=float, default=2.5e-6, help="time at each later code, s")
    parser.add_argument("--periods", type=int, default=14, help="carrier periods averaged per code")
    args = parser.parse_args()

    try:
        vdd = corner_value("vdd")
        k = corner_value("k", 0.17)
        tank_vpk = corner_value("tank_vpk", 3.0)
        folder = workdir()

        body, names = ac_deck(vdd)
        unit, bank, closed_half = unit_from_ac(run("model_unit", body, names, folder=folder))

        # Reader drive for the tank amplitude at code 0, from the model's link
        per_volt = abs(model.solve(k, bank.admittance(0)).tank_voltage)
        body, names = tran_deck(k, tank_vpk, tank_vpk / per_volt, args.hold0, args.hold, args.periods)
        currents = run("model_step", body, names, folder=folder)
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if any(currents[f"irms_{code}"] <= 0 for code in CODES) or currents["tank_max"] <= 0:
        print("model: a measure of the step run read zero", file=sys.stderr)
        return 1

    rows = []
    for code in CODES:
        transistor = 100 * (currents[f"irms_{code}"] / currents["irms_0"] - 1)
        rows.append((code, model.depth(bank, code, k), transistor))
    worst = worst_row(rows[1:])

    with open(folder / "depth.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["k", "code", "model_pct", "transistor_pct"])
        writer.writerows([k, code, f"{m:.4f}", f"{t:.4f}"] for code, m, t in rows)

    model_closed = 2 * bank.admittance(15)
    print(f"unit_cap_ff = {unit.cap * 1e15:.2f}")
    print(f"unit_on_ohm = {unit.on_resistance:.1f}")
    print(f"unit_off_cap_ff = {unit.off_capacitance * 1e15:.2f}")
    print(f"unit_off_kohm = {unit.off_resistance / 1e3:.1f}")
    print(f"closed_half_error_pct = {100 * abs(model_closed - closed_half) / abs(closed_half):.3f}")
    print(f"tank_vpk = {currents['tank_max']:.4f}")
    print(f"efficiency_model_pct = {model.efficiency(bank, 0, k):.2f}")
    for code, model_pct, transistor_pct in rows[1:]:
        print(f"depth_model_{code} = {model_pct:.4f}")
        print(f"depth_transistor_{code} = {transistor_pct:.4f}")
    print(f"worst_code = {worst[0]}")
    print(f"worst_model_pct = {worst[1]:.4f}")
    print(f"worst_transistor_pct = {worst[2]:.4f}")
    print(f"depth_error_ratio = {model.depth_error_ratio(worst[1], worst[2]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
