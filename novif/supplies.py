# Supply of each op-amp on the loop extracted with wire resistance

import os
import re
import sys
from pathlib import Path

from novif import measure, spice
from novif.measure import MeasureError

# op-amp instance and the loop net on its output
AMPLIFIERS = {"xa1": "a1o", "xa3": "x3", "xa2": "lp"}
REST_S = 200e-9


def loop_devices(netlist):
    """Device lines of the extracted novif_loop, found through the netlist's includes."""
    seen, lines, inside = set(), [], False
    pending = [Path(netlist)]
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        for line in path.read_text().splitlines():
            include = re.match(r"\.include\s+\"?([^\"\s]+)", line, re.I)
            if include:
                pending.append((path.parent / include[1]).resolve())
            elif re.match(r"\.subckt\s+novif_loop\b", line, re.I):
                inside = True
            elif inside and re.match(r"\.ends", line, re.I):
                inside = False
            elif inside and line[:1] in "Xx":
                lines.append(line.split())
    if not lines:
        raise MeasureError(f"{netlist}: no extracted novif_loop found")
    return lines


def supply_nodes(devices):
    """The vdd nodes at each op-amp's enable switch and the vss nodes at its output sinks."""
    nodes = {}
    for name, out in AMPLIFIERS.items():
        vdd, vss = set(), set()
        for fields in devices:
            drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
            pair = (drain, source)
            if "pfet" in model and any(n.startswith(f"{name}_source") for n in pair):
                vdd |= {n for n in pair if n.startswith("vdd")}
            if "nfet" in model and gate.startswith(f"{name}_nb") and any(n.startswith(out) for n in pair):
                vss |= {n for n in pair if n.startswith("vss")}
        if not vdd or not vss:
            raise MeasureError(f"{name}: no supply nodes found at its output stage")
        nodes[name] = (sorted(vdd), sorted(vss))
    return nodes


def main():
    folder = spice.run_folder()
    try:
        nodes = supply_nodes(loop_devices(os.environ.get("SIGNOFF_NETLIST", "")))
        body = spice.deck_at_code("supplies.sp", spice.typical_code())
        probes = [f"xloop.{node}" for vdd, vss in nodes.values() for node in vdd + vss]
        body = body.replace("* PROBES", "save " + " ".join(probes) + "\n"
                            f"tran 1n {REST_S}\nwrdata supplies.txt " + " ".join(f"v({p})" for p in probes))
        spice.run(body, folder / "supplies", "NOVIF op-amp supplies at rest, rc extraction")
        header, data = measure.read_table(folder / "supplies" / "supplies.txt")
        last = data[-1]
        figures = {}
        for name, (vdd, vss) in nodes.items():
            high = [last[header.index(f"v(xloop.{node})")] for node in vdd]
            low = [last[header.index(f"v(xloop.{node})")] for node in vss]
            figures[name] = (min(high), max(low))
            print(f"{name}: vdd {min(high):.4f} to {max(high):.4f} V over {len(vdd)} nodes, "
                  f"vss {min(low) * 1e3:.2f} to {max(low) * 1e3:.2f} mV over {len(vss)} nodes", flush=True)
    except (MeasureError, ValueError) as error:
        sys.exit(f"supplies: {error}")
    for name, (high, low) in figures.items():
        print(f"vdd_{name[1:]}_v = {high:.4f}")
        print(f"vss_{name[1:]}_mv = {low * 1e3:.2f}")
    print(f"vdd_spread_mv = {(max(h for h, _ in figures.values()) - min(h for h, _ in figures.values())) * 1e3:.2f}")
    print(f"vss_spread_mv = {(max(l for _, l in figures.values()) - min(l for _, l in figures.values())) * 1e3:.2f}")


if __name__ == "__main__":
    main()
