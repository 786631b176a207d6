import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_ber"
sys.path.insert(0, str(ROOT / "benches"))
import model_ber as b  # noqa: E402

KT_27 = 1.380649e-23 * 300.15
FREQUENCY = np.logspace(0, 10, 201)     # 20 points a decade, as the bench


# SPECTRA
def test_white_band_power():
    density = np.full_like(FREQUENCY, 4e-16)
    assert b.band_power(FREQUENCY, density) == pytest.approx(4e-16 * (1e10 - 1), rel=2e-3)


def test_flicker_band_power():
    density = 1e-12 / FREQUENCY
    assert b.band_power(FREQUENCY, density) == pytest.approx(1e-12 * math.log(1e10), rel=1e-9)


def test_single_pole_power_and_bandwidth():
    corner = 1e6
    density = 1e-15 / (1 + (FREQUENCY / corner) ** 2)
    assert b.band_power(FREQUENCY, density) == pytest.approx(1e-15 * math.pi / 2 * corner, rel=5e-3)
    # statistical bandwidth of one pole is pi fc, twice its classic noise bandwidth
    assert b.noise_bandwidth(FREQUENCY, density) == pytest.approx(math.pi * corner, rel=5e-3)


def test_flat_band_bandwidth():
    frequency = np.linspace(1e3, 2e6, 2000)
    density = np.full_like(frequency, 3e-15)
    assert b.noise_bandwidth(frequency, density) == pytest.approx(2e6 - 1e3, rel=1e-3)


def test_bandwidth_ignores_scale():
    density = 1 / (1 + (FREQUENCY / 3e5) ** 2)
    assert b.noise_bandwidth(FREQUENCY, 1e-18 * density) == pytest.approx(b.noise_bandwidth(FREQUENCY, density))


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-16]),
    ([1e3, 1e4], [1e-16]),
    ([1e4, 1e3], [1e-16, 1e-16]),
    ([0, 1e3], [1e-16, 1e-16]),
    ([1e3, 1e4], [1e-16, -1e-16]),
    ([1e3, 1e4], [1e-16, float("nan")]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(b.MeasurementError):
        b.band_power(frequency, density)


def test_silent_spectrum_has_no_bandwidth():
    with pytest.raises(b.MeasurementError):
        b.noise_bandwidth(FREQUENCY, np.zeros_like(FREQUENCY))


# REFERRED SPECTRA
def comparator(gain):
    """Comparator densities for a given gain: 50 nV/sqrt(Hz) at the input."""
    inputs = np.full_like(FREQUENCY, 50e-9)
    return gain * inputs, inputs


def test_referred_spectra_weights_by_comparator_gain():
    gain = 40 / np.sqrt(1 + (FREQUENCY / 1e6) ** 2)
    out, inputs = comparator(gain)
    detector = np.full_like(FREQUENCY, 100e-9)
    detector_power, comparator_power = b.referred_spectra(FREQUENCY, detector, out, inputs)
    at_corner = int(np.argmin(abs(FREQUENCY - 1e6)))
    assert detector_power[0] == pytest.approx(1e-14, rel=1e-9)
    assert comparator_power[0] == pytest.approx(2.5e-15, rel=1e-9)
    assert detector_power[at_corner] == pytest.approx(0.5e-14, rel=1e-9)
    assert comparator_power[at_corner] == pytest.approx(1.25e-15, rel=1e-9)


@pytest.mark.parametrize("peak_first", [True, False])
def test_referred_spectra_normalise_to_largest_gain(peak_first):
    gain = np.where(FREQUENCY < 1e5, 10.0, 30.0)
    if peak_first:
        gain = gain[::-1]
    out, inputs = comparator(gain)
    detector = np.full_like(FREQUENCY, 100e-9)
    detector_power, _ = b.referred_spectra(FREQUENCY, detector, out, inputs)
    assert detector_power.max() == pytest.approx(1e-14, rel=1e-9)
    assert detector_power.min() == pytest.approx(1e-14 / 9, rel=1e-9)


def test_referred_spectra_need_input_noise():
    out, inputs = comparator(np.full_like(FREQUENCY, 10.0))
    inputs[5] = 0
    with pytest.raises(b.MeasurementError):
        b.referred_spectra(FREQUENCY, np.full_like(FREQUENCY, 1e-7), out, inputs)


def test_referred_spectra_need_one_grid():
    out, inputs = comparator(np.full_like(FREQUENCY, 10.0))
    with pytest.raises(b.MeasurementError):
        b.referred_spectra(FREQUENCY, np.full_like(FREQUENCY, 1e-7), out[:-1], inputs[:-1])


# RESISTOR NOISE CHECK
def resistor(resistance, kt=KT_27, scale=1.0):
    output = np.full_like(FREQUENCY, math.sqrt(4 * kt * resistance * scale))
    return output, output / resistance


def test_thermal_resistor_reads_one():
    output, inputs = resistor(50e3)
    assert b.resistor_noise_ratio(FREQUENCY, output, inputs, 1e5, 27) == pytest.approx(1, rel=1e-6)


def test_resistor_ratio_follows_power_and_temperature():
    output, inputs = resistor(250e3, scale=2)
    assert b.resistor_noise_ratio(FREQUENCY, output, inputs, 1e5, 27) == pytest.approx(2, rel=1e-6)
    output, inputs = resistor(250e3, kt=1.380649e-23 * 358.15)
    assert b.resistor_noise_ratio(FREQUENCY, output, inputs, 1e5, 85) == pytest.approx(1, rel=1e-6)
    assert b.resistor_noise_ratio(FREQUENCY, output, inputs, 1e5, 27) == pytest.approx(358.15 / 300.15, rel=1e-6)


def test_resistor_read_at_the_nearest_frequency():
    output, inputs = resistor(50e3)
    output = np.where(FREQUENCY > 2e5, output * 10, output)
    assert b.resistor_noise_ratio(FREQUENCY, output, inputs, 1e5, 27) == pytest.approx(1, rel=1e-6)
    assert b.resistor_noise_ratio(FREQUENCY, output, inputs, 1e6, 27) == pytest.approx(10, rel=1e-6)


def test_silent_resistor_fails():
    output, inputs = resistor(50e3)
    with pytest.raises(b.MeasurementError):
        b.resistor_noise_ratio(FREQUENCY, np.zeros_like(output), inputs, 1e5, 27)
    with pytest.raises(b.MeasurementError):
        b.resistor_noise_ratio(FREQUENCY, np.zeros_like(output), np.zeros_like(output), 1e5, 27)


# TRIP POINTS
SWEEP = np.round(np.arange(-30, 30.05, 0.1), 6) * 1e-3


def test_rising_trip():
    output = np.where(SWEEP > 3.05e-3, 1.2, 0.0)
    assert b.trip_point(SWEEP, output, 0.6, rising=True) == pytest.approx(3.05e-3, abs=1e-9)


def test_falling_trip_on_a_falling_sweep():
    sweep = SWEEP[::-1]
    output = np.where(sweep > -2.05e-3, 1.2, 0.0)
    assert b.trip_point(sweep, output, 0.6, rising=False) == pytest.approx(-2.05e-3, abs=1e-9)


def test_trip_starting_on_the_wrong_side_fails():
    output = np.where(SWEEP > 3.05e-3, 0.0, 1.2)
    with pytest.raises(b.MeasurementError):
        b.trip_point(SWEEP, output, 0.6, rising=True)


@pytest.mark.parametrize("output", [
    np.zeros_like(SWEEP),
    np.where(abs(SWEEP - 1e-3) < 0.5e-3, 1.2, 0.0),
])
def test_trip_needs_exactly_one_pass(output):
    with pytest.raises(b.MeasurementError):
        b.trip_point(SWEEP, output, 0.6, rising=True)


def test_garbled_sweep_fails():
    output = np.where(SWEEP > 0, 1.2, 0.0)
    output[10] = float("nan")
    with pytest.raises(b.MeasurementError):
        b.trip_point(SWEEP, output, 0.6, rising=True)
    with pytest.raises(b.MeasurementError):
        b.trip_point(SWEEP[:-1], output, 0.6, rising=True)


# OFFSET STATISTICS
def test_offset_mean_and_sample_deviation():
    trips = [(5e-3, -3e-3), (7e-3, -1e-3)]       # offsets 1 and 3 mV
    mean, sigma = b.offset_statistics(trips)
    assert mean == pytest.approx(2e-3)
    assert sigma == pytest.approx(math.sqrt(2) * 1e-3)
    assert b.offset_statistics(trips[::-1]) == pytest.approx((mean, sigma))


def test_offset_sign():
    mean, _ = b.offset_statistics([(-1e-3, -9e-3), (0.0, -8e-3)])
    assert mean == pytest.approx(-4.5e-3)


@pytest.mark.parametrize("trips", [
    [(5e-3, -3e-3)],
    [(5e-3, -3e-3), (-3e-3, 5e-3)],
    [(5e-3, -3e-3), (2e-3, 2e-3)],
    [(5e-3, -3e-3), (float("nan"), -1e-3)],
])
def test_bad_trips_fail(trips):
    with pytest.raises(b.MeasurementError):
        b.offset_statistics(trips)


# WRDATA FILES
def test_reads_columns_by_name():
    columns = b.read_columns(CASES / "resistor_noise.txt", ["inoise_spectrum", "frequency"])
    assert list(columns["frequency"]) == [1e3, 1e4, 1e5]
    assert list(columns["inoise_spectrum"]) == [4e-13, 4e-13, 3.9e-13]


@pytest.mark.parametrize("name", [
    "resistor_noise_no_input.txt",
    "resistor_noise_garbled.txt",
    "resistor_noise_short_row.txt",
    "absent.txt",
])
def test_bad_file_fails(name):
    with pytest.raises(b.MeasurementError):
        b.read_columns(CASES / name, ["frequency", "onoise_spectrum", "inoise_spectrum"])


# BENCH
def test_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_ber.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ber_k004" not in result.stdout
