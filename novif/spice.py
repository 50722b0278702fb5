# ngspice runs for the command benches

import os
import re
import subprocess
from pathlib import Path

from novif.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"no such vector|Unable to open|Undefined parameter|could not find a valid modelname|"
                     r"[Uu]nknown parameter|[Uu]nrecognized parameter", re.M)


def number(word):
    """A SPICE number with its scale suffix, such as 2.2p or 1meg."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", word.lower())
    if not found:
        raise MeasureError(f"not a SPICE number: {word}")
    return float(found[1]) * scale.get(found[2], 1.0)


def run_folder():
    """The folder of this run, which signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: the bench works in the run's folder")
    return Path(folder)


def typical_code():
    """The code that the filter starts from before any trim."""
    found = re.search(r"(?m)^\.param\s+code\s*=\s*(\d+)", (BENCHES / "typical.inc").read_text())
    if not found:
        raise MeasureError(f"{BENCHES / 'typical.inc'}: no .param code")
    return int(found[1])


def deck_at_code(name, code):
    """A bench deck with the trim code set and its includes made absolute."""
    path = BENCHES / name
    lines = path.read_text().splitlines()[1:]
    body = []
    for line in lines:
        include = re.match(r"\.include\s+(\S+)", line)
        if include and include[1] == "typical.inc":
            body.append(f".param code={code}")
        elif include:
            body.append(f".include {(path.parent / include[1]).resolve()}")
        elif line.strip().lower() != ".end":
            body.append(line)
    return "\n".join(body)


def run(body, folder, title):
    """Run a deck body with the corner's models and the cells under test, in its own folder."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    return execute(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n", folder)


def execute(deck, folder, environment=None):
    """Run a whole deck in its own folder and return the log, failing on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    # one thread for each run, as every bench
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **(environment or {})})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if done.returncode or failure:
        reason = failure[0] if failure else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {reason}")
    return log
