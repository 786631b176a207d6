#!/usr/bin/env python3
"""Downlink bit-error rate of the model at k = 0.04, from detector and comparator runs at one corner."""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.dunlink_model import (Receiver, bit_error_rate, envelope_step,  # noqa: E402
                                 log10_bit_error_rate, slicing_margin, tank_against_coupling)
from model.ngspice import SimulationError, run, workdir  # noqa: E402

BOLTZMANN = 1.380649e-23
CARRIER = 1 / 13.56e6

# ENVELOPE STEP
TANK_POINTS = (1.0, 2.0, 3.0)      # V differential peak
READER_PER_VOLT = 0.7078           # open-circuit source peak per volt of tank at k = 0.04 (tools/link.py)
TANK_TOLERANCE = 0.03              # the tank without the bank must still reach its amplitude
ENABLE_AT = 0.5e-6
KEY_AT = 7e-6                      # after ready and the reference release at every corner
HALF_BIT = 2e-6
ENV_SETTLE = 0.1e-6                # read this long before the end of the half-bit, as in the downlink bench
WINDOW = 2 * CARRIER               # averages out the carrier ripple on env
DRIFT_LIMIT = 0.05                 # of the step, over the microsecond before the key

# NOISE
NOISE_POINTS = 20                  # a decade
NOISE_BAND = (1e3, 1e9)            # Hz; below 1 kHz the comparator's flicker noise acts as offset drift
RESISTOR_CHECK_AT = 100e3
RESISTOR_TOLERANCE = 0.1
NOISE_PAST = 2e-3                  # V past the rising trip point
SPREAD_LIMIT = 0.2                 # V between side_n and side_p, inside the first stage's linear range
LATCH_LIMIT = 0.1                  # of VDDH, dn from its low rail

# OFFSET
SEEDS = range(1, 31)
SWEEP_SPAN = 30e-3                 # V each side of the common mode
SWEEP_STEP = 0.1e-3
NOMINAL_STEP = 0.02e-3


class MeasurementError(ValueError):
    pass


# MEASUREMENTS
def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    if any(len(line) != len(header) for line in lines[1:]):
        raise MeasurementError(f"{path} has a row whose length differs from its header")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def checked_pair(first, second, what, points, values):
    """Two arrays of one length, two or more points, every value finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or len(first) < 2:
        raise MeasurementError(f"a {what} needs two or more {points}, one {values} each")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"the {what} holds a value that is not finite")
    return first, second


def checked_spectrum(frequency, density):
    frequency, density = checked_pair(frequency, density, "spectrum", "frequencies", "density")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasurementError("a power density is negative")
    return frequency, density


def band_power(frequency, density):
    """Integral of a power density (V^2/Hz) over its frequencies, trapezoidal in log frequency."""
    frequency, density = checked_spectrum(frequency, density)
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def noise_bandwidth(frequency, density):
    """Equivalent bandwidth of a power density, (integral of S)^2 over integral of S^2.

    This is the bandwidth whose 2 B T independent samples the model counts in a bit. It equals B
    for a flat band, and unlike the integral over the peak density it is not set by flicker noise
    at the low end of the band.
    """
    power = band_power(frequency, density)
    square = band_power(frequency, np.asarray(density, dtype=float) ** 2)
    if power <= 0 or square <= 0:
        raise MeasurementError("the spectrum holds no noise")
    return power ** 2 / square


def referred_spectra(frequency, detector, comparator_out, comparator_in):
    """Detector and comparator power densities at the comparator's input, as its decision sees them.

    Arguments are ngspice densities in V/sqrt(Hz): the detector's at env against ref, and the
    comparator's at its decision nodes and referred to its input. Their ratio is the comparator's
    gain, and both densities are weighted by that gain over its largest value, so that the
    comparator's own band limits what it resolves.
    """
    frequency, detector = checked_spectrum(frequency, detector)
    _, comparator_out = checked_spectrum(frequency, comparator_out)
    _, comparator_in = checked_spectrum(frequency, comparator_in)
    if np.any(comparator_in <= 0):
        raise MeasurementError("the comparator's input-referred noise is zero at some frequency")
    gain = comparator_out / comparator_in
    if gain.max() <= 0:
        raise MeasurementError("the comparator shows no gain")
    weight = (gain / gain.max()) ** 2
    return detector ** 2 * weight, comparator_in ** 2 * weight


def resistor_noise_ratio(frequency, output, input_referred, at, temperature):
    """Noise power of a lone resistor over 4kTR, with R its transimpedance from a current source."""
    frequency, output = checked_spectrum(frequency, output)
    _, input_referred = checked_spectrum(frequency, input_referred)
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if output[index] <= 0 or input_referred[index] <= 0:
        raise MeasurementError("the resistor makes no noise")
    resistance = output[index] / input_referred[index]
    kelvin = temperature + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"temperature {temperature} C is below absolute zero")
    return output[index] ** 2 / (4 * BOLTZMANN * kelvin * resistance)


def trip_point(inputs, outputs, threshold, rising):
    """Input at which a swept comparator output passes threshold, halfway between the two samples.

    The output must start on the far side and pass exactly once.
    """
    inputs, outputs = checked_pair(inputs, outputs, "sweep", "points", "output")
    high = outputs > threshold
    if high[0] == rising:
        raise MeasurementError("the output starts on the wrong side of its threshold")
    passes = np.nonzero(high[1:] != high[:-1])[0]
    if len(passes) != 1:
        raise MeasurementError(f"the output passes its threshold {len(passes)} times, not once")
    index = passes[0]
    return float((inputs[index] + inputs[index + 1]) / 2)


def offset_statistics(trips):
    """Mean and sample deviation of the offset, the middle of the two trip points, over samples."""
    if len(trips) < 2:
        raise MeasurementError("an offset spread needs two or more samples")
    offsets = []
    for rise, fall in trips:
        if not (math.isfinite(rise) and math.isfinite(fall)):
            raise MeasurementError("a trip point is not finite")
        if rise <= fall:
            raise MeasurementError(f"the rising trip {rise} lies at or below the falling trip {fall}")
        offsets.append((rise + fall) / 2)
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1))


# DECKS
SUPPLIES = """
vsupl vddl 0 {vdd}
vsuph vddh 0 {vddh}
"""

RECEIVE_PATH = """
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh 0 dunlink_bias
xenvdet tank_p tank_n env ref ibdet ibboost ready enh enhb 0 vddh 0 dunlink_envdet
xcomp env ref rx ibcomp en enhb vddl vddh 0 dunlink_comp
* wire loads of the top
cwire_tank_p tank_p 0 100f
cwire_tank_n tank_n 0 100f
cwire_env env 0 10f
cwire_ref ref 0 10f
crx rx 0 50f
"""


def step_deck(tank_vpk):
    return f"""
.include {ROOT / 'benches' / 'link.inc'}

.param k = 0.04
.param tank_vpk = {tank_vpk}
.param ten = {ENABLE_AT}
.param tkey = {KEY_AT}

* READER
vkey key 0 pwl(0 1 {{tkey}} 1 {{tkey + 50n}} 0.8)
breader drive 0 v = {READER_PER_VOLT} * tank_vpk * v(key) * sin(2 * pi * 13.56meg * time)
{SUPPLIES}
ven en_s 0 pwl(0 0 {{ten}} 0 {{ten + 5n}} {{vdd}})
ren en_s en 1k
{RECEIVE_PATH}
* Gear damps the link's resonators, as in the downlink bench.
.options method=trap
.tran 2.5n {KEY_AT + HALF_BIT} 0 2.5n

.control
save v(env) v(ref) v(tank_p) v(tank_n)
run
let tankd = v(tank_p) - v(tank_n)
let slice = v(env) - v(ref)
meas tran tank_max max tankd from={KEY_AT - 1e-6} to={KEY_AT}
meas tran early avg slice from={KEY_AT - 1e-6 - WINDOW} to={KEY_AT - 1e-6}
meas tran before avg slice from={KEY_AT - WINDOW} to={KEY_AT}
meas tran after avg slice from={KEY_AT + HALF_BIT - ENV_SETTLE - WINDOW} to={KEY_AT + HALF_BIT - ENV_SETTLE}
meas tran ref_level avg v(ref) from={KEY_AT - WINDOW} to={KEY_AT}
let step = before - after
let drift = before - early
echo "tank_vpk = $&tank_max"
echo "step_v = $&step"
echo "drift_v = $&drift"
echo "ref_v = $&ref_level"
.endc
"""


def detector_noise_deck():
    points = f"dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
    return f"""
.include {ROOT / 'benches' / 'link.inc'}

.param k = 0.04
vreader drive 0 dc 0 ac 1
{SUPPLIES}
ven en_s 0 {{vdd}}
ren en_s en 1k
{RECEIVE_PATH}
* LONE POLY RESISTORS
ippd 0 ppd dc 0 ac 1
xrppd ppd 0 0 rppd w=0.5u l=97.5u b=0
ihigh 0 high dc 0 ac 1
xrhigh high 0 0 rhigh w=0.5u l=85u b=0

* KLU breaks .noise
.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let ready_v = v(ready)
let early_v = v(xenvdet.early)
echo "ready_v = $&ready_v"
echo "early_v = $&early_v"
noise v(env, ref) vreader {points}
setplot previous
wrdata detector_noise.txt onoise_spectrum
noise v(ppd) ippd {points}
setplot previous
wrdata rppd_noise.txt onoise_spectrum inoise_spectrum
noise v(high) ihigh {points}
setplot previous
wrdata rhigh_noise.txt onoise_spectrum inoise_spectrum
.endc
"""


def comparator_deck(common_mode, analysis, offset=0.0):
    """The comparator biased from the bias block, whose detector output carries the detector's gate
    bias unit that stays on after the pre-charge. Its inputs are fed through low, noiseless
    resistors, so that the detector's output filter and resistor noise are counted once, in the
    detector run."""
    return f"""

.param vcm = {common_mode}
.param offset = {offset}
{SUPPLIES}
ven en_s 0 {{vdd}}
ren en_s en 1k
xbias en ibdet ibboost ibcomp ready enh enhb loop loop vddl vddh 0 dunlink_bias
* The detector's gate bias diode that stays on after the pre-charge. ibboost is left open, as the
* detector leaves it then.
xdetload1 ibdet ibdet 0 0 sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* INPUTS
vin inp_s 0 dc {{vcm + offset}} ac 1
rin inp_s inp 1k noisy=0
vref inn_s 0 dc {{vcm}}
rref inn_s inn 1k noisy=0

xcomp inp inn rx ibcomp en enhb vddl vddh 0 dunlink_comp
crx rx 0 50f
{analysis}
"""


def comparator_noise_deck(common_mode, offset):
    points = f"dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
    # The comparator is linearised just past its rising trip point, where the output can only be
    # high. There the decision stage is latched, so the loop through the steered hysteresis current
    # is open, and the first stage is in its linear range about side_p.
    return comparator_deck(common_mode, f"""
.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let spread = v(xcomp.side_n) - v(xcomp.side_p)
let latched = v(xcomp.dn)
echo "spread_v = $&spread"
echo "latched_v = $&latched"
noise v(xcomp.side_p, xcomp.side_n) vin {points}
setplot previous
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
""", offset)


def offset_deck(common_mode, name, step):
    low, high = common_mode - SWEEP_SPAN, common_mode + SWEEP_SPAN
    # A DC sweep starts from the previous point, so it stays on its branch of the positive
    # feedback until that branch ends. The sweeps start outside the hysteresis, where there is one.
    return comparator_deck(common_mode, f"""
.control
set wr_singlescale
set wr_vecnames
dc vin {low} {high} {step}
let input = v(inp) - v(inn)
wrdata {name}_up.txt input v(rx)
dc vin {high} {low} {-step}
let input = v(inp) - v(inn)
wrdata {name}_down.txt input v(rx)
.endc
""")


# RUNS
def envelope_steps():
    steps, tanks, reference = [], [], None
    for tank_vpk in TANK_POINTS:
        figures = run(f"step_{tank_vpk:g}v", step_deck(tank_vpk), ["tank_vpk", "step_v", "drift_v", "ref_v"])
        if abs(figures["tank_vpk"] / tank_vpk - 1) > TANK_TOLERANCE:
            raise MeasurementError(f"the tank reached {figures['tank_vpk']:.3f} V for {tank_vpk} V")
        if figures["step_v"] <= 0:
            raise MeasurementError(f"no envelope step at {tank_vpk} V")
        if abs(figures["drift_v"]) > DRIFT_LIMIT * figures["step_v"]:
            raise MeasurementError(f"env against ref still moves before the key at {tank_vpk} V")
        steps.append(figures["step_v"])
        tanks.append(figures["tank_vpk"])
        # comparator common mode from the smallest tank
        if reference is None:
            reference = figures["ref_v"]
    return steps, tanks, reference


def sweep_trips(common_mode, name, step, seed=None):
    run(name, offset_deck(common_mode, name, step), [], seed=seed)
    folder = workdir()
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    up = read_columns(folder / f"{name}_up.txt", ["input", "v(rx)"])
    down = read_columns(folder / f"{name}_down.txt", ["input", "v(rx)"])
    return (trip_point(up["input"], up["v(rx)"], threshold, rising=True),
            trip_point(down["input"], down["v(rx)"], threshold, rising=False))


def noise(common_mode, offset):
    # An estimate from .noise at the operating point without carrier. ngspice has no periodic noise
    # analysis and its devices are silent in transient, so the followers conducting only at the
    # carrier peaks is not seen.
    figures = run("detector_noise", detector_noise_deck(), ["ready_v", "early_v"])
    vddh = float(os.environ["SIGNOFF_VDDH"])
    if figures["ready_v"] < vddh / 2 or figures["early_v"] > vddh / 2:
        raise MeasurementError("the detector's operating point is not the ready state")
    folder = workdir()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    ratios = {}
    for name in ("rppd", "rhigh"):
        spectrum = read_columns(folder / f"{name}_noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        ratios[name] = resistor_noise_ratio(spectrum["frequency"], spectrum["onoise_spectrum"],
                                            spectrum["inoise_spectrum"], RESISTOR_CHECK_AT, temperature)
        if abs(ratios[name] - 1) > RESISTOR_TOLERANCE:
            raise MeasurementError(f"{name} noise reads {ratios[name]:.3f} of 4kTR")

    figures = run("comparator_noise", comparator_noise_deck(common_mode, offset), ["spread_v", "latched_v"])
    if abs(figures["spread_v"]) > SPREAD_LIMIT:
        raise MeasurementError("the comparator's first stage is not in its linear range")
    if figures["latched_v"] > LATCH_LIMIT * vddh:
        raise MeasurementError("the comparator's decision stage is not latched high")
    detector = read_columns(folder / "detector_noise.txt", ["frequency", "onoise_spectrum"])
    comparator = read_columns(folder / "comparator_noise.txt",
                              ["frequency", "onoise_spectrum", "inoise_spectrum"])
    if not np.allclose(detector["frequency"], comparator["frequency"], rtol=1e-9):
        raise MeasurementError("the detector and comparator spectra are on different frequencies")
    frequency = detector["frequency"]
    detector_power, comparator_power = referred_spectra(
        frequency, detector["onoise_spectrum"], comparator["onoise_spectrum"], comparator["inoise_spectrum"])
    return {
        "detector": math.sqrt(band_power(frequency, detector_power)),
        "comparator": math.sqrt(band_power(frequency, comparator_power)),
        "bandwidth": noise_bandwidth(frequency, detector_power + comparator_power),
        "ratios": ratios,
    }


def main():
    steps, tanks, common_mode = envelope_steps()
    hysteresis_trips = sweep_trips(common_mode, "offset_nominal", NOMINAL_STEP)
    noises = noise(common_mode, hysteresis_trips[0] + NOISE_PAST)
    trips = [sweep_trips(common_mode, f"offset_{seed}", SWEEP_STEP, seed=seed) for seed in SEEDS]
    offset_mean, offset_sigma = offset_statistics(trips)

    # Detector and comparator noise are independent, so their powers add. The offset enters the
    # slicing margin as |mean| + 3 sigma of the mismatch samples, and half the hysteresis of the
    # sample without mismatch is taken from it as well.
    receiver = Receiver(
        tank_points=TANK_POINTS,
        steps=tuple(steps),
        noise_rms=math.hypot(noises["detector"], noises["comparator"]),
        noise_bandwidth=noises["bandwidth"],
        offset_mean=offset_mean,
        offset_sigma=offset_sigma,
        hysteresis=hysteresis_trips[0] - hysteresis_trips[1],
    )
    tank = TANK_POINTS[0]
    figures = {
        "tank_vpk": tanks[0],
        "env_step_mv": envelope_step(receiver, tank) * 1e3,
        "env_step_3v_mv": steps[-1] * 1e3,
        "common_mode_v": common_mode,
        "noise_detector_uv": noises["detector"] * 1e6,
        "noise_comparator_uv": noises["comparator"] * 1e6,
        "noise_uv": receiver.noise_rms * 1e6,
        "noise_bandwidth_mhz": receiver.noise_bandwidth * 1e-6,
        "rppd_noise_ratio": noises["ratios"]["rppd"],
        "rhigh_noise_ratio": noises["ratios"]["rhigh"],
        "offset_mean_mv": offset_mean * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "hysteresis_mv": receiver.hysteresis * 1e3,
        "margin_mv": slicing_margin(receiver, tank) * 1e3,
        "ber_k004": bit_error_rate(receiver, tank),
        "ber_log10_k004": log10_bit_error_rate(receiver, tank),
    }
    print("note: noise estimated from .noise at the detector's and comparator's operating points")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Against k, for a reader drive that gives the smallest tank at k = 0.04. The bank's own 23 fF
    # at code 0 is left out of the link here, because this bench does not hold the bank.
    couplings = [round(0.04 + 0.01 * step, 2) for step in range(14)]
    amplitudes = tank_against_coupling(0j, couplings, tank)
    with open(workdir() / "ber.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["k", "tank_vpk", "env_step_mv", "margin_mv", "ber", "ber_log10"])
        for k, amplitude in zip(couplings, amplitudes):
            writer.writerow([k, f"{amplitude:.4f}", f"{envelope_step(receiver, amplitude) * 1e3:.3f}",
                             f"{slicing_margin(receiver, amplitude) * 1e3:.3f}",
                             f"{bit_error_rate(receiver, amplitude):.4g}",
                             f"{log10_bit_error_rate(receiver, amplitude):.2f}"])


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError, KeyError) as error:
        print(f"model_ber: {error}", file=sys.stderr)
        sys.exit(1)
