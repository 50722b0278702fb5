# Tests of the NOVIF measurements

import math
from pathlib import Path

import numpy as np
import pytest

from novif import measure
from novif.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def bandpass_response(frequency, centre, q, gain):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * centre
    return -gain * (s * w0 / q) / (s**2 + s * w0 / q + w0**2)


def sweep(start=2e6, stop=12e6, per_decade=1000):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


# Bandpass

@pytest.mark.parametrize("centre, q, gain", [(5e6, 14, 14), (4.2e6, 7, 3), (6.6e6, 28, 20)])
def test_bandpass_known_response(centre, q, gain):
    found = measure.bandpass(sweep(), bandpass_response(sweep(), centre, q, gain))
    assert found[0] == pytest.approx(centre, rel=2e-4)
    assert found[1] == pytest.approx(q, rel=5e-3)
    assert found[2] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_bandpass_tells_q_apart_from_half_bandwidth():
    low, high = (measure.bandpass(sweep(), bandpass_response(sweep(), 5e6, q, 14))[1] for q in (7, 14))
    assert high / low == pytest.approx(2, rel=1e-2)


def test_bandpass_sweep_cut_above_the_band():
    frequency = sweep(2e6, 5.1e6)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.bandpass(frequency, bandpass_response(frequency, 5e6, 14, 14))


def test_bandpass_sweep_cut_below_the_band():
    frequency = sweep(4.95e6, 12e6)
    with pytest.raises(MeasureError, match="start of the sweep"):
        measure.bandpass(frequency, bandpass_response(frequency, 5e6, 14, 14))


def test_bandpass_peak_at_the_end():
    frequency = sweep(2e6, 4.5e6)
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.bandpass(frequency, bandpass_response(frequency, 5e6, 14, 14))


# Tables

def test_table_complex_column(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(out) v(out) v(in)\n" + "".join(f" {f:e} {f:e} {-f:e} 1\n" for f in range(1, 11)))
    header, data = measure.read_table(path, until=10)
    out = measure.column(header, data, "v(out)")
    assert out[2] == 3 - 3j
    assert measure.column(header, data, "v(in)")[0] == 1


@pytest.mark.parametrize("name, words", [
    ("ac_truncated.txt", "2 columns where the header has 3"),
    ("ac_garbled.txt", "not a number"),
    ("ac_nan.txt", "nan or inf"),
    ("ac_noheader.txt", "no header"),
    ("ac_empty.txt", "empty"),
    ("no_such_file.txt", "missing"),
])
def test_table_bad_file(name, words):
    with pytest.raises(MeasureError, match=words) as error:
        measure.read_table(CASES / name)
    assert name in str(error.value)


def test_table_ends_short():
    with pytest.raises(MeasureError, match="short of 1.2e"):
        measure.read_table(CASES / "ac_short.txt", until=12e6)


def test_table_unknown_vector():
    header, data = measure.read_table(CASES / "ac_short.txt")
    with pytest.raises(MeasureError, match="no vector v\\(lp\\)"):
        measure.column(header, data, "v(lp)", CASES / "ac_short.txt")


def test_table_frequency_must_rise(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(out)\n" + "".join(f" {f} 1\n" for f in (1, 2, 3, 5, 4, 6, 7, 8, 9)))
    with pytest.raises(MeasureError, match="does not rise"):
        measure.read_table(path)


# Tone

def test_tone_amplitude_and_thd():
    time = np.linspace(0, 12e-6, 24001)
    time = time[time <= 12e-6]
    phase = 2 * np.pi * 5e6 * time
    signal = 0.9 + 0.2 * np.sin(phase + 0.3) + 0.002 * np.sin(3 * phase) + 0.0015 * np.cos(2 * phase)
    amplitude, thd = measure.tone(time, signal, 5e6)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert thd == pytest.approx(100 * math.hypot(0.002, 0.0015) / 0.2, rel=2e-2)


def test_tone_too_short():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="periods"):
        measure.tone(time, np.sin(2 * np.pi * 5e6 * time), 5e6)


# Envelope settling

def settling_signal(rising, tau=0.9e-6, start=1e-6, stop=16e-6):
    time = np.linspace(0, stop, int(stop / 1e-9) + 1)
    after = np.maximum(time - start, 0)
    if rising:
        envelope = 0.2 * (1 - np.exp(-after / tau))
    else:
        envelope = 0.2 * (1 + 3 * np.exp(-after / tau))
    return time, 0.9 + envelope * np.sin(2 * np.pi * 5e6 * time)


def test_settle_from_below():
    time, signal = settling_signal(True)
    settle, final = measure.settle_time(time, signal, 5e6, 1e-6)
    # 1 - exp(-t/tau) reaches -1 dB at t = tau ln(1 / (1 - 10^(-1/20)))
    expected = 0.9e-6 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert final == pytest.approx(0.2, rel=1e-3)
    assert settle == pytest.approx(expected, abs=0.25e-6)


def test_settle_from_above():
    time, signal = settling_signal(False)
    settle, _ = measure.settle_time(time, signal, 5e6, 1e-6)
    # 1 + 3 exp(-t/tau) reaches +1 dB at t = tau ln(3 / (10^(1/20) - 1))
    expected = 0.9e-6 * math.log(3 / (10 ** (1 / 20) - 1))
    assert settle == pytest.approx(expected, abs=0.25e-6)


def test_settle_not_reached():
    time, signal = settling_signal(True, tau=10e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(time, signal, 5e6, 1e-6)


# Return ratio and phase margin

def test_return_ratio_of_a_loaded_driver():
    # a driver of gain -A and output impedance Zd into a load Zl has a true return ratio A Zl / (Zl + Zd)
    gain, driver, load = 40 * np.exp(-0.7j), 300 + 200j, 2000 - 500j
    voltage_ratio = gain + driver / load
    current_ratio = (1 + gain) * load / driver
    assert measure.return_ratio(voltage_ratio, current_ratio) == pytest.approx(gain * load / (load + driver))


def two_pole(frequency, dc, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def resonator_dip(frequency, centre=5e6, zero_q=400.0, pole_q=2.0):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * centre
    return (s**2 + s * w0 / zero_q + w0**2) / (s**2 + s * w0 / pole_q + w0**2)


def analytic_margin(dc, first, second):
    """Margin of a two-pole loop at its crossing, solved on a fine grid."""
    frequency = np.logspace(5, 11, 2_000_001)
    ratio = two_pole(frequency, dc, first, second)
    index = np.argmin(np.abs(np.abs(ratio) - 1))
    return 180 + math.degrees(np.angle(ratio[index])), frequency[index]


def test_margin_two_pole():
    frequency = np.logspace(3, math.log10(3e9), 651)
    ratio = two_pole(frequency, 1e4, 2e4, 300e6)
    margin, crossing, count = measure.phase_margin(frequency, ratio)
    expected, at = analytic_margin(1e4, 2e4, 300e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(at, rel=1e-2)
    assert count == 1


def test_margin_skips_the_resonator_dip():
    frequency = np.logspace(3, math.log10(3e9), 651)
    ratio = two_pole(frequency, 1e4, 2e4, 300e6) * resonator_dip(frequency)
    level = 20 * np.log10(np.abs(ratio))
    near = (frequency > 2e6) & (frequency < 12e6)
    assert level[near].min() < 0 < level[near].max()
    margin, crossing, count = measure.phase_margin(frequency, ratio)
    expected, at = analytic_margin(1e4, 2e4, 300e6)
    assert crossing == pytest.approx(at, rel=2e-2)
    assert margin == pytest.approx(expected, abs=1.0)
    assert count == 1


def hump(frequency, centre, height_db, q=3.0):
    s = 2j * np.pi * np.asarray(frequency)
    w0 = 2 * np.pi * centre
    gain = 10 ** (height_db / 20)
    return (s**2 + s * w0 * gain / q + w0**2) / (s**2 + s * w0 / q + w0**2)


@pytest.mark.parametrize("centre, height_db, q, last_is_worse", [(1e9, 30, 8, True), (100e6, -30, 3, False)])
def test_margin_last_of_several_crossings(centre, height_db, q, last_is_worse):
    # a hump above the crossing or a notch below it makes the ratio fall through 0 dB twice above 50 MHz,
    # with the worse margin last in one case and first in the other
    frequency = np.logspace(3, math.log10(3e9), 2001)
    ratio = two_pole(frequency, 1e4, 2e4, 300e6) * hump(frequency, centre, height_db, q)
    level = 20 * np.log10(np.abs(ratio))
    fall = np.nonzero((level[:-1] >= 0) & (level[1:] < 0) & (frequency[1:] > 50e6))[0]
    assert len(fall) == 2
    margins = [(180 + math.degrees(np.angle(ratio[index])) + 180) % 360 - 180 for index in fall]
    assert (margins[1] < margins[0]) == last_is_worse
    margin, crossing, count = measure.phase_margin(frequency, ratio)
    fine = np.logspace(math.log10(frequency[fall[1]]), math.log10(frequency[fall[1] + 1]), 10001)
    exact = two_pole(fine, 1e4, 2e4, 300e6) * hump(fine, centre, height_db, q)
    nearest = np.argmin(np.abs(np.abs(exact) - 1))
    assert crossing == pytest.approx(fine[nearest], rel=1e-3)
    assert margin == pytest.approx((180 + math.degrees(np.angle(exact[nearest])) + 180) % 360 - 180, abs=0.5)
    assert count == 3


def test_margin_negative_for_an_unstable_loop():
    frequency = np.logspace(3, math.log10(3e9), 651)
    s = 2j * np.pi * frequency
    ratio = two_pole(frequency, 1e4, 2e4, 300e6) * np.exp(-s * 1.5e-9)
    margin, _, _ = measure.phase_margin(frequency, ratio)
    assert margin < 0


def test_margin_without_a_crossing_above():
    frequency = np.logspace(3, math.log10(3e9), 651)
    with pytest.raises(MeasureError, match="no falling 0 dB crossing above 50 MHz"):
        measure.phase_margin(frequency, two_pole(frequency, 100, 2e4, 300e6))


# Trim search

def table_search(table, target):
    calls = []

    def centre(code):
        calls.append(code)
        return table[code]

    code, _ = measure.successive_approximation(centre, target)
    return code, calls


def trim_table(fixed=38, range_weight=16.0, bit4_weight=16.0):
    # f0 falls as 1 / sqrt(C), with C = fixed + trim units, trim5 weighing range_weight units and trim4 bit4_weight
    def capacitance(code):
        return fixed + range_weight * (code >> 5) + bit4_weight * (code >> 4 & 1) + (code & 15)
    return [5.5e6 * math.sqrt(56 / capacitance(code)) for code in range(64)]


def test_codes_and_units():
    assert [measure.trim_code(count) for count in (0, 15, 16, 31, 32, 47)] == [0, 15, 32, 47, 48, 63]
    assert all(measure.trim_units(measure.trim_code(count)) == count for count in range(48))
    assert measure.trim_units(20) == measure.trim_units(36) == 20
    with pytest.raises(MeasureError):
        measure.trim_code(48)
    with pytest.raises(MeasureError):
        measure.trim_units(64)


@pytest.mark.parametrize("offset", [0.2, 0.8])
def test_search_finds_the_nearest_code(offset):
    table = trim_table()
    # a target between 9 and 10 trim units, nearer 9 or nearer 10
    target = table[9] + offset * (table[10] - table[9])
    code, calls = table_search(table, target)
    best = min(range(64), key=lambda k: abs(table[k] - target))
    assert code == best == (9 if offset < 0.5 else 10)
    assert len(set(calls)) <= 8


@pytest.mark.parametrize("offset", [0.2, 0.8])
def test_search_in_the_upper_range(offset):
    table = trim_table()
    # 40 and 41 units, codes 56 and 57
    target = table[56] + offset * (table[57] - table[56])
    code, _ = table_search(table, target)
    assert code == (56 if offset < 0.5 else 57)


def test_search_at_the_ends_of_the_range():
    table = trim_table()
    assert table_search(table, 9e6)[0] == 0
    assert table_search(table, 1e6)[0] == 63


def test_search_on_a_table_with_a_known_best_code():
    # the review's case: the plain search ends one step from the best code
    table = [6.0e6 - 0.05e6 * measure.trim_units(code) for code in range(64)]
    target = table[12] - 0.049e6
    code, _ = table_search(table, target)
    assert code == 13


@pytest.mark.parametrize("range_weight, expected", [(15.6, 20), (16.4, 20), (15.6, 36), (16.4, 36)])
def test_search_best_code_in_the_overlap(range_weight, expected):
    # 20 units lie in both ranges, as code 20 in the low range and code 36 with the range bit, which differ
    # by the range bit's mismatch against bit 4. The target sits on one of the two.
    table = trim_table(range_weight=range_weight)
    target = table[expected]
    code, calls = table_search(table, target)
    best = min(range(64), key=lambda k: abs(table[k] - target))
    assert code == best == expected
    assert 20 in calls and 36 in calls


def test_search_compares_the_twins_of_both_counts():
    # a light range bit and a heavy bit 4: the twin of the next count up is the nearest code
    table = trim_table(range_weight=15.8, bit4_weight=16.3)
    code, _ = table_search(table, table[21])
    assert code == min(range(64), key=lambda k: abs(table[k] - table[21])) == 21


def test_search_compares_the_twin_only_in_the_overlap():
    table = trim_table(range_weight=15.6)
    _, calls = table_search(table, table[56])
    assert all(code >= 32 or code in (0, 1, 2, 4, 8, 16) for code in calls)


# Worst code of the stability bench

@pytest.mark.parametrize("low_code", [0, 63])
def test_stability_takes_the_smaller_margin(low_code):
    from novif.post import worst
    margins = {0: (62.0, 70e6, 1), 63: (58.5, 68e6, 1)} if low_code == 63 else {0: (58.5, 68e6, 1), 63: (62.0, 70e6, 1)}
    code, (margin, crossing, _) = worst(margins)
    assert code == low_code
    assert margin == 58.5
    assert crossing == 68e6
