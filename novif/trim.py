# Trim search bench

import sys
from pathlib import Path

from novif import measure, spice
from novif.measure import MeasureError
from novif.post import response

TARGET_HZ = 5e6


class Filter:
    """The filter's AC response at each code, simulated once."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.found = {}

    def measure(self, code):
        if code not in self.found:
            run = self.folder / f"code{code:02d}"
            spice.run(spice.deck_at_code("ac.sp", code), run, f"NOVIF AC response at code {code}")
            self.found[code] = response(run)
            centre, q, _ = self.found[code]
            print(f"code {code:2d}: f0 {centre / 1e6:.4f} MHz, Q {q:.2f}", flush=True)
        return self.found[code]

    def centre(self, code):
        return self.measure(code)[0]


def search(folder):
    """The trimmed code, with the filter's responses before and after."""
    filter = Filter(folder)
    before = filter.measure(spice.typical_code())
    code, _ = measure.successive_approximation(filter.centre, TARGET_HZ)
    return code, before, filter.measure(code)


def main():
    try:
        code, before, after = search(spice.run_folder())
    except MeasureError as error:
        sys.exit(f"trim: {error}")
    print(f"code = {code}")
    print(f"units = {measure.trim_units(code)}")
    print(f"f0_before_mhz = {before[0] / 1e6:.4f}")
    print(f"err_before_pct = {100 * (before[0] / TARGET_HZ - 1):.3f}")
    print(f"f0_mhz = {after[0] / 1e6:.4f}")
    print(f"err_pct = {100 * (after[0] / TARGET_HZ - 1):.3f}")
    print(f"q = {after[1]:.3f}")


if __name__ == "__main__":
    main()
