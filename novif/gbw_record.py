# Pole Q against the op-amps' unity-gain frequency

import argparse
import csv
import json
import math
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from novif import model, poles, record, spice
from novif.measure import MeasureError
from novif.spice import ROOT

MODEL = ROOT / "model" / "novif_biquad.va"
OSDI = ROOT / "build" / "model" / "novif_biquad.osdi"
LOOPS = {"novif": 0, "conventional": 1}

# sweep of the op-amps' unity-gain frequency
# It runs on past 300 MHz so that the conventional loop's change of sign lies inside the record.
# Every other op-amp frequency of the model (a parameter named f...) moves with fu, and A0, qp2 and
# rout are held, so that the op-amp keeps its shape and only its speed changes.
LOWEST_HZ, HIGHEST_HZ, POINTS = 30e6, 450e6, 32

# design values for the first-order law of the conventional loop
DESIGN_Q, DESIGN_F0_HZ = 14.0, 5e6

# two ngspice runs at once, each on one thread, because the machine is shared
RUNS_AT_ONCE = 2

def law(fu):
    """Q of the conventional loop from the first-order law, Q / (1 - 4 Q w0 / wu)."""
    return DESIGN_Q / (1 - 4 * DESIGN_Q * DESIGN_F0_HZ / np.asarray(fu, float))


def load_model(path):
    """Corner and parameters of a model fit, checked against the parameters of the Verilog-A model."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (the model bench writes it as model.json in each corner's run folder)")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(fit, dict) or not isinstance(fit.get("params"), dict):
        raise MeasureError(f"{path}: no \"params\" object")
    known = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", MODEL.read_text()))
    parameters = fit["params"]
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise MeasureError(f"{path}: {', '.join(unknown)} not parameters of {MODEL.name}")
    for name in sorted({"a0", "fu", "rout"} | set(scaled(known))):
        if name not in parameters:
            raise MeasureError(f"{path}: no {name} in \"params\"")
    for name, value in parameters.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasureError(f"{path}: {name} = {value!r} is not a number")
    if parameters["fu"] <= 0:
        raise MeasureError(f"{path}: fu = {parameters['fu']} is not positive")
    return str(fit.get("corner", "unnamed corner")), parameters


def scaled(names):
    """The op-amp frequencies that move with fu."""
    return sorted(name for name in names if name.startswith("f") and name != "fu")


def at_fu(parameters, fu, loop):
    """Parameters with the op-amps moved to a new fu, their pole and zero ratios to fu held."""
    moved = dict(parameters)
    ratio = fu / parameters["fu"]
    moved["fu"] = fu
    for name in scaled(parameters):
        moved[name] = parameters[name] * ratio
    moved["conventional"] = LOOPS[loop]
    return moved


def simulate(folder, loop, fu, parameters, osdi):
    """f0 and signed Q of one loop at one fu, from the model bench's own deck."""
    folder.mkdir(parents=True, exist_ok=True)

    # load the model as signoff does, from a .spiceinit of the run's own
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    title = f"* NOVIF biquad model, {loop} loop, fu = {fu / 1e6:.3f} MHz\n"
    spice.execute(title + model.model_deck(at_fu(parameters, fu, loop)) + "\n.end\n", folder,
                  {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    centre, q, _ = poles.read(folder / "ac.txt")
    return centre, q


def sweep(parameters, osdi, work):
    """f0 and Q of both loops at every fu of the sweep, and at the fit's own fu."""
    points = list(np.geomspace(LOWEST_HZ, HIGHEST_HZ, POINTS)) + [parameters["fu"]]
    jobs = {}
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        for index, fu in enumerate(points):
            for loop in LOOPS:
                name = f"{loop}_{index:02d}" if index < POINTS else f"{loop}_fit"
                jobs[loop, index] = pool.submit(simulate, work / name, loop, fu, parameters, osdi)
        results = {}
        for (loop, index), job in jobs.items():
            centre, q = job.result()
            print(f"{loop:12s} fu {points[index] / 1e6:7.2f} MHz: f0 {centre / 1e6:.4f} MHz, Q {q:8.3f}", flush=True)
            results[loop, index] = (centre, q)
    return points, results


def turns_stable(fu, q):
    """fu at which 1/Q of a loop last rises through zero, on a log fu axis, or None."""
    inverse = 1 / np.asarray(q, float)
    rising = np.nonzero((inverse[:-1] < 0) & (inverse[1:] >= 0))[0]
    if not len(rising):
        return None
    index = rising[-1]
    share = -inverse[index] / (inverse[index + 1] - inverse[index])
    return math.exp(math.log(fu[index]) + share * math.log(fu[index + 1] / fu[index]))


def read_anchor(loop, label, path):
    """The pole Q that a ringing bench printed in its log."""
    if loop not in LOOPS:
        raise MeasureError(f"anchor {label}: loop must be one of {', '.join(LOOPS)}, not {loop}")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = re.findall(r"(?m)^q_pole\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines 'q_pole = ...', exactly one needed")
    try:
        return loop, label, float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: q_pole = {found[0]} is not a number") from None


def split_at_poles(x, q):
    """A curve with a break wherever Q changes sign, so that no line joins -inf to +inf."""
    x, q = list(x), list(q)
    out_x, out_q = [x[0]], [q[0]]
    for index in range(1, len(x)):
        if (q[index] > 0) != (q[index - 1] > 0):
            out_x.append(math.nan)
            out_q.append(math.nan)
        out_x.append(x[index])
        out_q.append(q[index])
    return out_x, out_q


def plot(path, corner, fit_fu, fu, curves, crossing, anchors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    fu_mhz = np.asarray(fu) / 1e6
    limit = 50

    # unstable region
    axes.axhspan(-limit, 0, color="#f4d6d6", zorder=0)
    axes.text(32, -limit * 0.9, "unstable (Q < 0)", color="#a03030", fontsize=8, va="bottom")

    # model curves and the law
    axes.plot(*split_at_poles(fu_mhz, curves["novif"]), "o-", ms=3, color="#1f5fa8", label="model, NOVIF loop")
    axes.plot(*split_at_poles(fu_mhz, curves["conventional"]), "s-", ms=3, color="#c06010",
              label="model, conventional loop")
    dense = np.geomspace(LOWEST_HZ, HIGHEST_HZ, 400)
    axes.plot(*split_at_poles(dense / 1e6, law(dense)), "--", color="#707070", lw=1,
              label=f"first-order law, Q = {DESIGN_Q:g} / (1 - 4 Q f0 / fu)")
    threshold = 4 * DESIGN_Q * DESIGN_F0_HZ / 1e6
    axes.axvline(threshold, color="#707070", lw=0.8, ls=":")
    axes.text(threshold, limit * 0.92, f" 4 Q f0 = {threshold:.0f} MHz", fontsize=7, color="#505050", va="top")
    if crossing is not None:
        axes.axvline(crossing / 1e6, color="#c06010", lw=0.8, ls=":")

    # transistor anchors at the fit's fu
    markers = {"novif": ("D", "#1f5fa8"), "conventional": ("X", "#c06010")}
    for loop, label, q in anchors:
        marker, colour = markers[loop]
        axes.plot([fit_fu / 1e6], [q], marker, ms=7, mfc="white", mec=colour, mew=1.5, ls="none",
                  label=f"transistors, {label}: Q = {q:.2f}")

    axes.axvline(fit_fu / 1e6, color="#404040", lw=0.8, ls="-.")
    axes.text(fit_fu / 1e6, -limit * 0.9, f" fit at {corner}, {fit_fu / 1e6:.0f} MHz", fontsize=7, color="#404040")

    axes.set_xscale("log")
    axes.set_xlim(LOWEST_HZ / 1e6, HIGHEST_HZ / 1e6)
    axes.set_ylim(-limit, limit)
    axes.set_xticks([30, 50, 100, 200, 300])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("op-amp unity-gain frequency fu = A0 x first pole (MHz)")
    axes.set_ylabel("pole Q")
    axes.set_title(f"Pole Q against fu, biquad model fitted at {corner}", fontsize=10)
    axes.grid(True, which="both", lw=0.3, color="#c0c0c0")
    axes.legend(fontsize=6.5, loc="upper left", framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m novif.gbw_record")
    parser.add_argument("model_json")
    parser.add_argument("out_folder")
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--work", default=str(ROOT / "build" / "gbw" / "runs"))
    parser.add_argument("--anchor", nargs=3, action="append", default=[], metavar=("LOOP", "LABEL", "LOG"))
    arguments = parser.parse_args(argv[1:])
    command = "python3 -m novif.gbw_record " + " ".join(shlex.quote(word) for word in argv[1:])

    try:
        corner, parameters = load_model(arguments.model_json)
        osdi = Path(arguments.osdi).resolve()
        if not osdi.is_file():
            raise MeasureError(f"{osdi}: missing (openvaf {MODEL.relative_to(ROOT)} -o {osdi})")
        anchors = [read_anchor(*anchor) for anchor in arguments.anchor]
        stamp = record.stamp()
        print(f"model at {corner} from {arguments.model_json}, fu {parameters['fu'] / 1e6:.2f} MHz", flush=True)

        # both loops over the sweep
        points, results = sweep(parameters, osdi, Path(arguments.work).resolve())
    except MeasureError as error:
        sys.exit(f"gbw_record: {error}")

    fu = points[:POINTS]
    curves = {loop: [results[loop, index][1] for index in range(POINTS)] for loop in LOOPS}
    crossing = turns_stable(fu, curves["conventional"])
    fit_q = {loop: results[loop, POINTS][1] for loop in LOOPS}
    threshold = 4 * DESIGN_Q * DESIGN_F0_HZ

    # record table
    out = Path(arguments.out_folder)
    out.mkdir(parents=True, exist_ok=True)
    table = out / "record.csv"
    with table.open("w", newline="") as handle:
        handle.write(f"# Pole Q against the op-amps' unity-gain frequency, from the NOVIF biquad model fitted at {corner}\n")
        handle.write(f'# Written by novif/gbw_record.py from "{command}", run at commit {stamp}\n')
        handle.write(f"# Model parameters from {arguments.model_json}. {', '.join(scaled(parameters))} scale with fu, "
                     f"and the other parameters are held.\n")
        handle.write(f"# q_law_conventional is Q / (1 - 4 Q f0 / fu) with Q = {DESIGN_Q:g} and f0 = {DESIGN_F0_HZ / 1e6:g} MHz\n")
        handle.write(f"# At the fit's fu of {parameters['fu'] / 1e6:.2f} MHz: q_novif {fit_q['novif']:.3f}, "
                     f"q_conventional {fit_q['conventional']:.3f}\n")
        for loop, label, q in anchors:
            handle.write(f"# Transistor anchor of the {loop} loop, {label}: q_pole {q:.3f}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["fu_mhz", "q_novif", "f0_novif_mhz", "q_conventional", "f0_conventional_mhz", "q_law_conventional"])
        for index, value in enumerate(fu):
            writer.writerow([f"{value / 1e6:.3f}", f"{results['novif', index][1]:.4f}",
                             f"{results['novif', index][0] / 1e6:.4f}", f"{results['conventional', index][1]:.4f}",
                             f"{results['conventional', index][0] / 1e6:.4f}", f"{float(law(value)):.4f}"])
    print(f"wrote {table}")

    # figure
    picture = out / "q_against_gbw.png"
    plot(picture, corner, parameters["fu"], fu, curves, crossing, anchors)
    print(f"wrote {picture}")

    # summary
    novif = np.array(curves["novif"])
    print(f"NOVIF loop: Q {novif.min():.3f} to {novif.max():.3f} over {LOWEST_HZ / 1e6:g} to {HIGHEST_HZ / 1e6:g} MHz")
    for loop, label, q in anchors:
        print(f"{label}: Q {q:.3f} against {fit_q[loop]:.3f} from the model at {parameters['fu'] / 1e6:.2f} MHz "
              f"({100 * (fit_q[loop] - q) / abs(q):+.1f}%)")
    if crossing is None:
        state = "unstable" if curves["conventional"][-1] < 0 else "stable"
        print(f"conventional loop: no change of sign between {LOWEST_HZ / 1e6:g} and {HIGHEST_HZ / 1e6:g} MHz, "
              f"{state} throughout; 4 Q f0 = {threshold / 1e6:.0f} MHz")
        if state == "unstable":
            # a line through the last two points of 1/Q, on a log fu axis, marked as such
            inverse = 1 / np.array(curves["conventional"][-2:])
            rise = (inverse[1] - inverse[0]) / math.log(fu[-1] / fu[-2])
            if rise > 0:
                beyond = fu[-1] * math.exp(-inverse[1] / rise)
                print(f"conventional loop: the last two points extrapolate to a change of sign at about "
                      f"{beyond / 1e6:.0f} MHz, outside the sweep")
    else:
        print(f"conventional loop: turns stable at fu = {crossing / 1e6:.1f} MHz, against 4 Q f0 = "
              f"{threshold / 1e6:.0f} MHz ({100 * (crossing / threshold - 1):+.1f}%)")


if __name__ == "__main__":
    main(sys.argv)
