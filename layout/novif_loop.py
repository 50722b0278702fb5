# NOVIF resonator layout
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

MOS_KINDS = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}

# Set the source/drain strip, the track pitch and the gate contact offset
SD = 0.29
PITCH = 0.5
HEAD = 0.25

# Give each cut its size, spacing, metals and enclosures below and above
CUTS = {
    "mcon": (0.17, 0.19, "li", "met1", 0.0, 0.06),
    "via": (0.15, 0.17, "met1", "met2", 0.085, 0.085),
    "via2": (0.2, 0.2, "met2", "met3", 0.085, 0.065),
    "via3": (0.2, 0.2, "met3", "met4", 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]

CELLS = Path(__file__).resolve().parent.parent / "cells"


def resistor_sizes(cell):
    """W and L of every res_high_po in a cell's schematic, by instance name."""
    # LVS does not compare resistor bodies, so the drawn lengths come from the schematic itself
    path = CELLS / f"{cell}.spice"
    sizes = {}
    for line in path.read_text().splitlines():
        if "sky130_fd_pr__res_high_po" not in line or line.startswith("*"):
            continue
        width = re.search(r"\bw=([\d.]+)", line)
        length = re.search(r"\bl=([\d.]+)", line)
        if not width or not length:
            raise SystemExit(f"{path}: no w or l in: {line}")
        sizes[line.split()[0]] = (float(width[1]), float(length[1]))
    if not sizes:
        raise SystemExit(f"{path}: no res_high_po found")
    return sizes


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        self.text = {key: layout.layer(*spec) for key, spec in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        return (snap(x1), snap(y1), snap(x2), snap(y2))

    def label(self, layer, x, y, name):
        self.cell.shapes(self.text[layer]).insert(db.DText(name, snap(x), snap(y)))

    def array(self, layer, x1, y1, x2, y2, size, space):
        """Fill a rectangle with a centred array of square cuts and return the cuts' extent."""
        nx = max(1, int((x2 - x1 + space) // (size + space) + 1e-9))
        ny = max(1, int((y2 - y1 + space) // (size + space) + 1e-9))
        step = size + space
        ox = snap(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
        oy = snap(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, ox + i * step, oy + j * step, ox + i * step + size, oy + j * step + size)
        return (ox, oy, ox + (nx - 1) * step + size, oy + (ny - 1) * step + size)

    def cuts(self, cut, x1, y1, x2, y2):
        """Place one kind of cut in a rectangle that both metals already cover with margin."""
        size, space, _, _, below, above = CUTS[cut]
        margin = max(below, above)
        return self.array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Draw pads on every layer from bottom to top and fill each level with cuts."""
        bottom, top = sorted((bottom, top), key=STACK.index)
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for layer in levels:
            self.box(layer, x1, y1, x2, y2)
        names = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
        for lower, upper in zip(levels, levels[1:]):
            self.cuts(names[(lower, upper)], x1, y1, x2, y2)
        return (x1, y1, x2, y2)


def tap(canvas, x1, x2, y, kind):
    """Draw a tap strip 0.41 um high from y upwards with li and met1, and return its met1."""
    top = y + 0.41
    canvas.box("tap", x1, y, x2, top)
    canvas.box("psdm" if kind == "n" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, top + 0.125)
    cuts = canvas.array("licon", x1 + 0.12, y + 0.12, x2 - 0.12, top - 0.12, 0.17, 0.17)
    canvas.box("li", cuts[0] - 0.08, cuts[1], cuts[2] + 0.08, cuts[3])
    canvas.array("mcon", cuts[0], cuts[1], cuts[2], cuts[3], 0.17, 0.19)
    return canvas.box("met1", cuts[0] - 0.11, y + 0.09, cuts[2] + 0.11, top - 0.09)


def mos(canvas, x, y, device, w, l, gates, sd, tracks, gate_tracks, body=None, straps=None):
    """Draw one row of fingers from (x, y), the lower left corner of the diffusion.

    gates holds each finger's gate net and sd the nf + 1 source/drain nets between them.
    Source/drain nets leave on met2 tracks over the diffusion (slot k at w - 0.25 - 0.5 k),
    gate nets on met1 tracks above it, and the body on a tap strip below. A single finger
    narrower than 0.9 um has no room for two tracks, so its two strips drop on li instead to
    met1-met3 pads 1 um and 2 um below the diffusion. A net named in straps ("top" or
    "bottom") keeps met1 on its strips only in that end's 1 um, so that its strips and its
    neighbours' face each other on li alone.
    Returns the net of every port rectangle and the row's extent.
    """
    kind, lvt = MOS_KINDS[device]
    nf = len(gates)
    assert len(sd) == nf + 1
    pitch = l + SD
    x_end = x + nf * l + (nf + 1) * SD
    ports = []

    # Draw the diffusion and implants
    canvas.box("diff", x, y, x_end, y + w)
    canvas.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x_end + 0.125, y + w + 0.125)
    if lvt:
        canvas.box("lvtn", x - 0.18, y - 0.18, x_end + 0.18, y + w + 0.18)

    # Drop the strips of a narrow finger to pads below it
    narrow = w < 0.9
    bottom = y - 0.13
    if narrow:
        assert nf == 1 and body is None
        for j, net in enumerate(sd):
            cx = x + j * pitch
            yp = y - 1.0 - j
            canvas.box("licon", cx + 0.06, y + (w - 0.17) / 2, cx + 0.23, y + (w + 0.17) / 2)
            canvas.box("li", cx + 0.06, yp - 0.3, cx + 0.23, y + (w + 0.17) / 2 + 0.08)
            canvas.box("mcon", cx + 0.06, yp - 0.085, cx + 0.23, yp + 0.085)
            ports.append((net, "met3", canvas.stack("met1", "met3", cx - 0.155, yp - 0.3, cx + 0.445, yp + 0.3)))
        bottom = y - 2.3

    # Contact every source/drain strip and drop it to its met2 track
    used = {}
    for j, net in enumerate([] if narrow else sd):
        cx = x + j * pitch
        canvas.array("licon", cx + 0.06, y + 0.1, cx + 0.23, y + w - 0.1, 0.17, 0.17)
        canvas.box("li", cx + 0.06, y + 0.02, cx + 0.23, y + w - 0.02)
        low, high = y + 0.04, y + w - 0.04
        end = (straps or {}).get(net)
        if end == "top":
            low = high - 0.96
        elif end == "bottom":
            high = low + 0.96
        canvas.array("mcon", cx + 0.06, max(y + 0.1, low + 0.06), cx + 0.23, min(y + w - 0.1, high - 0.06), 0.17, 0.19)
        canvas.box("met1", cx + 0.03, low, cx + 0.26, high)
        yc = y + w - 0.25 - PITCH * tracks[net]
        assert yc >= y + 0.2, (net, tracks[net], w)
        assert low + 0.16 <= yc <= high - 0.16, (net, yc, end)
        canvas.box("met1", cx + 0.015, yc - 0.16, cx + 0.275, yc + 0.16)
        canvas.box("via", cx + 0.07, yc - 0.075, cx + 0.22, yc + 0.075)
        used[net] = yc
    for net, yc in used.items():
        ports.append((net, "met2", canvas.box("met2", x - 0.1, yc - 0.13, x_end + 0.1, yc + 0.13)))

    # Contact the gates, with one poly bar when the fingers are too short for their own heads
    yh = y + w + HEAD
    bar = l < 0.27
    if bar:
        assert len(set(gates)) == 1
        first = x + SD + l / 2 - 0.185
        last = x_end - SD - l / 2 + 0.185
        canvas.box("poly", first, yh - 0.1, last, yh + 0.27)
    for i, net in enumerate(gates):
        px = x + SD + i * pitch
        cx = px + l / 2
        canvas.box("poly", px, y - 0.13, px + l, yh + (0.27 if bar else 0.25))
        canvas.box("licon", cx - 0.085, yh, cx + 0.085, yh + 0.17)
        if bar:
            canvas.box("mcon", cx - 0.085, yh, cx + 0.085, yh + 0.17)
            continue
        yg = yh + 0.55 + PITCH * gate_tracks[net]
        canvas.box("li", cx - 0.085, yh - 0.08, cx + 0.085, yg + 0.085)
        canvas.box("mcon", cx - 0.085, yg - 0.085, cx + 0.085, yg + 0.085)
    canvas.box("npc", x + SD - 0.185, yh - 0.1, x_end - SD + 0.185, yh + 0.27)
    if bar:
        canvas.box("li", first + 0.02, yh, last - 0.02, yh + 0.17)
        ports.append((gates[0], "met1", canvas.box("met1", first + 0.02, yh - 0.03, last - 0.02, yh + 0.2)))
        top = yh + 0.27
    else:
        for net in set(gates):
            yg = yh + 0.55 + PITCH * gate_tracks[net]
            ports.append((net, "met1", canvas.box("met1", x, yg - 0.115, x_end, yg + 0.115)))
        top = yh + 0.55 + PITCH * max(gate_tracks[net] for net in gates) + 0.115

    # Add the body tap and the well
    if body:
        ports.append((body, "met1", tap(canvas, x, x_end, y - 0.81, kind)))
        bottom = y - 0.81
    if kind == "p":
        canvas.box("nwell", x - 0.2, bottom - 0.2, x_end + 0.2, top + 0.2)
    return ports, (x, bottom, x_end, top)


def resistor(canvas, x, y, w, l):
    """Draw a vertical res_high_po from (x, y), the lower left corner of its poly, and return its ends."""
    end = 2.08
    top = y + 2 * end + l
    canvas.box("poly", x, y, x + w, top)
    canvas.box("polyres", x, y + end, x + w, y + end + l)
    # Grow rpm to its minimum width of 1.27 um on the narrow bodies
    grow = max(0.2, (1.27 - w) / 2)
    canvas.box("rpm", x - grow, y - 0.2, x + w + grow, top + 0.2)
    canvas.box("psdm", x - 0.11, y - 0.11, x + w + 0.11, top + 0.11)
    canvas.box("npc", x - 0.095, y - 0.095, x + w + 0.095, top + 0.095)
    # Contact each head through 0.19 x 2.0 um licon slots, the size that the kit's resistor heads use
    columns = max(1, int((w - 0.4 + 0.52) // 0.71))
    ends = []
    for y0 in (y + 0.08, top - end):
        offset = x + (w - columns * 0.19 - (columns - 1) * 0.52) / 2
        for i in range(columns):
            cx = offset + i * 0.71
            canvas.box("licon", cx, y0, cx + 0.19, y0 + 2.0)
        canvas.box("li", x, y0 - 0.08, x + w, y0 + 2.08)
        canvas.array("mcon", x + 0.05, y0, x + w - 0.05, y0 + 2.0, 0.17, 0.19)
        ends.append(canvas.box("met1", x + 0.05 if w > 0.5 else x + 0.03, y0 - 0.055,
                               x + w - (0.05 if w > 0.5 else 0.03), y0 + 2.055))
    return ends


def mim(canvas, x, y, w, l):
    """Draw a cap_mim_m3_1 of w x l from (x, y), the lower left corner of capm.

    Returns the met4 top plate and the met3 bottom plate, which reaches 2 um past capm on the left.
    """
    canvas.box("capm", x, y, x + w, y + l)
    bottom = canvas.box("met3", x - 2.0, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = canvas.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    canvas.array("via3", x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4, 0.2, 0.2)
    return top, bottom


class Channel:
    """Vertical met3 columns, one for each net, left of the devices.

    Every device port is a horizontal track that is extended left to its net's column.
    A column spans only its own joins, and a port's column runs on to the nearer edge of the cell.
    """

    def __init__(self, canvas, nets, x, widths, gaps=None):
        self.canvas = canvas
        self.columns = {}
        for net in nets:
            width = widths.get(net, 0.5)
            x += (gaps or {}).get(net, 0.0)
            self.columns[net] = (x, x + width)
            x += width + 0.5
        self.right = x
        self.spans = {}

    def join(self, net, layer, rect):
        x1, y1, x2, y2 = rect
        yc = snap((y1 + y2) / 2)
        left, right = self.columns[net]
        xc = snap((left + right) / 2)
        self.canvas.box(layer, xc, y1, x1, y2)
        self.canvas.stack(layer, "met3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        low, high = self.spans.get(net, (yc, yc))
        self.spans[net] = (min(low, yc - 0.5), max(high, yc + 0.5))

    def finish(self, ports):
        bottom = min(low for low, _ in self.spans.values())
        top = max(high for _, high in self.spans.values())
        self.bottom, self.top = bottom, top
        self.extents = {}
        for net, (left, right) in self.columns.items():
            low, high = self.spans[net]
            if net in ports:
                if low - bottom < top - high:
                    low = bottom
                    self.canvas.label("met3", (left + right) / 2, bottom + 0.5, net)
                else:
                    high = top
                    self.canvas.label("met3", (left + right) / 2, top - 0.5, net)
            self.canvas.box("met3", left, low, right, high)
            self.extents[net] = (low, high)


def orient(fingers, devices):
    """Order the terminals of a row of fingers so that neighbours share a diffusion.

    Each finger names a device of the table, or None for a dummy. A dummy takes the net of
    the diffusion beside it on its source, drain and gate, so it is off and LVS drops it.
    """
    first = devices[next(name for name in fingers if name)]
    for start in (first[6], first[4]):
        gates, sd = [], [start]
        for name in fingers:
            if name is None:
                gates.append(sd[-1])
                sd.append(sd[-1])
                continue
            drain, gate, source = devices[name][4:7]
            if sd[-1] not in (drain, source):
                break
            gates.append(gate)
            sd.append(source if sd[-1] == drain else drain)
        else:
            return gates, sd
    raise ValueError(f"no shared diffusion order for {fingers}")


# op-amp devices (name: device, total W, L, nf, drain, gate, source, body)
OPAMP = {
    "xen_ib": ("nfet_01v8", 4, 0.15, 1, "ib", "en", "nb", "vss"),
    "xbias": ("nfet_01v8_lvt", 40, 2, 4, "nb", "nb", "vss", "vss"),
    "xtail": ("nfet_01v8_lvt", 200, 2, 20, "tail", "nb", "vss", "vss"),
    "xin_n": ("nfet_01v8_lvt", 50, 0.5, 10, "c1", "inn", "tail", "vss"),
    "xin_p": ("nfet_01v8_lvt", 50, 0.5, 10, "c2", "inp", "tail", "vss"),
    "xcasc_n": ("nfet_01v8_lvt", 50, 0.5, 10, "d1", "vc", "c1", "vss"),
    "xcasc_p": ("nfet_01v8_lvt", 50, 0.5, 10, "x1", "vc", "c2", "vss"),
    "xpcasc_n": ("pfet_01v8_lvt", 60, 0.5, 6, "d1", "vcp", "p1", "vdd"),
    "xpcasc_p": ("pfet_01v8_lvt", 60, 0.5, 6, "x1", "vcp", "p2", "vdd"),
    "xload_n": ("pfet_01v8_lvt", 60, 0.5, 6, "p1", "d1", "vdd", "vdd"),
    "xload_p": ("pfet_01v8_lvt", 60, 0.5, 6, "p2", "d1", "vdd", "vdd"),
    "xrep_sink": ("nfet_01v8_lvt", 10, 2, 1, "vcp", "nb", "vss", "vss"),
    "xrep": ("pfet_01v8_lvt", 2, 1, 1, "vcp", "vcp", "vdd", "vdd"),
    "xen_div": ("pfet_01v8", 4, 0.5, 1, "top", "enb", "vdd", "vdd"),
    "xdec": ("nfet_01v8", 10, 10, 1, "vss", "vc", "vss", "vss"),
    "xen_out": ("pfet_01v8", 200, 0.15, 20, "source", "enb", "vdd", "vdd"),
    "xdrive": ("pfet_01v8_lvt", 120, 0.5, 12, "out", "x1", "source", "vdd"),
    "xsink_a": ("nfet_01v8_lvt", 600, 2, 60, "out", "nb", "vss", "vss"),
    "xsink_b": ("nfet_01v8_lvt", 600, 2, 60, "out", "nb", "vss", "vss"),
    "xrz_n": ("nfet_01v8_lvt", 1.15, 0.5, 1, "x1", "en", "z", "vss"),
    "xrz_p": ("pfet_01v8_lvt", 2, 0.5, 1, "x1", "enb", "z", "vdd"),
    "xoff_nb": ("nfet_01v8", 1, 0.15, 1, "nb", "enb", "vss", "vss"),
    "xoff_vc": ("nfet_01v8", 1, 0.15, 1, "vc", "enb", "vss", "vss"),
    "xoff_vcp": ("pfet_01v8", 1, 0.15, 1, "vcp", "en", "vdd", "vdd"),
    "xoff_d1": ("pfet_01v8", 1, 0.15, 1, "d1", "en", "vdd", "vdd"),
    "xoff_x1": ("pfet_01v8", 1, 0.15, 1, "x1", "en", "vdd", "vdd"),
}
# Current copies on nb, each a whole number of 10 um x 2 um units
MIRROR = ["xbias", "xtail", "xsink_a", "xsink_b", "xrep_sink"]
MIRROR_COLUMNS = 12
MIRROR_ROWS = 6
# op-amp resistors (name: first terminal, second terminal), with W and L from the schematic, and Cc (W, L)
OPAMP_RESISTOR_NETS = {"xdiv_top": ("top", "vc"), "xdiv_bot": ("vc", "vss"), "xrz": ("x1", "z")}
OPAMP_RESISTORS = {name: resistor_sizes("novif_opamp")[name] + nets for name, nets in OPAMP_RESISTOR_NETS.items()}
OPAMP_CC = (33, 33)
OPAMP_PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "en", "enb"]
# Put the columns of the high-impedance nets nearest the devices to keep their wires short
OPAMP_NETS = ["vss", "vdd", "ib", "en", "enb", "top", "source", "vcp", "vc", "nb", "p1", "p2",
              "d1", "tail", "out", "z", "x1", "c1", "c2", "inp", "inn"]


def fingers(name, count=None):
    return [name] * (count or OPAMP[name][3])


def interleave(first, second, pattern):
    """Pair the fingers of two devices, two fingers for each letter of the pattern."""
    return [name for letter in pattern for name in [first if letter == "a" else second] * 2]


def mirror_rows():
    """Lay the current copies out as pairs of unit fingers on a common-centroid grid.

    Every pair shares its vss strips with its neighbours. The diode's pairs sit on the grid's
    centre, the tail's pairs around them and the sink's everywhere else, and the replica's
    single finger ends the top row.
    """
    rows, columns = MIRROR_ROWS, MIRROR_COLUMNS
    centre_row = rows // 2 - 1
    grid = [[None] * columns for _ in range(rows)]
    half = columns // 2
    grid[centre_row][half - 1] = grid[centre_row + 1][half] = "xbias"
    for offset in (-3, -2, 0, 1, 2):
        grid[centre_row][half + offset] = "xtail"
        grid[centre_row + 1][half - 1 - offset] = "xtail"
    sinks = iter(["xsink_a"] * 30 + ["xsink_b"] * 30)
    for row in grid:
        for j, name in enumerate(row):
            row[j] = name or next(sinks)
    counts = {name: 2 * sum(row.count(name) for row in grid) for name in MIRROR[:-1]}
    assert all(counts[name] == OPAMP[name][3] for name in counts), counts
    blocks = [[None] + [name for name in row for _ in range(2)] + [None] for row in grid]
    blocks[-1].insert(-1, "xrep_sink")
    return [[block] for block in blocks]


def opamp_rows():
    """List the rows from the bottom, each a list of blocks with one diffusion each."""
    rows = mirror_rows()
    rows += [
        [[None] + interleave("xin_n", "xin_p", "abbaabbaab") + [None]],
        [[None] + fingers("xcasc_n") + [None], [None] + fingers("xcasc_p") + [None]],
        [fingers("xen_ib")], [fingers("xoff_nb")], [fingers("xoff_vc")], [fingers("xdec")], [fingers("xrz_n")],
        [fingers("xrep")], [fingers("xen_div")], [fingers("xoff_vcp")], [fingers("xoff_d1")],
        [fingers("xoff_x1")], [fingers("xrz_p")],
        [fingers("xen_out"), fingers("xdrive")],
        [[None] + fingers("xpcasc_n") + [None], [None] + fingers("xpcasc_p") + [None]],
        [[None] + interleave("xload_n", "xload_p", "abbaab") + [None]],
    ]
    return rows


def segments(length):
    """Split a divider resistor into an odd number of equal segments of at most 25 um."""
    count = -(-int(length * 1000) // 25000)
    count += 1 - count % 2
    return [length / count] * count


def opamp(layout, name="novif_opamp"):
    canvas = Canvas(layout, name)
    # Space the input columns apart, because A3's inverting input carries the loop's most sensitive node
    channel = Channel(canvas, OPAMP_NETS, 0, {"vss": 2.0, "vdd": 2.0, "out": 1.0}, {"inp": 1.0, "inn": 1.5})
    x0 = channel.right + 1.0
    y = 1.0
    right = x0
    well = None

    # Stack the transistor rows, each sharing its track slots among its blocks
    for blocks in opamp_rows():
        first = OPAMP[next(name for name in blocks[0] if name)]
        if MOS_KINDS[first[0]][0] == "p" and well is None:
            y += 2.0
            well = [x0 - 0.5, y - 1.2, x0, y]
        orders = [orient(block, OPAMP) for block in blocks]
        tracks, gate_tracks = {}, {}
        for gates, sd in orders:
            for net in sd:
                tracks.setdefault(net, len(tracks))
            for net in gates:
                gate_tracks.setdefault(net, len(gate_tracks))
        # Take the sinks' drains out at the bottom, away from the gate heads and the nb track above
        straps = None
        if any(name in ("xsink_a", "xsink_b") for block in blocks for name in block):
            straps = {"out": "bottom"}
            tracks["out"] = int((OPAMP["xsink_a"][1] / OPAMP["xsink_a"][3] - 0.75) / PITCH)
        x = x0
        top = y
        for block, (gates, sd) in zip(blocks, orders):
            device, w, l, nf = OPAMP[next(name for name in block if name)][:4]
            body = OPAMP[next(name for name in block if name)][7]
            ports, extent = mos(canvas, x, y + 0.81, device, w / nf, l, gates, sd, tracks, gate_tracks, body, straps)
            for net, layer, rect in ports:
                channel.join(net, layer, rect)
            x = extent[2] + 1.0
            top = max(top, extent[3])
        right = max(right, x)
        if well is not None:
            well[2] = max(well[2], x - 0.5)
        y = top + 0.8

    # Join the pfet wells into one
    if well is not None:
        canvas.box("nwell", well[0], well[1], well[2], y - 0.4)

    # Draw the divider as one serpentine with the tops of all segments aligned
    x = right + 3.0
    width, _, first, middle = OPAMP_RESISTORS["xdiv_top"]
    upper = segments(OPAMP_RESISTORS["xdiv_top"][1])
    lengths = upper + segments(OPAMP_RESISTORS["xdiv_bot"][1])
    last = OPAMP_RESISTORS["xdiv_bot"][3]
    roof = 30.0
    ends = []
    for i, length in enumerate(lengths):
        ends.append(resistor(canvas, x + 2.2 * i, roof - 4.16 - length, width, length))
    for i in range(len(lengths) - 1):
        side = 1 - i % 2
        a, b = ends[i][side], ends[i + 1][side]
        canvas.box("met1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
    taps = ((first, ends[0][0], 0.6), (middle, ends[len(upper) - 1][1], 1.5), (last, ends[-1][0], 1.6))
    for net, end, offset in taps:
        cx = (end[0] + end[2]) / 2
        pad = canvas.stack("met1", "met4", cx - 0.3, end[1] + offset - 0.3, cx + 0.3, end[1] + offset + 0.3)
        channel.join(net, "met4", pad)

    # Place Cc above the divider with Rz left of its bottom plate
    width_c, length_c = OPAMP_CC
    x_c = x + 5.0
    y_c = roof + 10.0
    top_plate, bottom_plate = mim(canvas, x_c, y_c, width_c, length_c)
    width, length, net_a, _ = OPAMP_RESISTORS["xrz"]
    x_r = x_c - 2.2 - 0.5 - width
    low, high = resistor(canvas, x_r, y_c + 2.0 - 4.16 - length, width, length)
    canvas.stack("met1", "met3", high[0], high[1] + 0.5, high[2], high[3] - 0.5)
    canvas.box("met3", high[0], high[1] + 0.5, bottom_plate[0] + 0.5, high[3] - 0.5)
    # Bring z to its column, where the triode devices beside Rz join it
    cx = (high[0] + high[2]) / 2
    pad = canvas.stack("met3", "met4", cx - 0.3, high[1] + 0.7, cx + 0.3, high[1] + 1.3)
    channel.join("z", "met4", pad)
    cx = (low[0] + low[2]) / 2
    pad = canvas.stack("met1", "met4", cx - 0.3, low[1] + 0.5, cx + 0.3, low[1] + 1.1)
    channel.join(net_a, "met4", pad)
    middle_c = y_c + length_c / 2
    channel.join("out", "met4", (top_plate[0], middle_c - 0.5, top_plate[0] + 1.0, middle_c + 0.5))

    channel.finish(OPAMP_PORTS)
    return canvas.cell, channel


# Trimmed capacitor array
UNIT_SIDE = 5.0
PITCH_X = 6.6
# Rows that share a gap of sum straps are 12.3 um apart, so that each strap runs 2.65 um clear of the
# bottom-plate strips. The strap's fringe onto them lies across C1 and C2 at every code, so it sets
# the highest f0 that the trim reaches at ss_cold.
PITCH_Y = 12.3
STRAP_GAP = 2.65
BANK_COLUMNS = 23
BANK_ROWS = ["d1", "d2", "d1", "d2", "c1", "c2", "c2", "c1", "c2", "c1", "c1", "c2", "d2", "d1", "d2", "d1"]
# bank: bottom-plate net, side of its buses and switches (-1 left), sum net, plate prefix
BANKS = {
    "c1": ("out", -1, "s1", "c1p"),
    "c2": ("x3c", 1, "s2", "c2p"),
    "d1": ("out", -1, "vss", "d1p"),
    "d2": ("lp", 1, "vss", "d2p"),
}
SWITCH_FINGER = 4.4
FIXED_UNITS = 38
# Bit 5 is a range bit of the same weight as bit 4
UNITS = {5: 16, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
BIT_ORDER = [5, 4, 3, 2, 1, 0]

# Plate gaps hold met1 lanes that alternate vss and bit tracks, from 1 um off the capm edge. The first
# bit lane is then 1.9 um off, which keeps its met3 stack pads 1.34 um (capm.11) clear of the units.
LANE = 0.9
TRACK = 0.2
LANE_START = 1.0
BUS_PITCH = 1.0

PAD = 0.33
PAD_INSET = 0.35


def unit(canvas, x, y, pad_x, pad_y):
    """Draw the capm of one MIM unit from (x, y) and its met4 top-plate pad centred at (pad_x, pad_y).

    The pad covers one via3 only, because Magic counts met4 over capm as met4-met3 overlap on top of
    the device, although capm screens it in silicon.
    """
    canvas.box("capm", x, y, x + UNIT_SIDE, y + UNIT_SIDE)
    pad = (pad_x - PAD / 2, pad_y - PAD / 2, pad_x + PAD / 2, pad_y + PAD / 2)
    canvas.box("met4", *pad)
    canvas.cuts("via3", *pad)


def bank_slots(mirrored):
    """Give each of a bank's four rows of 23 slots its top-plate group: "sum", a bit, or None for a spare.

    Every row holds 4 units each of bits 5 and 4 and 2 of bit 3 symmetric about the middle column, bit 2
    sits in the middle column, and bits 1 and 0 and the first spare sit next to it in the two inner rows.
    Further spares go in pairs to opposite corners, so the fixed units stay centred on the bank. An odd
    one goes to column 8 of the second row, which the mirrored banks turn into column 14, so that C1 and
    C2 together stay centred on the array.
    """
    middle = BANK_COLUMNS // 2
    last = BANK_COLUMNS - 1
    rows = []
    for _ in range(4):
        row = ["sum"] * BANK_COLUMNS
        for offset in (4, 8):
            row[middle - offset] = row[middle + offset] = 5
        for offset in (2, 6):
            row[middle - offset] = row[middle + offset] = 4
        row[middle - 5] = row[middle + 5] = 3
        row[middle] = 2
        rows.append(row)
    rows[1][middle - 1], rows[2][middle + 1] = 1, 1
    rows[1][middle + 1], rows[2][middle - 1] = 0, None

    # Spread the spares
    spares = 4 * BANK_COLUMNS - sum(UNITS.values()) - FIXED_UNITS - 1
    assert 0 <= spares <= 8, "from 36 to 44 fixed units"
    if spares % 2:
        rows[1][middle - 3] = None
    corners = [(0, 0), (3, last), (3, 0), (0, last), (0, 1), (3, last - 1), (3, 1), (0, last - 1)]
    for row, column in corners[:spares - spares % 2]:
        rows[row][column] = None
    if mirrored:
        rows = [row[::-1] for row in rows]
    flat = [slot for row in rows for slot in row]
    assert flat.count("sum") == FIXED_UNITS and all(flat.count(bit) == UNITS[bit] for bit in UNITS)
    return rows


def bank_net(bank, slot):
    _, _, total, prefix = BANKS[bank]
    return total if slot == "sum" else f"{prefix}{slot}"


def array_rows():
    """List the array's rows from the bottom, each a bank (or "ring"), its slots and its lower edge.

    A gap of sum straps follows from PITCH_Y. A plate gap holds the lanes of both of its rows, so its
    height follows the number of bits in the two rows.
    """
    names = ["ring"] + BANK_ROWS + ["ring"]
    slots = {bank: bank_slots(BANKS[bank][1] > 0) for bank in BANKS}
    seen = {bank: 0 for bank in BANKS}
    rows = []
    for bank in names:
        if bank == "ring":
            rows.append([bank, [None] * BANK_COLUMNS])
            continue
        rows.append([bank, slots[bank][seen[bank]]])
        seen[bank] += 1
    bits = [len({slot for slot in row[1] if isinstance(slot, int)}) for row in rows]
    y = 0.0
    for r, row in enumerate(rows):
        row.append(y)
        if r % 2 == 0:
            gap = PITCH_Y - UNIT_SIDE
        elif r + 1 < len(rows):
            gap = 2 * LANE_START + LANE * (2 * bits[r] + 2 * bits[r + 1] + 1)
        y += UNIT_SIDE + gap
    return rows


def caps(layout):
    """Draw the four trimmed banks as one MIM array with a dummy ring, buses and switches.

    Returns the cell and its pins, each a net and the x of a met3 stub that ends on the top edge.
    """
    canvas = Canvas(layout, "novif_caps")
    rows = array_rows()
    columns = BANK_COLUMNS + 2
    right = (columns - 1) * PITCH_X + UNIT_SIDE
    top = rows[-1][2] + UNIT_SIDE
    edge = top + 2.0
    bottom = -3.0

    # Place the bottom-plate buses on met4 and the top-plate buses on met2
    metal4 = {"out": (-4.6, -2.6), "x3c": (right + 2.6, right + 4.6), "lp": (right + 5.6, right + 7.6)}
    buses = {}
    shields = {-1: [], 1: []}
    for side, banks, start in ((-1, ("d1", "c1"), -6.6), (1, ("d2", "c2"), right + 9.6)):
        # Put vss nearest the switches and a vss shield between every two plate buses
        names = ["vss"]
        for bit in BIT_ORDER:
            names += [f"{BANKS[banks[0]][3]}{bit}", "shield"]
        # Keep an empty lane on each side of the sum bus
        names += [None, BANKS[banks[1]][2], None]
        for bit in BIT_ORDER:
            names += ["shield", f"{BANKS[banks[1]][3]}{bit}"]
        names += ["shield"]
        for k, net in enumerate(names):
            x = start + side * BUS_PITCH * (len(names) - 1 - k)
            if net == "shield":
                shields[side].append(x)
            elif net:
                buses[(side, net)] = x
    spans = {}

    def touch(key, y):
        low, high = spans.get(key, (y, y))
        spans[key] = (min(low, y), max(high, y))

    taps = []

    def touch_switch(key, y):
        if key[1] == "vss":
            taps.append((key[0], y))
        touch(key, y)

    for net, (x1, x2) in metal4.items():
        canvas.box("met4", x1, bottom, x2, edge)

    # Draw the rows: met3 bottom strip, units, sum straps and plate lanes
    lane_ends = []
    for r, (bank, row, y) in enumerate(rows):
        if bank == "ring":
            plate, side = "out", -1
        else:
            plate, side = BANKS[bank][0], BANKS[bank][1]
        row = [None] + row + [None]
        # End the strips 0.4 um short of where the ties land on the same bus
        x1 = metal4["out"][0] + 1.1 if side < 0 else -1.3
        x2 = right + 1.3 if side < 0 else metal4[plate][1] - 1.1
        canvas.box("met3", x1, y - 0.14, x2, y + UNIT_SIDE + 0.14)
        bus = metal4[plate]
        canvas.cuts("via3", max(bus[0], x1), y - 0.14, min(bus[1], x2), y + UNIT_SIDE + 0.14)

        # Alternate the rows, so that every gap holds either two rows' sum straps or two rows' plate lanes
        up = r % 2 == 0
        strap = y + UNIT_SIDE + STRAP_GAP if up else y - STRAP_GAP
        inward = -1 if up else 1
        edge_y = y if up else y + UNIT_SIDE
        bits = [bit for bit in BIT_ORDER if bit in row]
        lanes = [edge_y + inward * (LANE_START + LANE * j) for j in range(2 * len(bits) + 1)]
        track = {bank_net(bank, bit): lanes[2 * i + 1] for i, bit in enumerate(bits)}
        reach = {}
        for c, slot in enumerate(row):
            x = c * PITCH_X
            cx = x + 2.5
            if slot is None:
                # Short a dummy's plates through a via3 in the gap on its outer side
                unit(canvas, x, y, cx, y + 2.5)
                if c == 0:
                    canvas.box("met4", x - 1.0, y + 2.2, cx, y + 2.8)
                    canvas.box("via3", x - 0.9, y + 2.4, x - 0.7, y + 2.6)
                else:
                    canvas.box("met4", cx, y + 2.2, x + 6.0, y + 2.8)
                    canvas.box("via3", x + 5.7, y + 2.4, x + 5.9, y + 2.6)
                continue
            net = bank_net(bank, slot)
            reach.setdefault(net, []).append(cx)
            if slot == "sum":
                # Bring the sum plate straight out on met4 to the strap in its own gap
                pad = y + UNIT_SIDE - PAD_INSET if up else y + PAD_INSET
                unit(canvas, x, y, cx, pad)
                canvas.box("met4", cx - 0.15, pad, cx + 0.15, strap)
                continue
            # Lift a bit plate across the nearer lanes and drop it onto its own track
            pad = y + PAD_INSET if up else y + UNIT_SIDE - PAD_INSET
            unit(canvas, x, y, cx, pad)
            ty = track[net]
            canvas.box("met4", cx - 0.15, pad, cx + 0.15, ty)
            canvas.stack("met1", "met4", cx - 0.3, ty - 0.3, cx + 0.3, ty + 0.3)
        if bank == "ring":
            continue

        # Run the sum strap to an island beside the array and on to its bus on met1
        total = BANKS[bank][2]
        edge_x = -1.64 if side < 0 else right + 1.64
        bx = buses[(side, total)]
        far = max(reach[total]) if side < 0 else min(reach[total])
        canvas.box("met4", min(edge_x, far) - 0.3, strap - 0.15, max(edge_x, far) + 0.3, strap + 0.15)
        canvas.stack("met1", "met4", edge_x - 0.3, strap - 0.3, edge_x + 0.3, strap + 0.3)
        canvas.box("met1", min(bx, edge_x) - 0.2, strap - 0.2, max(bx, edge_x) + 0.2, strap + 0.2)
        canvas.stack("met1", "met2", bx - 0.2, strap - 0.2, bx + 0.2, strap + 0.2)
        touch((side, total), strap)

        # Run each bit track to its bus, and a vss lane on both sides of it across the whole row
        for net, ty in track.items():
            bx = buses[(side, net)]
            touch((side, net), ty)
            far = max(reach[net]) + 0.3 if side < 0 else min(reach[net]) - 0.3
            canvas.box("met1", min(bx, far) - 0.2, ty - TRACK / 2, max(bx, far) + 0.2, ty + TRACK / 2)
            canvas.stack("met1", "met2", bx - 0.2, ty - 0.2, bx + 0.2, ty + 0.2)
        vx = buses[(side, "vss")]
        far = right + 0.5 if side < 0 else -0.5
        for ty in lanes[::2]:
            touch((side, "vss"), ty)
            lane_ends.append((side, ty))
            canvas.box("met1", min(vx, far) - 0.2, ty - TRACK / 2, max(vx, far) + 0.2, ty + TRACK / 2)
            for x in shields[side]:
                canvas.stack("met1", "met2", x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)

    # Stack each side's switches and ties, the c bank in the middle band and the d bank around it
    gates = {}
    middle = (rows[5][2], rows[13][2])
    for side, (inner, outer) in ((-1, ("c1", "d1")), (1, ("c2", "d2"))):
        plates = [x for (s, _), x in buses.items() if s == side]
        near = min(plates) if side < 0 else max(plates)
        width = 2 * SD + 4 * max(UNITS.values()) * (SD + 0.15)
        x0 = near - 3.0 - width if side < 0 else near + 3.0
        gate_x = x0 - 3.0 if side < 0 else x0 + width + 3.0
        for k, net in enumerate([f"t{bit}" for bit in BIT_ORDER] + [f"t{bit}b" for bit in BIT_ORDER]):
            x = gate_x - 0.8 * k if side < 0 else gate_x + 0.8 * k
            gates[(side, net)] = x
        plan = ([(outer, bit) for bit in (5, 4, 3)], [(inner, bit) for bit in BIT_ORDER],
                [(outer, bit) for bit in (2, 1, 0)])
        # Start the upper group clear of the vss track of the row beside it
        starts = (0.5, middle[0] + 0.5, middle[1] + 1.5)
        for group, y in zip(plan, starts):
            for bank, bit in group:
                y = switch_pair(canvas, bank, bit, side, x0, y, buses, gates, metal4, touch_switch)

    # Join the vss lanes to their bus, except where a switch's vss tap lands beside them
    for side, ty in lane_ends:
        vx = buses[(side, "vss")]
        beside = [y for s, y in taps if s == side and abs(ty - y) <= 0.8]
        if not beside:
            canvas.stack("met1", "met2", vx - 0.2, ty - 0.2, vx + 0.2, ty + 0.2)
        # Merge a lane with a tap that lands beside it on met1, because the gap between them can fall under met1.2
        for y in beside:
            canvas.box("met1", vx - 0.2, min(ty, y), vx + 0.2, max(ty, y))

    # Draw each met2 bus over its own joins, and bring the external ones up to the top edge as met3 stubs
    pins = []
    for (side, net), x in list(buses.items()) + list(gates.items()):
        low, high = spans[(side, net)]
        external = net in ("s1", "s2", "vss") or net.startswith("t")
        canvas.box("met2", x - 0.2, low - 0.4, x + 0.2, edge if external else high + 0.4)
        if external:
            canvas.stack("met2", "met3", x - 0.25, edge - 0.5, x + 0.25, edge)
            pins.append((net, x))

    # Run every shield over the whole height of its side's plate buses
    for side, xs in shields.items():
        low = min(spans[key][0] for key in buses if key[0] == side) - 0.4
        high = max(spans[key][1] for key in buses if key[0] == side) + 0.4
        for x in xs:
            canvas.box("met2", x - TRACK / 2, low, x + TRACK / 2, high)
    for net, (x1, x2) in metal4.items():
        x = (x1 + x2) / 2
        canvas.stack("met3", "met4", x - 0.3, edge - 0.6, x + 0.3, edge)
        pins.append((net, x))
    return canvas.cell, pins, edge


def switch_pair(canvas, bank, bit, side, x0, y, buses, gates, metal4, touch):
    """Draw one bit's switch and tie from height y and wire them to the buses; return the next free height."""
    top_net, _, total, prefix = BANKS[bank]
    plate = f"{prefix}{bit}"
    nf = 2 * UNITS[bit]
    sd = [plate if j % 2 == 0 else total for j in range(nf + 1)]
    width = nf * 0.15 + (nf + 1) * SD
    x = x0
    # Take the sum strips out at the top and the plate strips at the bottom, to keep them apart
    ports, extent = mos(canvas, x, y + 0.81, "nfet_01v8_lvt", SWITCH_FINGER, 0.15, [f"t{bit}"] * nf, sd,
                        {total: 0, plate: 7}, {f"t{bit}": 0}, "vss", {total: "top", plate: "bottom"})
    for net, layer, (x1, y1, x2, y2) in ports:
        yc = (y1 + y2) / 2
        if layer == "met2":
            # Hop over the other buses on met3
            end = x2 if side < 0 else x1 - 0.5
            canvas.stack("met2", "met3", end, yc - 0.25, end + 0.5, yc + 0.25)
            bx = buses[(side, net)]
            touch((side, net), yc)
            canvas.box("met3", min(end, bx), yc - 0.2, max(end + 0.5, bx), yc + 0.2)
            canvas.stack("met2", "met3", bx - 0.25, yc - 0.25, bx + 0.25, yc + 0.25)
        elif net == "vss":
            bx = buses[(side, "vss")]
            touch((side, "vss"), yc)
            canvas.box("met1", min(x1, bx) - 0.2, y1, max(x2, bx) + 0.2, y2)
            canvas.stack("met1", "met2", bx - 0.2, yc - 0.2, bx + 0.2, yc + 0.2)
        else:
            gx = gates[(side, net)]
            touch((side, net), yc)
            canvas.box("met1", min(x1, gx) - 0.2, y1, max(x2, gx) + 0.2, y2)
            canvas.stack("met1", "met2", gx - 0.2, yc - 0.2, gx + 0.2, yc + 0.2)
    y = extent[3] + 3.3

    # Tie the plate to the bank's top through the inverted bit
    ports, _ = mos(canvas, x0 + width / 2, y, "nfet_01v8_lvt", 0.42, 0.15, [f"t{bit}b"], [plate, top_net], {}, {})
    left, right, gate = (rect for _, _, rect in ports)
    bx = buses[(side, plate)]
    yc = (left[1] + left[3]) / 2
    touch((side, plate), yc)
    canvas.box("met3", min(left[0], bx), yc - 0.2, max(left[2], bx), yc + 0.2)
    canvas.stack("met2", "met3", bx - 0.25, yc - 0.25, bx + 0.25, yc + 0.25)
    bus = metal4[top_net][0] + 0.3 if side < 0 else metal4[top_net][1] - 0.3
    yc = (right[1] + right[3]) / 2
    canvas.box("met3", min(right[0], bus), yc - 0.2, max(right[2], bus), yc + 0.2)
    canvas.stack("met3", "met4", bus - 0.3, yc - 0.3, bus + 0.3, yc + 0.3)
    gx = gates[(side, f"t{bit}b")]
    yc = (gate[1] + gate[3]) / 2
    touch((side, f"t{bit}b"), yc)
    canvas.box("met1", min(gate[0], gx) - 0.2, gate[1], max(gate[2], gx) + 0.2, gate[3])
    canvas.stack("met1", "met2", gx - 0.2, yc - 0.2, gx + 0.2, yc + 0.2)
    return gate[3] + 1.0


# Resistor array at w = 1.41, left to right: name, top net, bottom net, length; None is a dummy
RESISTOR_PITCH = 2.7
LOOP_RESISTORS = resistor_sizes("novif_loop")
UNIT_LENGTH = LOOP_RESISTORS["xrq1"][1]
R3_SEGMENT = LOOP_RESISTORS["xr3"][1] / 4
RESISTORS = [
    None,
    ("xrq1", "out", "q1", UNIT_LENGTH), ("xrq2", "q2", "q1", UNIT_LENGTH),
    ("xrk", "s1", "in", LOOP_RESISTORS["xrk"][1]),
    ("xrq3", "q2", "q3", UNIT_LENGTH), ("xrq4", "q4", "q3", UNIT_LENGTH),
    ("xro1", "s1", "lp", UNIT_LENGTH),
    ("xrq5", "q4", "q5", UNIT_LENGTH), ("xrq6", "q6", "q5", UNIT_LENGTH),
    ("xra", "s3", "lp", UNIT_LENGTH),
    ("xrq7", "q6", "q7", UNIT_LENGTH), ("xrq8", "q8", "q7", UNIT_LENGTH),
    ("xr3a", "s3", "m1", R3_SEGMENT), ("xr3b", "m2", "m1", R3_SEGMENT),
    ("xrq9", "q8", "q9", UNIT_LENGTH), ("xrq10", "q10", "q9", UNIT_LENGTH),
    ("xrf", "s3", "x3f", UNIT_LENGTH),
    ("xrq11", "q10", "q11", UNIT_LENGTH), ("xrq12", "q12", "q11", UNIT_LENGTH),
    ("xro2", "s2", "out", UNIT_LENGTH),
    ("xrq13", "q12", "q13", UNIT_LENGTH), ("xrq14", "s1", "q13", UNIT_LENGTH),
    ("xr3c", "m2", "m3", R3_SEGMENT), ("xr3d", "r3n", "m3", R3_SEGMENT),
    None,
]
# Check each drawn unit against its schematic length
for item in RESISTORS:
    if item and item[0] in LOOP_RESISTORS and abs(LOOP_RESISTORS[item[0]][1] - item[3]) > 1e-9:
        raise SystemExit(f"{item[0]} is {LOOP_RESISTORS[item[0]][1]} um long in the schematic, not {item[3]}")

# R_3 legs at w = 0.35, each a serpentine of equal segments
LEGS = [(f"g{bit}", LOOP_RESISTORS[f"xr3_{bit}"][1], count) for bit, count in ((5, 5), (4, 5), (3, 5), (2, 10))]
LEG_PITCH = 2.2


def lift(canvas, x, y, layer, top):
    """Stack from layer up to met3 on a 0.5 um pad centred at (x, y) and run a met3 stub up to top."""
    canvas.stack(layer, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.box("met3", x - 0.2, y, x + 0.2, top)


def resistors(layout):
    """Draw the 1.41 um array with both ends of every resistor lifted to the top edge, except where
    neighbours share a bottom net, which a met1 jumper joins."""
    canvas = Canvas(layout, "novif_resistors")
    width = 1.41
    longest = max(item[3] for item in RESISTORS if item)
    top = 2 * 2.08 + longest + 2.0
    pins = []
    ends = []
    for i, item in enumerate(RESISTORS):
        x = i * RESISTOR_PITCH
        length = item[3] if item else UNIT_LENGTH
        ends.append(resistor(canvas, x, 0, width, length))
    bottoms = [item[2] if item else "vss" for item in RESISTORS]
    for i, item in enumerate(RESISTORS):
        x = i * RESISTOR_PITCH
        low, high = ends[i]
        top_net = item[1] if item else "vss"
        lift(canvas, x + 0.3, high[3] - 0.5, "met1", top)
        pins.append((top_net, x + 0.3))
        shared = [j for j in (i - 1, i + 1) if 0 <= j < len(RESISTORS) and bottoms[j] == bottoms[i] and item]
        if shared:
            if shared[0] > i:
                other = ends[shared[0]][0]
                canvas.box("met1", low[0], max(low[1], other[1]), other[2], min(low[3], other[3]))
            continue
        lift(canvas, x + width - 0.3, low[1] + 0.5, "met1", top)
        pins.append((bottoms[i], x + width - 0.3))
    return canvas.cell, pins, top


def legs(layout):
    """Draw the four R_3 legs as serpentines in one 0.35 um array with a dummy at each end,
    and their switches on the s3 side to the left."""
    canvas = Canvas(layout, "novif_legs")
    width = 0.35
    length = max(total / count for _, total, count in LEGS)
    top = 2 * 2.08 + length + 2.0
    pins = []

    # Switches, each two fingers of 2 um with s3 on the shared middle strip
    x = 0.0
    for net, _, _ in LEGS:
        bit = net[1:]
        ports, extent = mos(canvas, x, 4.0, "nfet_01v8_lvt", 2, 0.15, [f"t{bit}"] * 2, [net, "s3", net],
                            {"s3": 0, net: 1}, {f"t{bit}": 0}, "vss")
        for port, layer, (x1, y1, x2, y2) in ports:
            yc = (y1 + y2) / 2
            # Keep the three stubs of each switch 0.3 um apart on met3
            if port == "s3":
                canvas.box("met2", x1 - 0.85, y1, x1, y2)
                canvas.stack("met2", "met3", x1 - 0.85, y1, x1 - 0.35, y1 + 0.5)
                canvas.box("met3", x1 - 0.8, y1, x1 - 0.4, top)
                pins.append(("s3", x1 - 0.6))
            elif port == net:
                canvas.box("met2", x2, y1, x2 + 0.85, y2)
                canvas.stack("met2", "met3", x2 + 0.35, y2 - 0.5, x2 + 0.85, y2)
                canvas.box("met3", x2 + 0.4, y2 - 0.5, x2 + 0.8, top)
                pins.append((net, x2 + 0.6))
            elif port == "vss":
                canvas.box("met1", x1, y1, x2 + 2.45, y2)
                lift(canvas, x2 + 2.2, yc, "met1", top)
                pins.append(("vss", x2 + 2.2))
            else:
                canvas.box("met1", x1, y1, x2, y2 + 0.6)
                lift(canvas, (x1 + x2) / 2, y2 + 0.5, "met1", top)
                pins.append((port, (x1 + x2) / 2))
        x = extent[2] + 4.5

    # Serpentines, every segment with its top at the same height
    x += 1.0
    roof = top - 2.0
    segments = [None] + [(net, total / count, k, count) for net, total, count in LEGS for k in range(count)] + [None]
    ends = []
    for i, item in enumerate(segments):
        seg = item[1] if item else length
        ends.append(resistor(canvas, x + i * LEG_PITCH, roof - 4.16 - seg, width, seg))
    for i, item in enumerate(segments):
        cx = x + i * LEG_PITCH + width / 2
        low, high = ends[i]
        if item is None:
            lift(canvas, cx - 0.3, high[3] - 0.5, "met1", top)
            pins.append(("vss", cx - 0.3))
            canvas.box("met1", low[0], low[1], low[2], high[3])
            continue
        net, _, k, count = item
        if k == 0:
            lift(canvas, cx + 0.5, low[1] + 0.5, "met1", top)
            canvas.box("met1", low[0], low[1] + 0.25, cx + 0.75, low[1] + 0.75)
            pins.append((net, cx + 0.5))
        if k < count - 1:
            side = k % 2
            a, b = ends[i][1 - side], ends[i + 1][1 - side]
            canvas.box("met1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))
        else:
            end = ends[i][1] if count % 2 else ends[i][0]
            lift(canvas, cx - 0.5, (end[1] + 0.5) if end is low else (end[3] - 0.5), "met1", top)
            canvas.box("met1", cx - 0.75, (end[1] + 0.25) if end is low else (end[3] - 0.75),
                       end[2], (end[1] + 0.75) if end is low else (end[3] - 0.25))
            pins.append(("r3n", cx - 0.5))
    return canvas.cell, pins, top


def plate_pair(layout):
    """Draw C_a and C_f side by side with their met3 bottom plates on lp and x3f and top plates on s3."""
    canvas = Canvas(layout, "novif_feedback")
    side = 15.66
    top = side + 6.0
    pins = []
    for i, net in enumerate(("lp", "x3f")):
        x = 2.0 + i * (side + 6.0)
        top_plate, bottom_plate = mim(canvas, x, 0, side, side)
        # Leave the top plate upwards past the capm.11 clearance before it drops to met3
        cx = x + side / 2
        canvas.box("met4", cx - 0.3, side - 1.0, cx + 0.3, side + 2.0)
        lift(canvas, cx, side + 1.75, "met4", top)
        pins.append(("s3", cx))
        canvas.box("met3", x - 2.0, 0, x - 1.4, top)
        pins.append((net, x - 1.7))
    return canvas.cell, pins, top


def return_capacitor(layout):
    """Draw C_3 with its top plate on r3n and its met3 bottom plate on vss."""
    canvas = Canvas(layout, "novif_return")
    side = 70.0
    top = side + 6.0
    mim(canvas, 2.0, 0, side, side)
    cx = 2.0 + side / 2
    canvas.box("met4", cx - 0.3, side - 1.0, cx + 0.3, side + 2.0)
    lift(canvas, cx, side + 1.75, "met4", top)
    canvas.box("met3", 0.0, 0, 0.6, top)
    return canvas.cell, [("r3n", cx), ("vss", 0.3)], top


def route(canvas, pins, y_low, y_high, labels, quiet=()):
    """Join pins on horizontal met2 tracks between y_low and y_high.

    Each pin is a net, the x of its met3 stub and "up" for a stub that ends on y_low or "down"
    for one that ends on y_high. A net's track spans its pins. Where an upper and a lower stub
    of two nets would overlap, the upper stub's net takes the higher track. A quiet net has a
    track of its own with two empty tracks on each side. Returns the lowest track's height.
    """
    spans, above = {}, {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x, side in pins:
        if side != "down":
            continue
        for other, x_other, side_other in pins:
            if side_other == "up" and other != net and abs(x - x_other) < 0.9:
                above.setdefault(other, set()).add(net)
    remaining = sorted(spans, key=lambda net: spans[net][0])
    tracks = {}
    y = y_high - 0.8
    clear = 0
    while remaining:
        used = []
        for net in remaining:
            if above.get(net, set()) & set(remaining):
                continue
            low, high = spans[net]
            if any(low - 1.2 < other_high and other_low < high + 1.2 for other_low, other_high in used):
                continue
            if net in quiet and (used or clear < 2):
                continue
            used.append((low, high))
            tracks[net] = y
            if net in quiet:
                break
        if not used and clear < 2:
            clear += 1
            y -= 0.8
            continue
        if not used:
            raise ValueError(f"channel constraints form a cycle among {remaining}")
        placed = [net for net in remaining if net in tracks]
        remaining = [net for net in remaining if net not in tracks]
        clear = 2 if any(net in quiet for net in placed) else 0
        y -= 0.8 * (1 + clear)
    assert y > y_low + 0.4, "channel too low for its tracks"

    for net, (low, high) in spans.items():
        ty = tracks[net]
        canvas.box("met2", low - 0.25, ty - 0.2, high + 0.25, ty + 0.2)
        if net in labels:
            canvas.label("met2", (low + high) / 2, ty, net)
    for net, x, side in pins:
        ty = tracks[net]
        if side == "up":
            canvas.box("met3", x - 0.2, y_low, x + 0.2, ty + 0.25)
        else:
            canvas.box("met3", x - 0.2, ty - 0.25, x + 0.2, y_high)
        canvas.stack("met2", "met3", x - 0.25, ty - 0.25, x + 0.25, ty + 0.25)
    return min(tracks.values())


LOOP_PORTS = ["vdd", "vss", "in", "out", "a1o", "lp", "x3", "x3f", "x3c", "vcm", "ib1", "ib2", "ib3", "en", "enb",
              "t5", "t4", "t3", "t2", "t1", "t0", "t5b", "t4b", "t3b", "t2b", "t1b", "t0b"]
# op-amp instance: name, ib port, and the loop nets on inp, inn and out
AMPLIFIERS = [("xa1", "ib1", "vcm", "s1", "a1o"), ("xa3", "ib3", "vcm", "s3", "x3"), ("xa2", "ib2", "s2", "vcm", "lp")]


def loop(layout):
    canvas = Canvas(layout, "novif_loop")
    amp, amp_channel = opamp(layout)

    # Drop the op-amp's own labels, because its three copies would give their nets the same names
    for spec in LABELS.values():
        amp.shapes(layout.layer(*spec)).clear()

    # Place the device row with the tops of its blocks aligned
    blocks = [caps(layout), resistors(layout), plate_pair(layout), legs(layout), return_capacitor(layout)]
    pins = []
    x = 0.0
    row_top = 0.0
    placed = []
    for cell, block_pins, top in blocks:
        box = cell.dbbox()
        dx = x - box.left
        placed.append((cell, dx, top, block_pins))
        x += box.width() + 6.0
    for cell, dx, top, block_pins in placed:
        canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, row_top - top)))
        pins += [(net, snap(px + dx), "up") for net, px in block_pins]
    anchor = placed[1][1]

    # Put A3's inverting input over the resistor array and its neighbours one cell apart
    columns = amp_channel.columns
    width = amp.dbbox().width() + 6.0
    centre = lambda net: (columns[net][0] + columns[net][1]) / 2
    x3 = anchor + 12.0 - centre("inn")
    lanes = len({net for net, _, _ in pins}) + 20
    y_amp = row_top + 1.0 + 0.8 * (lanes + 1) - amp_channel.bottom
    top_pins = []
    for k, (name, ib, inp, inn, out) in enumerate(AMPLIFIERS):
        dx = x3 + (k - 1) * width
        canvas.cell.insert(db.DCellInstArray(amp.cell_index(), db.DTrans(dx, y_amp)))
        for port, net in (("inp", inp), ("inn", inn), ("vss", "vss")) + ((("out", out),) if out == "lp" else ()):
            pins.append((net, snap(dx + centre(port)), "down"))
        for port, net in (("ib", ib),) + ((("out", out),) if out != "lp" else ()):
            low, high = amp_channel.extents[port]
            canvas.label("met3", dx + centre(port), y_amp + (low + high) / 2, net)
        for port in ("vdd", "en", "enb"):
            top_pins.append((port, snap(dx + centre(port)), "up"))

    # Route the channel under the op-amps and the supply and enable tracks over them
    route(canvas, pins, row_top, y_amp + amp_channel.bottom, LOOP_PORTS + ["s1", "s2", "s3"], ("s1", "s2", "s3"))
    y_top = y_amp + amp_channel.top
    route(canvas, top_pins, y_top, y_top + 4.0, LOOP_PORTS)
    return canvas.cell


def picture(path, image):
    """Save a PNG of the layout with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 900, 900)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)

    # Write the op-amp alone, with its labels
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = opamp(layout)
    path = os.path.join(folder, "novif_opamp.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_opamp: {box.width():.2f} x {box.height():.2f} um, written to {path}")

    # Write the loop
    layout = db.Layout()
    layout.dbu = 0.001
    cell = loop(layout)
    path = os.path.join(folder, "novif_loop.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_loop: {box.width():.2f} x {box.height():.2f} um, written to {path}")
    if len(sys.argv) > 2:
        picture(path, sys.argv[2])
        print(f"picture written to {sys.argv[2]}")


if __name__ == "__main__":
    main()
