# Tests of the pole fit

import math
from pathlib import Path

import numpy as np
import pytest

from novif import measure, poles, ringdown
from novif.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sweep(start=2e6, stop=12.5e6, per_decade=1000):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def bandpass_response(frequency, centre, q, gain=14):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * centre
    return -gain * (s * w0 / abs(q)) / (s**2 + s * w0 / q + w0**2)


def op_amp_lag(frequency, *corners):
    """Real poles far above the band, as the op-amps add."""
    lag = np.ones(len(frequency), complex)
    for corner in corners:
        lag /= 1 + 1j * np.asarray(frequency) / corner
    return lag


# Known pairs

@pytest.mark.parametrize("centre, q, corners", [
    (5e6, 14, ()),
    (4.6e6, 7, ()),
    (5.3e6, 40, ()),
    (5e6, 14, (214e6, 535e6)),
    (4.8e6, 2, (150e6,)),
])
def test_stable_pair(centre, q, corners):
    frequency = sweep()
    found = poles.pair(frequency, bandpass_response(frequency, centre, q) * op_amp_lag(frequency, *corners))
    assert found[0] == pytest.approx(centre, rel=5e-3)
    assert found[1] == pytest.approx(q, rel=5e-3)
    assert found[2].real < 0


@pytest.mark.parametrize("q, corners", [(-16, ()), (-34, (214e6, 535e6)), (-1.7, ())])
def test_unstable_pair(q, corners):
    frequency = sweep()
    found = poles.pair(frequency, bandpass_response(frequency, 5e6, q) * op_amp_lag(frequency, *corners), centre=5e6)
    assert found[0] == pytest.approx(5e6, rel=5e-3)
    assert found[1] == pytest.approx(q, rel=5e-3)
    assert found[2].real > 0


def test_bandwidth_misreads_an_unstable_pair():
    frequency = sweep()
    response = bandpass_response(frequency, 5e6, -16)
    _, bandwidth_q, _ = measure.bandpass(frequency, response)
    _, pole_q, _ = poles.pair(frequency, response)
    assert bandwidth_q == pytest.approx(16, rel=5e-3)
    assert pole_q == pytest.approx(-16, rel=5e-3)


# Ringing after a pulse

def ringing(q, frequency=5e6, start=0.562e-6, stop=6e-6, rest=0.9):
    time = np.arange(0, stop, 1e-9)
    tau = 2 * q / (2 * np.pi * frequency)
    after = np.clip(time - start, 0, None)
    signal = rest + 0.1 * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after) * (time > start)
    return time, signal


@pytest.mark.parametrize("q", [14, 9, -8])
def test_ringing_gives_the_pole_q(q):
    time, signal = ringing(q)
    frequency, tau, _, _ = ringdown.ring(time, signal, 0.862e-6, 3.0e-6)
    assert frequency == pytest.approx(5e6, rel=2e-3)
    assert ringdown.pole_q(frequency, tau) == pytest.approx(q, rel=5e-3)


def test_ringing_window_too_short():
    time, signal = ringing(14)
    with pytest.raises(MeasureError, match="rising crossings"):
        ringdown.ring(time, signal, 0.862e-6, 1.5e-6)


# Bad data

def test_magnitude_only(tmp_path):
    path = tmp_path / "ac_magnitude.txt"
    frequency = sweep()
    magnitude = np.abs(bandpass_response(frequency, 5e6, 14))
    path.write_text(" frequency v(out)\n" + "".join(f" {f:e} {m:e}\n" for f, m in zip(frequency, magnitude)))
    with pytest.raises(MeasureError, match="no imaginary part") as error:
        poles.read(path)
    assert path.name in str(error.value)


def test_sweep_short_of_the_band():
    frequency = sweep(2e6, 6e6)
    with pytest.raises(MeasureError, match="does not cover"):
        poles.pair(frequency, bandpass_response(frequency, 5e6, 14), centre=5e6)


def test_too_few_points():
    frequency = sweep(per_decade=12)
    with pytest.raises(MeasureError, match="at least"):
        poles.pair(frequency, bandpass_response(frequency, 5e6, 14), centre=5e6)


def test_no_rational_fit():
    frequency = sweep()
    rng = np.random.default_rng(1)
    response = bandpass_response(frequency, 5e6, 14) * (1 + 0.05 * rng.standard_normal(len(frequency)))
    with pytest.raises(MeasureError, match="no rational fit"):
        poles.pair(frequency, response)


@pytest.mark.parametrize("name, words", [
    ("ac_truncated.txt", "2 columns where the header has 3"),
    ("ac_garbled.txt", "not a number"),
    ("ac_short.txt", "does not cover|at least"),
    ("ac_empty.txt", "empty"),
    ("no_such_file.txt", "missing"),
])
def test_bad_table(name, words):
    with pytest.raises(MeasureError, match=words) as error:
        poles.read(CASES / name)
    assert name in str(error.value)
