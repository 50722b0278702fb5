# Figures from the deck benches' tables

import math
import sys

from novif import measure, spice
from novif.measure import MeasureError

TONE_HZ = 5e6

# breaks of the stb bench: driver side, load side, probe, lowest frequency of the crossing read
# The loops that enclose the resonator also cross 0 dB near f0, which no code takes above about 10 MHz at a
# locked corner (ff_cold, code 0), so their margins are read above 20 MHz, twice that. The follower's loop crosses near 0.5 MHz.
BREAKS = {
    "a1": ("v(a1o)", "v(out)", "i(va1)", 20e6),
    "a3": ("v(x3)", "v(x3f)", "i(va3)", 20e6),
    "loop": ("v(x3)", "v(x3c)", "i(vloop)", 20e6),
    "buffer": ("v(vfo)", "v(vcm)", "i(vbuffer)", 0.0),
}
# trim codes that the stb bench runs
STB_CODES = (0, 63)


def response(folder):
    """f0, Q and peak gain of the AC sweep in ac.txt."""
    path = folder / "ac.txt"
    header, data = measure.read_table(path, until=12e6)
    return measure.bandpass(data[:, 0], measure.column(header, data, "v(out)", path))


def ac(folder):
    centre, q, gain_db = response(folder)
    print(f"f0_mhz = {centre / 1e6:.4f}")
    print(f"q = {q:.3f}")
    print(f"gain_db = {gain_db:.3f}")


def tone(folder):
    path = folder / "tone.txt"
    header, data = measure.read_table(path, until=12e-6)
    output, thd = measure.tone(data[:, 0], measure.column(header, data, "v(out)", path), TONE_HZ)
    source, _ = measure.tone(data[:, 0], measure.column(header, data, "vin", path), TONE_HZ)
    print(f"out_mvpp = {2e3 * output:.2f}")
    print(f"gain_db = {20 * math.log10(output / source):.3f}")
    print(f"thd_pct = {thd:.4f}")


def margin(folder, name, code):
    """Phase margin, crossing frequency and crossing count of one break at one code."""
    return break_margin(folder, name, f"stb_{name}_{code}")


def break_margin(folder, name, stem):
    """Phase margin, crossing frequency and crossing count of one break from its two injection tables."""
    driver, load, probe, above = BREAKS[name]
    path = folder / f"{stem}_v.txt"
    header, data = measure.read_table(path, until=3e9)
    voltage_ratio = -measure.column(header, data, driver, path) / measure.column(header, data, load, path)
    path = folder / f"{stem}_i.txt"
    header, currents = measure.read_table(path, until=3e9)
    if currents.shape[0] != data.shape[0] or (currents[:, 0] != data[:, 0]).any():
        raise MeasureError(f"{path}: not the frequencies of the voltage run")
    current = measure.column(header, currents, probe, path)
    ratio = measure.return_ratio(voltage_ratio, current / (1 - current))
    return measure.phase_margin(data[:, 0], ratio, above)


def worst(margins):
    """The code with the smallest margin, from {code: (margin, crossing, count)}."""
    return min(margins.items(), key=lambda item: item[1][0])


def stb(folder):
    for name in BREAKS:
        code, (phase, crossing, count) = worst({code: margin(folder, name, code) for code in STB_CODES})
        print(f"pm_{name}_deg = {phase:.2f}")
        print(f"f_{name}_mhz = {crossing / 1e6:.3f}")
        print(f"crossings_{name} = {count}")
        print(f"code_{name} = {code}")


def vref(folder):
    """The follower's margin from the reference's own stability bench, at its one crossing."""
    phase, crossing, count = break_margin(folder, "buffer", "vref_stb")
    print(f"pm_buffer_deg = {phase:.2f}")
    print(f"f_buffer_mhz = {crossing / 1e6:.3f}")
    print(f"crossings_buffer = {count}")


def main(argv):
    benches = {"ac": ac, "tone": tone, "stb": stb, "vref": vref}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: python3 -m novif.post {'|'.join(benches)}")
    try:
        benches[argv[1]](spice.run_folder())
    except MeasureError as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
