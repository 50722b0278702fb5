# Wake-up bench

import math
import sys

from novif import measure, spice, trim
from novif.measure import MeasureError

# middle of the enable edge in benches/wake.sp
ENABLE_S = 1.005e-6
RUN_S = 16e-6


def main():
    folder = spice.run_folder()
    try:
        code, _, after = trim.search(folder / "trim")
        print(f"trimmed to code {code}, f0 {after[0] / 1e6:.4f} MHz", flush=True)

        run = folder / "wake"
        spice.run(spice.deck_at_code("wake.sp", code), run, f"NOVIF wake-up at code {code}")
        path = run / "wake.txt"
        header, data = measure.read_table(path, until=RUN_S)
        time = data[:, 0]
        settle, final = measure.settle_time(time, measure.column(header, data, "v(out)", path), trim.TARGET_HZ, ENABLE_S)
        source, _ = measure.tone(time, measure.column(header, data, "vin", path), trim.TARGET_HZ)
    except MeasureError as error:
        sys.exit(f"wake: {error}")
    print(f"code = {code}")
    print(f"t_wake_us = {settle * 1e6:.3f}")
    print(f"gain_db = {20 * math.log10(final / source):.3f}")


if __name__ == "__main__":
    main()
