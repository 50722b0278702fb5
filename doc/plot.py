#!/usr/bin/env python3
# NOVIF plots

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from novif import datasheet, measure, post, trim, wake  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
HERE = Path(__file__).resolve().parent
SIZE = (6, 3.6)
DPI = 90


def title(axis, what, netlist, command):
    axis.set_title(f"{what}, {netlist}\n{command}", fontsize=9)


def trimmed_response(run, folder, command):
    print("plotting the trimmed responses", flush=True)
    figure, axis = plt.subplots(figsize=SIZE)
    netlists = set()
    for corner in CORNERS:
        bench = run / "spec" / "trim" / corner
        code = datasheet.logged(bench, "code")
        path = bench / f"code{code:02d}" / "ac.txt"
        header, data = measure.read_table(path)
        gain = 20 * np.log10(np.abs(measure.column(header, data, "v(out)", path)))
        axis.plot(data[:, 0] / 1e6, gain, label=f"{corner}, code {code}")
        netlists.add(datasheet.netlist(bench))
    axis.set(xlabel="frequency (MHz)", ylabel="gain from the source (dB)", xlim=(3.5, 6.5), ylim=(0, 26))
    title(axis, "NOVIF after trim", " / ".join(sorted(netlists)), command)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "trimmed_response.png", dpi=DPI)
    plt.close(figure)


def wake_envelope(run, folder, command):
    print("plotting the wake-up envelopes", flush=True)
    figure, axis = plt.subplots(figsize=SIZE)
    netlists = set()
    for corner in CORNERS:
        bench = run / "spec" / "wake" / corner
        phase = datasheet.logged(bench, "phase_deg")
        path = bench / f"wake{phase:03d}" / "wake.txt"
        header, data = measure.read_table(path, until=wake.RUN_S)
        time, out = data[:, 0], measure.column(header, data, "v(out)", path)
        ends, amplitudes = measure.envelope(time, out, trim.TARGET_HZ, wake.ENABLE_S)
        settle, final = measure.settle_time(time, out, trim.TARGET_HZ, wake.ENABLE_S)
        level = 20 * np.log10(np.maximum(amplitudes, 1e-300) / final)
        line, = axis.plot((ends - wake.ENABLE_S) * 1e6, level, label=f"{corner}, phase {phase}")
        axis.plot(settle * 1e6, 0, "o", color=line.get_color(), markersize=4)
        netlists.add(datasheet.netlist(bench))
    axis.axhspan(-1, 1, color="grey", alpha=0.15, linewidth=0)
    axis.set(xlabel="time after en rises (us)", ylabel="tone at out, from final (dB)", xlim=(0, 10), ylim=(-25, 3))
    title(axis, "NOVIF wake-up, worst tone phase", " / ".join(sorted(netlists)), command)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "wake_envelope.png", dpi=DPI)
    plt.close(figure)


def loop_return_ratio(run, folder, command):
    print("plotting the integrator-inverter return ratio", flush=True)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True)
    driver, load, probe, _ = post.BREAKS["loop"]
    netlists = set()
    for corner in CORNERS:
        bench = run / "spec" / "stb" / corner
        path = bench / "stb_loop_63_v.txt"
        header, data = measure.read_table(path, until=3e9)
        voltage_ratio = -measure.column(header, data, driver, path) / measure.column(header, data, load, path)
        path = bench / "stb_loop_63_i.txt"
        header, currents = measure.read_table(path, until=3e9)
        current = measure.column(header, currents, probe, path)
        ratio = measure.return_ratio(voltage_ratio, current / (1 - current))
        frequency = data[:, 0] / 1e6
        top.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=corner)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), label=corner)
        netlists.add(datasheet.netlist(bench))
    top.axhline(0, color="black", linewidth=0.6)
    top.set(ylabel="|T| (dB)", ylim=(-40, 60))
    title(top, "integrator-inverter loop, code 63", " / ".join(sorted(netlists)), command)
    bottom.axhline(180, color="black", linewidth=0.6)
    bottom.set(xlabel="frequency (MHz)", ylabel="phase of T, unwrapped (deg)", xlim=(0.1, 3000))
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "loop_return_ratio.png", dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) > 3:
        sys.exit("usage: doc/plot.py [RUN_FOLDER [PNG_FOLDER]]")
    run = Path(argv[1] if len(argv) > 1 else "build/plots")
    folder = Path(argv[2]) if len(argv) > 2 else HERE
    command = f"doc/plot.py {run}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        trimmed_response(run, folder, command)
        wake_envelope(run, folder, command)
        loop_return_ratio(run, folder, command)
    except measure.MeasureError as error:
        sys.exit(f"plot: {error}")
    print(f"wrote three plots in {folder}")


if __name__ == "__main__":
    main(sys.argv)
