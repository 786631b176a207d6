import cmath
import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.stats import norm

FREQUENCY = 13.56e6
OMEGA = 2 * math.pi * FREQUENCY
BIT_TIME = 4e-6                    # 250 kb/s
ASK_DEPTH = 0.2
TANK_RANGE = (1.0, 3.0)            # differential peak, V
OFFSET_SIGMAS = 3                  # a part at three sigma of the untrimmed offset
UNIT_WEIGHTS = (1, 2, 4, 8)
UNITS = sum(UNIT_WEIGHTS)


def checked(name, value, positive=True):
    """A parameter as a finite float, positive where it must be; anything else raises."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"parameter {name} = {number} is not finite")
    if positive and number <= 0:
        raise ValueError(f"parameter {name} = {number} must be positive")
    return number


def from_mapping(cls, values):
    """A dataclass filled from a mapping, every field present and numeric."""
    missing = [item.name for item in fields(cls) if item.name not in values]
    if missing:
        raise ValueError(f"{cls.__name__}: missing {', '.join(missing)}")
    unknown = sorted(set(values) - {item.name for item in fields(cls)})
    if unknown:
        raise ValueError(f"{cls.__name__}: unknown {', '.join(unknown)}")
    return cls(**{item.name: values[item.name] for item in fields(cls)})


# LINK
@dataclass(frozen=True)
class Link:
    coil: float = 4.4e-6
    coil_loss: float = 4.165               # Q = 90 at 13.56 MHz
    primary_tune: float = 31.31e-12
    source_resistance: float = 50.0
    load: float = 2178.0                   # differential, centre-tapped
    tank: float = 31.92e-12                # C2
    node_capacitance: float = 156e-15      # rest of the top, each tank node to ground

    def __post_init__(self):
        for item in fields(self):
            checked(item.name, getattr(self, item.name), positive=item.name != "node_capacitance")
        if self.node_capacitance < 0:
            raise ValueError(f"parameter node_capacitance = {self.node_capacitance} is negative")


@dataclass(frozen=True)
class Operating:
    primary_current: complex
    tank_voltage: complex
    delivered_power: float
    load_power: float

    @property
    def efficiency(self):
        return self.load_power / self.delivered_power


def solve(k, bank_admittance, link=Link(), source=1.0):
    """The link at 13.56 MHz for a source of peak amplitude source behind the 50 ohm.

    bank_admittance is the bank's differential admittance across the tank.
    """
    k = checked("k", k)
    mutual = k * link.coil
    tank_admittance = (1j * OMEGA * link.tank + 1 / link.load
                       + 1j * OMEGA * link.node_capacitance / 2 + bank_admittance)
    tank = 1 / tank_admittance
    secondary = link.coil_loss + 1j * OMEGA * link.coil + tank
    reflected = (OMEGA * mutual) ** 2 / secondary
    primary = (link.source_resistance + link.coil_loss + 1j * OMEGA * link.coil
               + 1 / (1j * OMEGA * link.primary_tune))
    current = source / (primary + reflected)
    tank_voltage = -1j * OMEGA * mutual * current / secondary * tank
    delivered = 0.5 * abs(current) ** 2 * (link.coil_loss + reflected.real)
    load_power = 0.5 * abs(tank_voltage) ** 2 / link.load
    return Operating(current, tank_voltage, delivered, load_power)


# BANK
@dataclass(frozen=True)
class Unit:
    """One half of a unit, from its tank node to ground: the cap in series with the switch."""
    cap: float                  # F
    cap_resistance: float       # ohm, in series with the cap
    on_resistance: float        # ohm, closed switch
    off_capacitance: float      # F, open switch drain to ground
    off_resistance: float       # ohm, open switch loss in parallel

    def __post_init__(self):
        for item in fields(self):
            checked(item.name, getattr(self, item.name), positive=item.name != "cap_resistance")
        if self.cap_resistance < 0:
            raise ValueError(f"parameter cap_resistance = {self.cap_resistance} is negative")

    def admittance(self, closed):
        switch = (self.on_resistance if closed
                  else 1 / (1j * OMEGA * self.off_capacitance + 1 / self.off_resistance))
        return 1 / (self.cap_resistance + 1 / (1j * OMEGA * self.cap) + switch)


@dataclass(frozen=True)
class Bank:
    unit: Unit
    fixed: complex = 0j         # each half at every code: wiring and dummies

    def admittance(self, code):
        """Differential admittance: the two halves in series through ground."""
        if int(code) != code or not 0 <= code < 2 ** len(UNIT_WEIGHTS):
            raise ValueError(f"code {code} is outside 0 to 15")
        closed = sum(weight for bit, weight in enumerate(UNIT_WEIGHTS) if int(code) >> bit & 1)
        half = (self.fixed + closed * self.unit.admittance(True)
                + (UNITS - closed) * self.unit.admittance(False))
        return half / 2


def bank_from_measurement(unit, half_admittance_code0):
    """The bank whose code 0 matches a measured half admittance, the rest put in fixed."""
    return Bank(unit, complex(half_admittance_code0) - UNITS * unit.admittance(False))


def depth(bank, code, k, link=Link()):
    """Step in primary current from code 0 to code, in percent."""
    reference = abs(solve(k, bank.admittance(0), link).primary_current)
    return 100 * (abs(solve(k, bank.admittance(code), link).primary_current) / reference - 1)


def efficiency(bank, code, k, link=Link()):
    return 100 * solve(k, bank.admittance(code), link).efficiency


def worst_depth(bank, code, couplings, link=Link()):
    """Smallest step over the couplings, and the coupling that gives it."""
    if not len(couplings):
        raise ValueError("no coupling given")
    steps = [(depth(bank, code, k, link), k) for k in couplings]
    return min(steps)


def depth_error_ratio(model_pct, transistor_pct):
    """|model - transistor| over the larger of 15% of the transistor step and 0.3 points."""
    allowed = max(0.15 * abs(transistor_pct), 0.3)
    return abs(model_pct - transistor_pct) / allowed


# DOWNLINK
@dataclass(frozen=True)
class Receiver:
    """Detector and comparator as the slicer sees them, all at the comparator's input."""
    tank_points: tuple          # V, tank amplitudes of the detector runs
    steps: tuple                # V, envelope step for the 20% ASK step at each
    noise_rms: float            # V, detector and comparator together
    noise_bandwidth: float      # Hz
    offset_mean: float          # V
    offset_sigma: float         # V
    hysteresis: float           # V

    def __post_init__(self):
        if len(self.tank_points) != len(self.steps) or len(self.steps) < 2:
            raise ValueError("the envelope step needs two or more tank amplitudes, one step each")
        points = [checked("tank_points", value) for value in self.tank_points]
        if sorted(points) != points or len(set(points)) != len(points):
            raise ValueError("tank_points must rise")
        for value in self.steps:
            checked("steps", value)
        for name in ("noise_rms", "noise_bandwidth", "offset_sigma", "hysteresis"):
            checked(name, getattr(self, name))
        checked("offset_mean", self.offset_mean, positive=False)


def envelope_step(receiver, tank_vpk):
    """Envelope step for a 20% ASK step, between the measured amplitudes."""
    tank_vpk = checked("tank_vpk", tank_vpk)
    low, high = receiver.tank_points[0], receiver.tank_points[-1]
    if not low * (1 - 1e-9) <= tank_vpk <= high * (1 + 1e-9):
        raise ValueError(f"tank amplitude {tank_vpk} V is outside the detector runs, {low} to {high} V")
    return float(np.interp(tank_vpk, receiver.tank_points, receiver.steps))


def slicing_margin(receiver, tank_vpk):
    """Half the step less the offset at three sigma and half the hysteresis."""
    offset = abs(receiver.offset_mean) + OFFSET_SIGMAS * receiver.offset_sigma
    return envelope_step(receiver, tank_vpk) / 2 - offset - receiver.hysteresis / 2


def bit_error_rate(receiver, tank_vpk):
    """A Gaussian tail at each independent noise sample of a bit, summed over the bit.

    Slicing is taken at the bit's 2 x bandwidth x bit time independent samples, each with the
    probability that the noise passes the margin, so the sum bounds the rate from above.
    """
    margin = slicing_margin(receiver, tank_vpk)
    if margin <= 0:
        return 0.5
    samples = max(1.0, 2 * receiver.noise_bandwidth * BIT_TIME)
    return min(0.5, samples * norm.sf(margin / receiver.noise_rms))


def log10_bit_error_rate(receiver, tank_vpk):
    """The same in decades, where the rate itself is below the smallest float."""
    margin = slicing_margin(receiver, tank_vpk)
    if margin <= 0:
        return math.log10(0.5)
    samples = max(1.0, 2 * receiver.noise_bandwidth * BIT_TIME)
    return min(math.log10(0.5), math.log10(samples) + norm.logsf(margin / receiver.noise_rms) / math.log(10))


def tank_against_coupling(bank_admittance, couplings, tank_at_first, link=Link()):
    """Tank amplitude over k for a reader drive that gives tank_at_first at the first k.

    The power receiver holds the tank at the top of its range, so the amplitude is clipped there.
    """
    couplings = [checked("k", k) for k in couplings]
    if not couplings:
        raise ValueError("no coupling given")
    per_volt = [abs(solve(k, bank_admittance, link).tank_voltage) for k in couplings]
    drive = tank_at_first / per_volt[0]
    return [min(TANK_RANGE[1], drive * value) for value in per_volt]


# CODE SEARCH
def tank_dip(bank, code, k, link=Link()):
    """Change of the tank amplitude from code 0 to code, as a fraction, negative for a dip."""
    reference = abs(solve(k, bank.admittance(0), link).tank_voltage)
    return abs(solve(k, bank.admittance(code), link).tank_voltage) / reference - 1


def best_code(bank, k, link=Link()):
    """Largest code whose tank dip stays within half the ASK depth."""
    codes = range(2 ** len(UNIT_WEIGHTS))
    return max(code for code in codes if -tank_dip(bank, code, k, link) <= ASK_DEPTH / 2)
