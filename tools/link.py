#!/usr/bin/env python3
"""Lumped 13.56 MHz link of the benches: source amplitude per volt of tank, efficiency and ideal step."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import dunlink_model as model  # noqa: E402

OMEGA = model.OMEGA
COIL = model.Link.coil
LOAD = model.Link.load
CODE0_TANK = 32.08e-12       # C2 with the bank's off-state load and the detector's input
UNIT_STEP = 0.3e-12          # differential capacitance per code step of an ideal bank


def resonant_tank():
    """C that makes the coil plus the loaded tank real: Im(jwL + 1/(jwC + 1/R)) = 0."""
    # jwL + R/(1 + jwCR) is real when wL(1 + (wCR)^2) = wCR^2
    a = OMEGA * COIL * (OMEGA * LOAD) ** 2
    b = -OMEGA * LOAD ** 2
    c = OMEGA * COIL
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def link(k, tank_capacitance, source=1.0):
    """Primary current, differential tank peak and efficiency for a source of peak amplitude source."""
    operating = model.solve(k, 0j, model.Link(tank=tank_capacitance, node_capacitance=0.0), source)
    return abs(operating.primary_current), abs(operating.tank_voltage), operating.efficiency


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--k", type=float, nargs="*", default=[0.17, 0.04])
    args = parser.parse_args()
    resonant = resonant_tank()
    code0 = CODE0_TANK
    print(f"tank resonant with the load {resonant * 1e12:.2f} pF, code-0 tank {code0 * 1e12:.2f} pF")
    print("k      source V per V tank  efficiency %  step % code 1  code 8  code 15")
    for k in args.k:
        current0, tank, efficiency = link(k, code0)
        steps = [(link(k, code0 + n * UNIT_STEP)[0] / current0 - 1) * 100 for n in (1, 8, 15)]
        print(f"{k:<6} {1 / tank:<20.4f} {efficiency * 100:<13.1f} "
              + "  ".join(f"{s:+.2f}" for s in steps))


if __name__ == "__main__":
    main()
