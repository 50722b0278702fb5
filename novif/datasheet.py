# NOVIF datasheet

import csv
import decimal
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from novif import measure, record, spice
from novif.measure import MeasureError
from novif.spice import ROOT

CONFIG = "signoff/novif.toml"
# the whole IP on its schematic, whose rows stand before the locked row of Q at typical or its twin
SCHEMATIC_CONFIG = "signoff/novif_schematic.toml"
SCHEMATIC_BEFORE = ("q_typ", "q_typ_whole")
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# files that the datasheet target writes, which must not mark the tree dirty
OUTPUTS = ("doc/datasheet.md", "doc/trimmed_response.png", "doc/wake_envelope.png", "doc/loop_return_ratio.png")

FIT = ("a0_db", "fu_mhz", "fu0db_mhz", "fp2_mhz", "fz_mhz", "fp3_mhz", "qp2", "fdp_mhz", "fdz_mhz", "rout_ohm",
       "zero_gbw", "p2_gbw", "rz_gbw", "cin_ff", "cin_p_ff")
PARAMS = ("a0", "fu", "fp2", "fz", "qp2", "rout", "cs1", "cs2", "cs3")
MODEL = ("corner", "code", "q_model", "q_transistor", "q_error_pct")

# where the plan placed the zero, the second pole and the pole of Rz, in GBW
GBW_AIMS = {"zero_gbw": "1.0", "p2_gbw": "2.5", "rz_gbw": "8"}

# benches that search the trim code; every other bench runs at the typical code
SEARCHED = ("trim", "wake")

VERDICTS = {
    "PASS": "every check of the sign-off passed",
    "OPEN": "every check that failed is listed below, so the design is not signed off yet",
    "PARTIAL": "some checks were left out, so the design is not signed off",
    "FAIL": "a check failed that is not listed below, so the design is not signed off",
}

IMAGES = (
    ("trimmed_response.png", "Response after trim at the five corners"),
    ("wake_envelope.png", "Tone envelope after en rises at the five corners"),
    ("loop_return_ratio.png", "Return ratio of the integrator-inverter loop"),
    ("q_against_gbw.png", "Pole Q against the op-amps' GBW, from the model"),
    ("novif_loop.png", "The drawn loop"),
    ("novif.png", "The drawn IP"),
)


# Files of the project and of the run

def text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return path.read_text(errors="replace")


def load_toml(path):
    try:
        return tomllib.loads(text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def load_json(path):
    try:
        return json.loads(text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def need(data, keys, path, prefix=""):
    """The values of keys in a JSON object, each a number unless it is the corner."""
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: {prefix.rstrip('.') or 'the file'} is not an object")
    found = {}
    for key in keys:
        if key not in data:
            raise MeasureError(f"{path}: no {prefix}{key}")
        value = data[key]
        if key != "corner" and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise MeasureError(f"{path}: {prefix}{key} is not a number ({value!r})")
        found[key] = value
    return found


def limits(config):
    """Corners and specification rows of a sign-off configuration, with its limits file."""
    path = ROOT / config
    settings = load_toml(path)
    if "include" not in settings:
        raise MeasureError(f"{path}: no include of a limits file")
    source = ROOT / settings["include"]
    locked = load_toml(source)
    corners = {corner.get("name"): corner for corner in locked.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise MeasureError(f"{source}: no corner {', '.join(missing)}")
    # A project row named after a locked one with _whole is its twin on the whole IP, which stands in its place
    twins = {row.get("name"): row for row in settings.get("spec", [])}
    rows = {}
    for row in spec_rows(locked, source):
        twin = twins.pop(f"{row['name']}_whole", None)
        if twin is not None:
            same = {key: value for key, value in row.items() if key not in ("name", "cell", "about")}
            if {key: value for key, value in twin.items() if key not in ("name", "cell", "about")} != same:
                raise MeasureError(f"{path}: the twin of {row['name']} differs from the locked row")
            row = dict(twin, locked_about=row["about"])
        rows[row["name"]] = row
    if twins:
        raise MeasureError(f"{path}: rows with no locked row of their own: {', '.join(twins)}")
    if not rows:
        raise MeasureError(f"{source}: no [[spec]] rows")
    return source, corners, rows


def spec_rows(settings, path):
    """The [[spec]] rows of a configuration or limits file, each with its name, figure and about."""
    for row in settings.get("spec", []):
        for key in ("name", "figure", "about"):
            if key not in row:
                raise MeasureError(f"{path}: a [[spec]] row has no {key}")
    return settings.get("spec", [])


def own_rows(config):
    """Specification rows of a configuration that holds its own limits."""
    path = ROOT / config
    rows = {row["name"]: row for row in spec_rows(load_toml(path), path)}
    if not rows:
        raise MeasureError(f"{path}: no [[spec]] rows")
    return rows


def read_values(path, rows):
    """Each row's figures by where, as (text, value, netlist), from values.csv."""
    lines = text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUE_COLUMNS:
        raise MeasureError(f"{path}:1: the header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(VALUE_COLUMNS)}")
        row, where, figure, _, label = (field.strip() for field in fields)
        if row not in rows:
            raise MeasureError(f"{path}:{number}: no row {row!r} in the limits")
        if not where:
            raise MeasureError(f"{path}:{number}: no corner")
        try:
            value = float(figure)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {figure!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {figure} is not finite")
        values.setdefault(row, {})[where] = (figure, value, label)
    return values


def read_status(path, rows):
    """signoff's status of each row, from the row table."""
    lines = [line.strip() for line in text(path).splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_COLUMNS:
        raise MeasureError(f"{path}: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    names = {row["about"]: name for name, row in rows.items()}
    # the locked rows that a twin stands in for, which signoff lists as not measured
    replaced = {row["locked_about"] for row in rows.values() if "locked_about" in row}
    status = {}
    for number, line in enumerate(cells[2:], 3):
        if len(line) != len(TABLE_COLUMNS):
            raise MeasureError(f"{path}: table line {number} has {len(line)} cells, not {len(TABLE_COLUMNS)}")
        if line[0] in replaced:
            continue
        if line[0] not in names:
            raise MeasureError(f"{path}: table line {number}: no row of the limits is about {line[0]!r}")
        status[names[line[0]]] = line[-1]
    missing = [name for name in rows if name not in status]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return status


def cells(folder):
    """Each cell of a bench run, and whether it was extracted, from the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    lines = text(path).splitlines()
    found = {}
    for previous, line in zip(lines, lines[1:]):
        subcircuit = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if subcircuit:
            found[subcircuit[1]] = bool(re.match(rf"\*\s*{re.escape(subcircuit[1])}, extracted by ", previous))
    if not found:
        raise MeasureError(f"{path}: no .subckt")
    return found


def wire_loads(folder):
    """The wire-load netlist that a schematic run included, from its deck or its command's header."""
    decks = [Path(folder) / name for name in ("run.sp", "header.spice") if (Path(folder) / name).is_file()]
    if not decks:
        raise MeasureError(f"{folder}: no run.sp or header.spice")
    for deck in decks:
        found = re.search(r'(?m)^\.include\s+"?([^"\s]*wireload\.inc)"?', deck.read_text())
        if found:
            path = Path(found[1])
            return os.path.relpath(path, ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else found[1]
    return None


# the IP's blocks, which the top-level schematic joins
BLOCKS = ("novif_loop", "novif_bias", "novif_vref", "novif_buf")


def netlist(folder):
    """The netlist of a bench run: the whole IP, the extracted blocks, the extracted loop, or the cells it ran."""
    found = cells(folder)
    if found.get("novif_open"):
        return "whole IP"
    blocks = [name for name in BLOCKS if name in found]
    if found.get("novif_loop") and all(found[name] for name in blocks):
        return "extracted blocks"
    if found.get("novif_loop"):
        return "extracted loop"
    extracted = [name for name, drawn in found.items() if drawn]
    if extracted:
        return f"extracted ({', '.join(extracted)})"
    loads = wire_loads(folder)
    if loads:
        return f"schematic with the wire loads of `{loads}`"
    return f"schematic ({', '.join(found)})"


def schematic_rows(run):
    """Rows, figures, status and netlists of the sign-off run on the whole IP's schematic."""
    rows = own_rows(SCHEMATIC_CONFIG)
    report_path = run / "report.json"
    verdict = load_json(report_path).get("verdict")
    if verdict not in VERDICTS:
        raise MeasureError(f"{report_path}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    values = read_values(run / "spec" / "values.csv", rows)
    status = read_status(run / "spec" / "table.md", rows)
    labels = {name: row_netlist(run, row, values.get(name, {})) for name, row in rows.items()}
    return verdict, rows, values, status, labels


def logged(folder, name):
    """An integer figure that a command bench printed to its log."""
    path = Path(folder) / "command.log"
    found = re.search(rf"(?m)^{name} = (-?\d+)$", text(path))
    if not found:
        raise MeasureError(f"{path}: no line '{name} = N'")
    return int(found[1])


def section(path, heading, level=None):
    """The lines of a Markdown section, up to the next heading of the given level or above (its own by default)."""
    lines = text(path).splitlines()
    level = level or len(heading) - len(heading.lstrip("#"))
    if heading not in lines:
        raise MeasureError(f"{path}: no section {heading!r}")
    start = lines.index(heading) + 1
    end = start
    while end < len(lines):
        found = re.match(r"(#+) ", lines[end])
        if found and len(found[1]) <= level:
            break
        end += 1
    return lines[start:end]


def pending(path):
    items = []
    for number, line in enumerate(text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: no reason after the key")
        items.append((fields[0], fields[1].strip()))
    return items


def record_table(path):
    """The command, the commit and the rows of the first list-table of a record."""
    body = text(path)
    made = re.search(r"from ``(signoff sim [^`]+)``, run at commit ([^.\s]+(?: with uncommitted changes)?)\.", body)
    if not made:
        raise MeasureError(f"{path}: no line naming the command and the commit")
    table = body.split(".. list-table::", 1)
    if len(table) != 2:
        raise MeasureError(f"{path}: no list-table")
    rows = []
    for line in table[1].splitlines():
        item = re.match(r"\s*(\*)? +- (.*)$", line)
        if item and item[1]:
            rows.append([item[2].strip()])
        elif item and rows:
            rows[-1].append(item[2].strip())
        elif line.strip() and not line.startswith(" ") and rows:
            break
    if not rows:
        raise MeasureError(f"{path}: an empty list-table")
    return body, made, rows


def mismatch_record(path):
    """Command, commit and the range over the samples of each figure, from a record of make mc."""
    body, made, rows = record_table(path)
    header = rows[0]
    samples = [row for row in rows[1:] if row[0].endswith("over the mismatch samples")]
    if len(samples) != 1 or len(samples[0]) != len(header):
        raise MeasureError(f"{path}: no complete row over the mismatch samples")
    ranges = {}
    for name, cell in zip(header[1:], samples[0][1:]):
        found = re.fullmatch(r"(-?\d+(?:\.\d+)?)(?:\.\.(-?\d+(?:\.\d+)?))?(?:\(sigma [\d.e+-]+\))?", cell)
        if not found:
            raise MeasureError(f"{path}: {name} over the samples reads {cell!r}")
        ranges[name] = (found[1], found[2] or found[1])
    for name in ("code", "f0_mhz", "q"):
        if name not in ranges:
            raise MeasureError(f"{path}: no column {name}")
    corner = samples[0][0].removesuffix(" over the mismatch samples").strip()
    simulated = re.search(r"The run simulated (.*?)\.(?:\s|$)", body, re.S)
    if not simulated:
        raise MeasureError(f"{path}: no sentence naming the netlists")
    if "every drawn block" in simulated[1]:
        return corner, made[1], made[2], ranges, "extracted blocks"
    extracted = "extracted from its layout" in simulated[1]
    return corner, made[1], made[2], ranges, "extracted loop" if extracted else "schematic"


def drift_record(path, codes_path, typical):
    """f0 over temperature and supply at the typical code, and the trim step there, from make drift and make codes."""
    _, made, rows = record_table(path)
    header = rows[0]
    if "f0_mhz" not in header:
        raise MeasureError(f"{path}: no column f0_mhz")
    found = {}
    for row in rows[1:]:
        where = re.fullmatch(r"tt temp=(-?[\d.]+) vdd=([\d.]+)", row[0])
        if not where or len(row) != len(header):
            raise MeasureError(f"{path}: a row reads {row[0]!r}")
        found[(float(where[1]), float(where[2]))] = float(row[header.index("f0_mhz")])
    if (27.0, 1.8) not in found:
        raise MeasureError(f"{path}: no run at 27 C and 1.8 V")

    # take the step from the typical code to the next unit up
    _, _, code_rows = record_table(codes_path)
    step_code = measure.trim_code(measure.trim_units(typical) + 1)
    at = {}
    for row in code_rows[1:]:
        code = re.fullmatch(r"tt code=(\d+)(?:\.0)?", row[0])
        if code:
            at[int(code[1])] = float(row[code_rows[0].index("f0_mhz")])
    if typical not in at or step_code not in at:
        raise MeasureError(f"{codes_path}: no f0 at codes {typical} and {step_code}")
    step = abs(at[step_code] / at[typical] - 1)
    return made[1], made[2], found, step


def drift(record_path, codes_path, typical):
    command, stamp, found, step = drift_record(record_path, codes_path, typical)
    nominal = found[(27.0, 1.8)]
    body = []
    for (temp, vdd), f0 in sorted(found.items()):
        change = f0 / nominal - 1
        body.append([f"{temp:g}", f"{vdd:g}", f"{f0:.4f}", f"{100 * change:+.2f}", f"{change / step:+.1f}"])
    return [
        f"At a fixed code, f0 follows the resistors' temperature coefficient. The table gives f0 at tt at the "
        f"typical code {typical} from `{command}` at commit {stamp}, extracted loop, with the change in trim "
        f"steps of {100 * step:.2f}% (the step from code {typical} to the next unit, from `make codes`). "
        "A code found at one temperature does not hold f0 within 3% over the whole range, so the code must be "
        "found at the operating condition.",
        "",
        *table(["Temperature (C)", "Supply (V)", "f0 (MHz)", "Change (%)", "Change (steps)"], body),
    ]


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"git {' '.join(words)}: {done.stderr.strip()}")
    return done.stdout.strip()


def stale_inputs(report, path):
    """Tracked inputs of the run whose contents differ from the tree now."""
    if not isinstance(report.get("inputs"), dict):
        raise MeasureError(f"{path}: no inputs")
    tracked = set(git("ls-files").splitlines())
    stale, count = [], 0
    for name, digest in report["inputs"].items():
        name = os.path.normpath(name)
        if name not in tracked:
            continue
        count += 1
        source = ROOT / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return count, stale


# Formatting

def decimals(figure):
    """Decimals to show of a figure as written: at most four significant digits."""
    value = abs(float(figure))
    written = max(0, -decimal.Decimal(figure).as_tuple().exponent)
    if value == 0:
        return 0
    return max(0, min(written, 3 - math.floor(math.log10(value))))


def shown(figure, places=None):
    """A figure as written, rounded half up, because binary floats round 4.9525 down."""
    places = decimals(figure) if places is None else places
    return str(decimal.Decimal(figure).quantize(decimal.Decimal(1).scaleb(-places), decimal.ROUND_HALF_UP))


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        words = f"{low:g} to {high:g}"
    elif low is not None:
        words = f"at least {low:g}"
    elif high is not None:
        words = f"at most {high:g}"
    else:
        words = "none"
    return words + (" (stretch)" if row.get("stretch") else "")


def margin(row, figures):
    """Smallest distance to a limit over the figures, with where it falls, as text."""
    worst = None
    for where, (figure, value, _) in figures.items():
        for distance in (value - row["min"] if "min" in row else None, row["max"] - value if "max" in row else None):
            if distance is not None and (worst is None or distance < worst[0]):
                worst = (distance, where)
    if worst is None:
        return ""
    places = max(decimals(figure) for figure, _, _ in figures.values())
    return f"{worst[0]:.{places}f} ({worst[1]})"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


# Sections

def characteristics(rows, values, status, labels):
    body = []
    for name, row in rows.items():
        if row.get("samples"):
            continue
        figures = {where: entry for where, entry in values.get(name, {}).items() if where in CORNERS}
        about = row["about"] + (f" ({row['unit']})" if row.get("unit") else "")
        cells = [shown(figures[corner][0]) if corner in figures else "" for corner in CORNERS]
        if not figures:
            body.append([about, limit_text(row), *cells, labels.get(name) or "not run", status[name]])
            continue
        body.append([about, limit_text(row), *cells, labels[name], margin(row, figures)])
    return table(["Parameter", "Limit", *CORNERS, "Netlist", "Margin"], body)


def row_netlist(run, row, figures):
    """The netlist label of a row, from the cells of each of its runs."""
    bench = row["figure"].split(".")[0]
    folders = [run / "spec" / bench / where.replace(" ", "_") for where in figures]
    if not folders:
        folders = sorted((run / "spec" / bench).glob("*/cells.spice"))[:1]
        folders = [path.parent for path in folders]
    found = sorted({netlist(folder) for folder in folders})
    if bench == "model":
        return "model against the " + " / ".join(found) if found else "model"
    return " / ".join(found)


def operating(corners, source):
    body = []
    for name in CORNERS:
        corner = corners[name]
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise MeasureError(f"{source}: corner {name} has no {key}")
        body.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return table(["Corner", "Process", "Supply (V)", "Temperature (°C)", "Resistors", "Capacitors"], body)


def opamp_table(models):
    def each(form):
        return [form(models[corner]) for corner in CORNERS]

    def mhz(value):
        return f"{value:.0f}" if value >= 100 else f"{value:.1f}"

    def pole(frequency, ratio):
        return lambda model: f"{mhz(model['fit'][frequency])} ({model['fit'][ratio]:.2f} GBW)"

    body = [
        ["Trim code of the comparison", *each(lambda model: f"{model['code']}")],
        ["A0 (dB)", *each(lambda model: f"{model['fit']['a0_db']:.1f}")],
        ["Gain-bandwidth, A0 times the first pole (MHz)", *each(lambda model: mhz(model["fit"]["fu_mhz"]))],
        ["Unity-gain frequency, the 0 dB crossing (MHz)", *each(lambda model: mhz(model["fit"]["fu0db_mhz"]))],
        ["Zero (MHz)", *each(pole("fz_mhz", "zero_gbw"))],
        ["Second pole (MHz)", *each(pole("fp2_mhz", "p2_gbw"))],
        ["Pole of Rz (MHz)", *each(pole("fp3_mhz", "rz_gbw"))],
        ["Q of the pair of the second pole and the pole of Rz (complex above 0.5)",
         *each(lambda model: f"{model['fit']['qp2']:.2f}")],
        ["Doublet at the bias node, pole and zero (MHz)",
         *each(lambda model: f"{model['fit']['fdp_mhz']:.2f}, {model['fit']['fdz_mhz']:.2f}")],
        ["Output resistance at 5 MHz (Ohm)", *each(lambda model: f"{model['fit']['rout_ohm']:.0f}")],
        ["Input capacitance, inverting and non-inverting input (fF)",
         *each(lambda model: f"{model['fit']['cin_ff']:.0f}, {model['fit']['cin_p_ff']:.0f}")],
    ]
    for node in (1, 2, 3):
        body.append([f"Capacitance of s{node} (fF)", *each(lambda model: f"{model['params'][f'cs{node}'] * 1e15:.0f}")])
    body += [
        ["Q of the model", *each(lambda model: f"{model['q_model']:.2f}")],
        [f"Q of the {models['tt']['netlist']}", *each(lambda model: f"{model['q_transistor']:.2f}")],
        ["Error of the model's Q (%)", *each(lambda model: f"{model['q_error_pct']:+.1f}")],
    ]
    return table(["Figure", *CORNERS], body)


def read_model(run, corner):
    folder = run / "spec" / "model" / corner
    path = folder / "model.json"
    data = load_json(path)
    model = need(data, MODEL, path)
    for key in ("params", "fit"):
        if key not in data:
            raise MeasureError(f"{path}: no {key}")
    model["params"] = need(data["params"], PARAMS, path, "params.")
    model["fit"] = need(data["fit"], FIT, path, "fit.")
    if model["corner"] != corner:
        raise MeasureError(f"{path}: written for corner {model['corner']!r}")
    model["netlist"] = netlist(folder)
    found = cells(folder)
    if "novif_opamp" not in found:
        raise MeasureError(f"{folder / 'cells.spice'}: no novif_opamp for the fit")
    model["opamp"] = "the extracted op-amp" if found["novif_opamp"] else "the op-amp on its schematic"
    return model


# Datasheet

def build(run, command="python3 -m novif.datasheet", output=ROOT / "doc" / "datasheet.md", schematic=None):
    run = Path(run)
    output = Path(output)
    schematic = Path(schematic) if schematic else run.parent / Path(SCHEMATIC_CONFIG).stem
    source, corners, rows = limits(CONFIG)

    # read the run
    print(f"reading the run in {run}", flush=True)
    report_path = run / "report.json"
    report = load_json(report_path)
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise MeasureError(f"{report_path}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")
    values = read_values(run / "spec" / "values.csv", rows)
    status = read_status(run / "spec" / "table.md", rows)
    labels = {name: row_netlist(run, row, values.get(name, {})) for name, row in rows.items()
              if values.get(name) or (run / "spec" / row["figure"].split(".")[0]).is_dir()}
    codes = [logged(run / "spec" / "trim" / corner, "code") for corner in CORNERS]
    models = {corner: read_model(run, corner) for corner in CORNERS}

    # read the run on the schematic and place its rows
    print(f"reading the run in {schematic}", flush=True)
    schematic_verdict, extra, extra_values, extra_status, extra_labels = schematic_rows(schematic)
    if not any(name in rows for name in SCHEMATIC_BEFORE):
        raise MeasureError(f"{source}: no row {' or '.join(SCHEMATIC_BEFORE)}")
    table_rows = {}
    for name, row in rows.items():
        if name in SCHEMATIC_BEFORE:
            table_rows.update(extra)
        table_rows[name] = row
    values, status, labels = {**values, **extra_values}, {**status, **extra_status}, {**labels, **extra_labels}

    # read the project's documents
    print("reading README.md, the records and the pending list", flush=True)
    readme = ROOT / "README.md"
    opening = section(readme, "# NOVIF", level=6)
    if sum(line.startswith("```") for line in opening) < 2:
        raise MeasureError(f"{readme}: no block diagram in the opening section")
    pins = [line for line in section(readme, "## Pins") if line.startswith("|")]
    if len(pins) < 3:
        raise MeasureError(f"{readme}: no table in the section Pins")
    views = strip(section(readme, "## Layout views"))
    if sum(line.startswith("|") for line in views) < 3:
        raise MeasureError(f"{readme}: no table in the section Layout views")
    records = sorted((ROOT / "doc" / "records").glob("mc_*.rst"))
    if not records:
        raise MeasureError(f"{ROOT / 'doc' / 'records'}: no records mc_*.rst")
    records = sorted((mismatch_record(path) for path in records),
                     key=lambda record: CORNERS.index(record[0]) if record[0] in CORNERS else len(CORNERS))
    items = pending(ROOT / "signoff" / "pending")
    for name, caption in IMAGES:
        if not (output.parent / name).is_file():
            raise MeasureError(f"{output.parent / name}: missing, so the datasheet cannot show {caption.lower()}")

    # stamp the sources
    outputs = {os.path.relpath(output.resolve(), ROOT), *OUTPUTS}
    stamp = record.stamp("|".join(re.escape(path) + "$" for path in sorted(outputs)))
    matches = []
    for name, path in (("run", report_path), ("run on the schematic", schematic / "report.json")):
        count, stale = stale_inputs(load_json(path), path)
        if stale:
            print(f"warning: the {name} read other versions of {', '.join(stale)}", flush=True)
            matches.append(f"The {name} read other versions of {', '.join(stale)} than this tree holds.")
        else:
            matches.append(f"The {name} read the same {count} tracked files as this tree holds.")
    match = " ".join(matches)
    shown_run = os.path.relpath(run.resolve(), ROOT) if run.resolve().is_relative_to(ROOT) else str(run)
    typical = spice.typical_code()

    lines = [
        f"<!-- Generated by `{command}` from the run of `signoff run {CONFIG}` in {shown_run} "
        f"(verdict {verdict}) and that of `signoff run {SCHEMATIC_CONFIG}` beside it "
        f"(verdict {schematic_verdict}), at commit {stamp}. {match} "
        f"Change novif/datasheet.py or its sources and run make datasheet, never this file. -->",
        "",
        "# NOVIF datasheet",
        "",
        *strip(opening),
        "",
        "## Pins",
        "",
        *pins,
        "",
        "## Layout views",
        "",
        *views,
        "",
        "## Operating conditions",
        "",
        f"Every figure below is simulated at the {len(corners)} corners that `{os.path.relpath(source, ROOT)}` locks.",
        "",
        *operating(corners, source),
        "",
        "## Electrical characteristics",
        "",
        f"The figures come from `signoff run {CONFIG}`, whose verdict was {verdict}. "
        f"The trim search sets the code at each corner for the rows of the {' and '.join(SEARCHED)} benches (codes "
        f"{', '.join(map(str, codes[:-1]))} and {codes[-1]} at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}), "
        f"the model bench trims with the model and compares at the code that it finds, "
        f"and the other rows run at the typical code {typical}. "
        "The margin is the smallest distance to a limit over the corners, in the row's unit, "
        "with the corner where it falls.",
        "",
        "Whole IP is the extraction of the whole drawn IP, novif_open, with the resonator loop and its "
        "op-amps and trim banks, the bias block, the reference, the enable and trim buffers, and the top "
        "level's rails, routes and fill; the rows on it are the locked rows' twins, with the same figures and "
        "limits (see What is not met). "
        f"{schematic_note(rows, status, labels)}"
        "A schematic row with a cell named runs that cell alone. The model row compares the "
        "Verilog-A model with the whole IP. "
        f"The rows of Q at typical on the schematic of the whole IP come from `signoff run {SCHEMATIC_CONFIG}`, "
        f"whose verdict was {schematic_verdict}. Its simulations include the wire loads that the Netlist column "
        "names, the wiring capacitance of the drawn loop on the schematic's nets.",
        "",
        *characteristics(table_rows, values, status, labels),
        "",
        "## Mismatch",
        "",
        *mismatch(rows, values, labels, records, typical),
        "",
        "## Drift over temperature",
        "",
        *drift(ROOT / "doc" / "records" / "drift.rst", ROOT / "doc" / "records" / "codes.rst", typical),
        "",
        "## Op-amp model",
        "",
        "The model bench fits the op-amp of the Verilog-A biquad to "
        f"{opamp_netlist(models)} at each corner, and compares the model's Q with that of the "
        f"{models['tt']['netlist']} at the code that the model trims to. The compensation was planned with the zero, the second pole and "
        f"the pole of Rz near {GBW_AIMS['zero_gbw']}, {GBW_AIMS['p2_gbw']} and {GBW_AIMS['rz_gbw']} times the GBW. "
        "Where the fit finds the two poles as a complex pair (its Q above 0.5), both rows give the pair's "
        "frequency. The summing-node capacitances are those of s1, s2 and s3 to AC ground (switches, op-amp "
        "inputs and wiring) at that code.",
        "",
        *opamp_table(models),
        "",
        "## What is not met",
        "",
        f"The run's verdict is {verdict}, which means that {VERDICTS[verdict]}. "
        "The project's pending list still names the items below, each with what is open and why.",
        "",
        *table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in items]),
        "",
        "## Plots",
        "",
        "`make datasheet` draws the first three plots with `doc/plot.py` from the trim, wake and stb benches "
        "of the same run, and each title names the netlist and the command. The wake-up plot takes the worst of "
        "the four tone phases at each corner, shades the 1 dB band and marks where the envelope enters it for "
        "good. The plot of pole Q against GBW comes from the model, and `make picture` draws the pictures of the "
        "loop and of the whole IP.",
        "",
    ]
    for name, caption in IMAGES:
        lines += [f"![{caption}]({name})", ""]
    return "\n".join(lines)


def schematic_note(rows, status, labels):
    """Why signoff's status says schematic for rows that ran the extracted loop, when it does."""
    if any(labels.get(name) == "extracted loop" and "schematic" in status[name] for name in rows):
        return "signoff reports those rows as met on the schematic, because the other blocks have no layout. "
    return ""


def strip(lines):
    while lines and not lines[0].strip():
        lines = lines[1:]
    while lines and not lines[-1].strip():
        lines = lines[:-1]
    return lines


def opamp_netlist(models):
    """Whether the fitted op-amp was extracted, agreed over the corners."""
    found = {model["opamp"] for model in models.values()}
    if len(found) != 1:
        raise MeasureError(f"the model runs fitted different op-amp netlists: {', '.join(sorted(found))}")
    return found.pop()


def mismatch(rows, values, labels, records, typical):
    body = []
    for name, row in rows.items():
        if not row.get("samples"):
            continue
        figures = values.get(name, {})
        if not figures:
            body.append([f"{row['about']} (`{name}`)", "not measured", "", "", "", "", limit_text(row)])
            continue
        least = min(figures.values(), key=lambda entry: entry[1])[0]
        greatest = max(figures.values(), key=lambda entry: entry[1])[0]
        places = max(decimals(figure) for figure, _, _ in figures.values())
        corners = sorted({where.split(" sample ")[0] for where in figures})
        bench = row["figure"].split(".")[0]
        code = "trimmed" if bench in SEARCHED else f"{typical}, not trimmed"
        body.append([f"{row['about']} (`{name}`)", f"{len(figures)} at {', '.join(corners)}", code, labels[name],
                     shown(least, places), shown(greatest, places), limit_text(row)])
    lines = ["The sign-off run holds these rows over fixed-seed mismatch samples.", ""]
    lines += table(["Row", "Samples", "Code", "Netlist", "Least", "Greatest", "Limit"], body) + [""]
    lines += [
        "The records below run the trim search on 30 fixed-seed samples at each corner, outside CI, "
        "and you can repeat each with its make target. Each record names the commit of its run and holds "
        "the design as it was at that commit, so a record made before the range bit shows codes of the "
        "5-bit bank on 44 fixed units.",
        "",
    ]
    body = []
    for corner, command, stamp, ranges, source in records:
        codes = ranges["code"]
        body.append([corner, codes[0] if codes[0] == codes[1] else f"{codes[0]} to {codes[1]}",
                     f"{shown(ranges['f0_mhz'][0], 3)} to {shown(ranges['f0_mhz'][1], 3)}",
                     f"{shown(ranges['q'][0], 2)} to {shown(ranges['q'][1], 2)}", source,
                     f"`make mc CORNER={corner}` (`{command}`, commit {stamp})"])
    return lines + table(["Corner", "Codes", "f0 after trim (MHz)", "Q after trim", "Netlist", "Made by"], body)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m novif.datasheet RUN_FOLDER [OUTPUT]")
    output = Path(argv[2]) if len(argv) == 3 else ROOT / "doc" / "datasheet.md"
    command = "python3 -m novif.datasheet " + " ".join(argv[1:])
    try:
        body = build(argv[1], command, output)
    except MeasureError as error:
        sys.exit(f"datasheet: {error}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(body + "\n")
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv)
