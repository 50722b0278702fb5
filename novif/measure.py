# NOVIF measurements

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


# Tables written by ngspice's wrdata

def read_table(path, until=None, min_rows=8):
    """Header names and rows of a wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        if not all(map(_is_number, words)):
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'")
        rows.append([float(word) for word in words])
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {header[0]} does not rise from row to row")
    if until is not None and data[-1, 0] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {header[0]} = {data[-1, 0]:.6g}, short of {until:.6g}")
    return header, data


def column(header, data, name, path="table"):
    """One vector of a table: complex where wrdata wrote it as two columns."""
    places = [index for index, word in enumerate(header) if word.lower() == name.lower()]
    if not places:
        raise MeasureError(f"{path}: no vector {name} among {' '.join(header)}")
    if len(places) == 2 and places[1] == places[0] + 1:
        return data[:, places[0]] + 1j * data[:, places[1]]
    return data[:, places[0]]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# Bandpass response

def bandpass(frequency, response):
    """Centre frequency, Q from the -3 dB bandwidth, and peak gain in dB."""
    frequency = np.asarray(frequency, float)
    level = 20 * np.log10(np.maximum(np.abs(response), 1e-300))
    peak = int(np.argmax(level))
    if peak in (0, len(level) - 1):
        raise MeasureError("the peak lies at an end of the sweep")

    # fit a parabola through the peak on a log frequency axis
    x = np.log(frequency[peak - 1:peak + 2])
    coefficients = np.polyfit(x, level[peak - 1:peak + 2], 2)
    gain_db = float(level[peak])
    if coefficients[0] < 0:
        gain_db = max(gain_db, float(np.polyval(coefficients, -coefficients[1] / (2 * coefficients[0]))))

    edge = gain_db - 10 * math.log10(2)
    below = np.nonzero(level[:peak] < edge)[0]
    above = np.nonzero(level[peak:] < edge)[0]
    if not len(below):
        raise MeasureError("the response stays within 3 dB of its peak down to the start of the sweep")
    if not len(above):
        raise MeasureError("the response stays within 3 dB of its peak up to the end of the sweep")
    low = _crossing(frequency, level, below[-1], edge)
    high = _crossing(frequency, level, peak + above[0] - 1, edge)

    centre = math.sqrt(low * high)
    return centre, centre / (high - low), gain_db


def _crossing(frequency, level, index, value):
    """Where level passes value between index and index + 1, on a log frequency axis."""
    share = (value - level[index]) / (level[index + 1] - level[index])
    return math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))


# Tone

def harmonics(time, signal, frequency, periods, count=9, points=128):
    """Amplitudes of the fundamental and its harmonics over the last whole periods of a run."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasureError(f"the run holds {(time[-1] - time[0]) * frequency:.1f} periods, {periods} needed")
    grid = start + np.arange(periods * points) / (points * frequency)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) * 2 / len(grid)
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def tone(time, signal, frequency, periods=20):
    """Amplitude of the fundamental and THD in percent."""
    amplitudes = harmonics(time, signal, frequency, periods)
    if amplitudes[0] <= 0:
        raise MeasureError("no tone at the fundamental")
    return amplitudes[0], 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def envelope(time, signal, frequency, start):
    """Amplitude of the tone in each whole period after start, with the end time of each period."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    period = 1 / frequency
    count = int((time[-1] - start) / period + 1e-9)
    if count < 2:
        raise MeasureError("the run holds less than two periods after the start")
    ends, amplitudes = [], []
    for index in range(count):
        grid = start + period * (index + np.arange(64) / 64)
        phase = 2 * np.pi * frequency * grid
        basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(phase), np.sin(phase)])
        fit = np.linalg.lstsq(basis, np.interp(grid, time, signal), rcond=None)[0]
        ends.append(start + period * (index + 1))
        amplitudes.append(math.hypot(fit[2], fit[3]))
    return np.array(ends), np.array(amplitudes)


def settle_time(time, signal, frequency, start, tolerance_db=1.0, final_periods=10):
    """Time from start until the tone envelope stays within tolerance_db of its final value."""
    ends, amplitudes = envelope(time, signal, frequency, start)
    if len(amplitudes) < 2 * final_periods:
        raise MeasureError(f"{len(amplitudes)} periods after the start, {2 * final_periods} needed")
    final = float(np.mean(amplitudes[-final_periods:]))
    if final <= 0:
        raise MeasureError("no tone at the end of the run")
    tail = 20 * np.log10(np.maximum(amplitudes[-final_periods:], 1e-300) / final)
    if np.max(np.abs(tail)) > tolerance_db / 5:
        raise MeasureError("the envelope has not settled by the end of the run")

    error = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-300) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    return settled - start, final


# Stability

def return_ratio(voltage_ratio, current_ratio):
    """Return ratio from a voltage and a current injection at one break (Middlebrook, Tian)."""
    tv, ti = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, ratio, above=50e6):
    """Phase margin at the last falling 0 dB crossing above a frequency.

    Returns the margin in degrees, that crossing's frequency, and the number of 0 dB crossings above the frequency.
    """
    frequency, ratio = np.asarray(frequency, float), np.asarray(ratio, complex)
    level = 20 * np.log10(np.maximum(np.abs(ratio), 1e-300))
    signs = level >= 0
    changes = np.nonzero(signs[:-1] != signs[1:])[0]
    changes = changes[frequency[changes + 1] > above]
    falling = [index for index in changes if signs[index]]
    if not falling:
        raise MeasureError(f"the return ratio has no falling 0 dB crossing above {above / 1e6:g} MHz")

    index = falling[-1]
    share = level[index] / (level[index] - level[index + 1])
    crossing = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    first = math.degrees(np.angle(ratio[index]))
    step = math.degrees(np.angle(ratio[index + 1] / ratio[index]))
    margin = (180 + first + share * step + 180) % 360 - 180
    return margin, crossing, len(changes)


# Trim search

# trim5 is a range bit of the weight of trim4, so codes 16 to 31 and 32 to 47 reach the same capacitance
RANGE_UNITS = 16
TRIM_UNITS = 48


def trim_code(count):
    """Pin code for a count of trim units: the range bit from 16 units on, and the five bits above it."""
    if not 0 <= count < TRIM_UNITS:
        raise MeasureError(f"no code gives {count} trim units")
    return count if count < RANGE_UNITS else 32 + count - RANGE_UNITS


def trim_units(code):
    """Count of trim units that a pin code switches on."""
    if not 0 <= code < 64:
        raise MeasureError(f"code {code} is not a 6-bit code")
    return RANGE_UNITS * (code >> 5) + (code & 31)


def successive_approximation(centre, target):
    """Trim code whose centre frequency lies nearest the target.

    centre(code) gives the centre frequency at a pin code and falls as the capacitance rises. The search sets
    the bits of the unit count from the most significant one, keeping each bit that leaves the frequency at or
    above the target, then compares the result with the next count up, because the search alone can end a
    whole step from the best code. A count that both ranges reach is also compared with its twin in the low
    range, since the two differ by the mismatch of bit 4 against the range bit, so up to four codes are compared.
    """
    found = {}

    def measure(code):
        if code not in found:
            found[code] = centre(code)
        return found[code]

    count = 0
    for bit in reversed(range(6)):
        trial = count | 1 << bit
        if trial < TRIM_UNITS and measure(trim_code(trial)) >= target:
            count = trial
    candidates = [trim_code(step) for step in (count, count + 1) if step < TRIM_UNITS]
    candidates += [trim_units(code) for code in candidates if code >= 32 and trim_units(code) < 32]
    nearest = min(candidates, key=lambda code: (abs(measure(code) - target), code))
    return nearest, found
