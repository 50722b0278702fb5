#!/usr/bin/env python3
# NOVIF plots

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from novif import measure, post  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
HERE = Path(__file__).resolve().parent


def trimmed_code(folder):
    found = re.search(r"(?m)^code = (\d+)", (folder / "command.log").read_text())
    if not found:
        raise measure.MeasureError(f"{folder / 'command.log'}: no trimmed code")
    return int(found[1])


def main(run):
    run = Path(run)

    # plot the responses after trim
    print("plotting the trimmed responses")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = run / "spec" / "trim" / corner
        code = trimmed_code(folder)
        path = folder / f"code{code:02d}" / "ac.txt"
        header, data = measure.read_table(path)
        gain = 20 * np.log10(np.abs(measure.column(header, data, "v(out)", path)))
        axis.plot(data[:, 0] / 1e6, gain, label=f"{corner}, code {code}")
    axis.set(xlabel="frequency (MHz)", ylabel="gain from the source (dB)", xlim=(3.5, 6.5), ylim=(0, 26))
    axis.set_title("NOVIF after trim, schematic (make plots)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "trimmed_response.png", dpi=90)

    # plot the integrator-inverter return ratio at code 31
    print("plotting the integrator-inverter return ratio")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    driver, load, probe, _ = post.BREAKS["loop"]
    for corner in CORNERS:
        folder = run / "spec" / "stb" / corner
        header, data = measure.read_table(folder / "stb_loop_31_v.txt")
        voltage_ratio = -measure.column(header, data, driver) / measure.column(header, data, load)
        header, currents = measure.read_table(folder / "stb_loop_31_i.txt")
        current = measure.column(header, currents, probe)
        ratio = measure.return_ratio(voltage_ratio, current / (1 - current))
        frequency = data[:, 0] / 1e6
        top.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=corner)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), label=corner)
    top.axhline(0, color="black", linewidth=0.6)
    top.set(ylabel="|T| (dB)", ylim=(-40, 60))
    top.set_title("integrator-inverter loop, code 31, schematic (make plots)", fontsize=10)
    bottom.axhline(180, color="black", linewidth=0.6)
    bottom.set(xlabel="frequency (MHz)", ylabel="phase of T, unwrapped (deg)", xlim=(0.1, 3000))
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "loop_return_ratio.png", dpi=90)
    print("done")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/plots")
