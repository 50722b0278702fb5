# Records of runs outside CI

import re
import subprocess
import sys
from datetime import date
from pathlib import Path

from novif.spice import ROOT

FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=[-\w.+]+)*)( mismatch)?: (\w+=.*)$")
ROW = re.compile(r"^row \w+, ")
NETLIST = re.compile(r"^Not a sign-off\. (.*?); runs in")

INTRO = {
    "crossings": (
        "NOVIF at the crossings of the specification's ranges",
        "Each block's shortest bench runs once at the four crossing corners of crossings/novif.toml, "
        "outside CI. In ff_hot_low and ss_low_hot the transistors and the passives pull apart at low "
        "supply. In ff_high_cold and fs_high_cold the op-amps' unity-gain frequency is highest while the "
        "passives hold f0 low, which tests A3's own loop at code 0. ss_hot and ff_cold, the passives' "
        "extremes against temperature, are locked corners and run in CI. Every figure is listed, misses too.",
    ),
    "mc": (
        "Mismatch after trim",
        "The trim search runs on each of 30 fixed-seed mismatch samples, and the rows read the trimmed "
        "figures of every sample.",
    ),
    "codes": (
        "Q across the trim range",
        "The AC bench runs at tt at every code. Code 0 gives the lowest capacitance and code 63 the "
        "highest, and codes 16 to 31 reach the same capacitance as codes 32 to 47. With the balance of "
        "the compensation switched with the code, Q must stay within 1% of its value at the typical code "
        "at both ends of the range. Bits 1 and 0 have no leg of R_3, so Q rises a little within each "
        "group of four codes.",
    ),
    "tone800": (
        "Tone at 800 mVpp",
        "A 5 MHz tone at twice the tone row's level, at the typical code. The plate voltages are the "
        "lowest and highest of every trim plate in the four banks, and a plate below about -0.3 V would "
        "forward-bias its switch's junction.",
    ),
    "ramp": (
        "Supply ramps with en high",
        "The supply, the trim pins and the signal's mid-rail ramp together from 0 V with en tied to the "
        "supply, over 1 us and over 100 us. Each figure is the error of vcm and of out from half the "
        "supply, 30 us after the ramp ends.",
    ),
    "startup": (
        "Start-up over mismatch",
        "The start-up bench ramps the supply from 0 V with en high on 30 fixed-seed mismatch samples at "
        "ss_cold, where the reference current is lowest.",
    ),
    "codestep": (
        "Code change while the filter runs",
        "The range bit trim5 turns on at 5 us with the input at rest, which adds 16 units to every bank "
        "and takes the code from 32 below the typical code to the typical code. The figure is the largest "
        "excursion of out from its level before the change, and what is left of it from 5 us after the "
        "change on.",
    ),
    "supplies": (
        "Supply of each op-amp",
        "The resonator loop alone, extracted with the resistance of its wiring as well as its capacitance "
        "(records/novif_loop_rc.toml), rests at the typical code with vdd and vss applied at the loop's "
        "rail labels. Each op-amp's supply is read at the extracted nodes where its output stage meets the "
        "rails: vdd at the enable switch's supply strips (the lowest of them) and vss at the output sinks' "
        "source strips (the highest). The three op-amps must agree within 10 mV.",
    ),
    "drift": (
        "Centre frequency over temperature and supply",
        "The AC bench runs at tt at the typical code, at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V. "
        "The code is held fixed, so f0 moves with the resistors' temperature coefficient, and a code "
        "found at one temperature does not hold at another.",
    ),
}


def parse(lines):
    """Figures by bench, in order of corner, the row lines and the netlist note."""
    benches, rows, netlist = {}, [], ""
    for line in lines:
        line = line.rstrip()
        if not line:
            continue
        if ROW.match(line):
            rows.append(line)
            continue
        note = NETLIST.match(line)
        if note:
            netlist = note[1]
            continue
        found = FIGURES.match(line)
        if not found:
            raise SystemExit(f"record: a line of the log is not understood: {line}")
        bench, corner, at, mismatch, figures = found.groups()
        where = corner + at + (" over the mismatch samples" if mismatch else "")
        values = dict(pair.split("=", 1) for pair in figures.split(", "))
        benches.setdefault(bench, []).append((where, values))
    return benches, rows, netlist


def describe(netlist):
    """signoff's note on the netlists, as a sentence."""
    if netlist == "Configured netlists":
        return ("The run simulated every drawn block extracted from its layout: the resonator loop with its "
                "op-amps and trim banks, the bias, the reference and the buffers.")
    if netlist == "Extracted netlists":
        return ("The run simulated every cell of its benches extracted from its layout, with the parasitics "
                "that its configuration sets.")
    found = re.match(r"Schematic of (.*)", netlist)
    if not found:
        raise SystemExit(f"record: no netlist note in the log ({netlist!r})")
    if "novif_loop" in found[1].split(", "):
        return f"The run simulated {found[1]} on their schematics."
    return (f"The run simulated {found[1]} on their schematics, and the other blocks extracted from "
            f"their layouts.")


def table(entries):
    names = []
    for _, values in entries:
        names += [name for name in values if name not in names]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {name}" for name in names]
    for where, values in entries:
        lines.append(f"   * - {where.strip()}")
        lines += [f"     - {values.get(name, '')}" for name in names]
    return lines


# documents and this writer, which no run reads
NOT_READ = r"doc/|README\.md|signoff/pending|novif/record\.py"


def stamp(ignored=NOT_READ):
    """The commit of the tree, flagged if a tracked file other than those ignored differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.splitlines()
    dirty = [line for line in changed if not re.match(rf".. ({ignored})", line)]
    return f"{commit} with uncommitted changes" if dirty else commit


def write(name, log, command, plain, stamp):
    title, intro = INTRO[name]
    benches, rows, netlist = parse(Path(log).read_text().splitlines())
    if not benches:
        raise SystemExit(f"record: {log} holds no figures")
    state = Path(stamp).read_text().strip()
    if not state:
        raise SystemExit(f"record: {stamp} names no commit")
    lines = [title, "=" * len(title), "", intro, "",
             f"Written by ``novif/record.py`` on {date.today()} from ``{command}``, run at commit {state}. "
             f"{describe(netlist)}", ""]
    summary = Path(plain).read_text().strip().splitlines()
    if not summary or not summary[-1].startswith("modelcheck:"):
        raise SystemExit(f"record: {plain} has no modelcheck summary")
    lines += [f"Every deck of the run was rerun in plain ngspice with its model checks on "
              f"({summary[-1].removeprefix('modelcheck: ')}).", ""]
    rejected = [line for line in summary if "FAILED" in line]
    lines += [f"- rejected: ``{line}``" for line in rejected] + ([""] if rejected else [])
    for bench, entries in benches.items():
        heading = f"{bench} bench"
        lines += [heading, "-" * len(heading), ""] + table(entries) + [""]
    if rows:
        lines += ["Rows", "----", ""] + [f"- {row}" for row in rows] + [""]
    return "\n".join(lines)


def main(argv):
    if argv[1:] == ["--stamp"]:
        print(stamp())
        return
    if len(argv) != 6:
        raise SystemExit("usage: python3 -m novif.record --stamp | NAME LOG COMMAND MODELCHECK_LOG STAMP")
    name, log, command, plain, stamp_file = argv[1:]
    if name not in INTRO:
        raise SystemExit(f"record: no record named {name}")
    print(write(name, log, command, plain, stamp_file))


if __name__ == "__main__":
    main(sys.argv)
