# Antenna check of the drawn blocks

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
LOGS = Path("build/antenna")

# The loop takes about 15 s, so a run that needs this long has hung; it fails like a crash
TIMEOUT = 3600

# Flatten the block before extracting it. On the hierarchical loop Magic warned of nodes that it
# could not connect across cells, and antennacheck missed violations that the flat run reports.
SCRIPT = """\
fconfigure stdout -buffering line
crashbackups stop
drc off
if {{[catch {{
    gds read {{{gds}}}
    if {{[cellname list exists {top}] eq 0}} {{ error "no cell {top} in the GDS" }}
    load {top}
    flatten {flat}
    load {flat}
    select top cell
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no adjust
    extract all
    feedback clear
    puts "ANTENNA_BEGIN"
    antennacheck debug
    antennacheck
    puts "ANTENNA_END [feedback count] [cif scale out]"
}} problem]}} {{ puts "ANTENNA_FAILED $problem" }}
quit -noprompt
"""

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|inf)"
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
PATTERNS = [
    ("cell", re.compile(r"Cell: (\S+)$")),
    ("plane", re.compile(r"Antenna violation detected at plane (\S+(?: contact)?)$")),
    ("ratio", re.compile(f"Effective antenna ratio {NUMBER} > limit {NUMBER}$")),
    ("gate", re.compile(r"Gate rect " + RECT + "$")),
    ("antenna", re.compile(r"Antenna rect " + RECT + "$")),
]
PROGRESS = re.compile(r"\s*\d+ gates analyzed\.$")
DEVICE = re.compile(r'device \S+ \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ (?:\S+=\S+ )*"[^"]*" "([^"]*)"')


class AntennaError(Exception):
    pass


@dataclass
class Violation:
    cell: str
    plane: str
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple
    net: str = "?"


def parse(text):
    """Read Magic's antennacheck section; return the violations, the feedback count and um per unit."""
    lines = text.splitlines()
    failed = [line for line in lines if line.startswith("ANTENNA_FAILED")]
    if failed:
        raise AntennaError(f"Magic stopped: {failed[0][len('ANTENNA_FAILED '):]}")
    for marker in ("ANTENNA_BEGIN", "Running antenna checks.", "antennacheck finished."):
        if lines.count(marker) != 1:
            raise AntennaError(f"{lines.count(marker)} lines '{marker}' in Magic's output, not one")
    ends = [re.fullmatch(r"ANTENNA_END (\d+) " + NUMBER, line) for line in lines if line.startswith("ANTENNA_END")]
    if len(ends) != 1 or not ends[0]:
        raise AntennaError("no single ANTENNA_END line with the feedback count and scale")
    start = lines.index("Running antenna checks.")
    finish = lines.index("antennacheck finished.")
    if not lines.index("ANTENNA_BEGIN") < start < finish < lines.index(ends[0][0]):
        raise AntennaError("Magic's antenna section is out of order")

    # Read the section in groups of five lines, one group a violation
    violations, group = [], {}
    for number, line in enumerate(lines[start + 1:finish], start + 2):
        if not line.strip() or PROGRESS.fullmatch(line):
            continue
        key, found = next(((key, pattern.match(line)) for key, pattern in PATTERNS if pattern.match(line)),
                          (None, None))
        expected = PATTERNS[len(group)][0]
        if key != expected:
            raise AntennaError(f"line {number}: expected the '{expected}' line of a violation, found: {line}")
        group[key] = found.groups()
        if len(group) == len(PATTERNS):
            violations.append(Violation(
                group["cell"][0], group["plane"][0], float(group["ratio"][0]), float(group["ratio"][1]),
                tuple(map(int, group["gate"])), tuple(map(int, group["antenna"]))))
            group = {}
    if group:
        raise AntennaError(f"violation cut short after its '{list(group)[-1]}' line")

    feedback, scale = int(ends[0][1]), float(ends[0][2])
    if bool(feedback) != bool(violations):
        raise AntennaError(f"{len(violations)} violations read but {feedback} feedback areas marked")
    return violations, feedback, scale


def gate_nets(ext_text):
    """Map the lower left corner of every device in an .ext file to its gate net."""
    return {(int(x), int(y)): gate for x, y, gate in DEVICE.findall(ext_text)}


def check(gds, logs=LOGS):
    """Run antennacheck on one GDS, whose top cell is its stem; return the violations, scale and device count."""
    top = gds.stem
    folder = logs / top
    if not gds.is_file():
        raise AntennaError(f"no GDS at {gds}")
    if not shutil.which("magic"):
        raise AntennaError("magic is not on PATH")
    if not MAGICRC.is_file():
        raise AntennaError(f"no kit tech file at {MAGICRC}")
    flat = f"{top}_flat"
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the last run's extraction, which antennacheck would read if this one wrote none
    for old in folder.glob("*.ext"):
        old.unlink()
    (folder / "antenna.tcl").write_text(SCRIPT.format(gds=gds.resolve(), top=top, flat=flat))

    # Run Magic in batch with its output in one log
    log = folder / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "antenna.tcl"]
    with log.open("w") as output:
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise AntennaError(f"Magic ran past {TIMEOUT} s, see {log}") from None
    if done.returncode != 0:
        raise AntennaError(f"Magic exited with {done.returncode}, see {log}")
    violations, _, scale = parse(log.read_text(errors="replace"))

    # Name each gate's net from the flat extraction
    ext = folder / f"{flat}.ext"
    if not ext.is_file():
        raise AntennaError(f"Magic wrote no {ext}")
    nets = gate_nets(ext.read_text(errors="replace"))
    for violation in violations:
        violation.net = nets.get(violation.gate[:2], "?")
    return violations, scale, len(nets)


def describe(violation, scale):
    x, y = (value * scale for value in violation.gate[:2])
    return (f"{violation.net:<12} {violation.plane:<15} ratio {violation.ratio:8.2f} > {violation.limit:g}"
            f"  gate at ({x:.3f}, {y:.3f}) um")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m novif.antenna BLOCK.gds ...", file=sys.stderr)
        sys.exit(2)
    counts, failures = {}, []
    for name in argv[1:]:
        gds = Path(name)
        print(f"{gds.stem}: antennacheck on {gds}, log in {LOGS / gds.stem}", flush=True)
        began = time.monotonic()
        try:
            violations, scale, devices = check(gds)
        except Exception as error:
            reason = error if isinstance(error, AntennaError) else f"{type(error).__name__}: {error}"
            print(f"{gds.stem}: FAILED: {reason}", flush=True)
            failures.append(gds.stem)
            continue
        counts[gds.stem] = len(violations)
        seconds = time.monotonic() - began
        print(f"{gds.stem}: {len(violations)} violations on {devices} devices ({seconds:.1f} s)", flush=True)
        for violation in violations:
            print(f"  {describe(violation, scale)}", flush=True)

    # Sum up, with a failed block never read as clean
    summary = ", ".join([f"{top} {count}" for top, count in counts.items()] + [f"{top} failed" for top in failures])
    print(f"antenna: {sum(counts.values())} violations in {len(counts)} blocks ({summary})")
    if failures:
        sys.exit(2)
    sys.exit(1 if any(counts.values()) else 0)


if __name__ == "__main__":
    main(sys.argv)
