# NOVIF op-amp layout
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130 import MOS_KINDS, Canvas, mim, mos, orient, ptap_ring, resistor, snap  # noqa: E402

# Devices: name, kind, total W, L, nf, drain, gate, source, body
DEVICES = {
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
# Resistors: name, W, L, first and second terminal; Cc: W, L
RESISTORS = {
    "xdiv_top": (0.35, 60, "top", "vc"),
    "xdiv_bot": (0.35, 115, "vc", "vss"),
    "xrz": (1.41, 4.7, "x1", "z"),
}
CC = (33, 33)

# Current copies on nb, each a whole number of 10 um x 2 um units
MIRROR = ["xbias", "xtail", "xsink_a", "xsink_b", "xrep_sink"]
MIRROR_COLUMNS = 12
MIRROR_ROWS = 6

# Output-stage rows carry 1.2 mA, so their supply and output leave on wide met2 tracks with a via on
# every strip, by explicit slot. Every other row takes its slots in order of its strips.
POWER_ROWS = {
    "xsink_a": ({"vss": 1, "nb": 3, "tail": 4, "vcp": 5, "out": 18}, {"vss": 0.8, "out": 0.8}),
    "xen_out": ({"vdd": 1, "source": 4, "out": 8}, {"vdd": 1.2, "source": 1.2, "out": 1.2}),
}

POWER_KEYS = {"xsink_a": "xsink_a", "xsink_b": "xsink_a", "xen_out": "xen_out"}

# Columns: one met3 column per net, left to right, with its width and the gap before it.
# The high-impedance nets sit nearest the devices to keep their wires short, and the inputs are spaced
# apart, because A3's inverting input carries the loop's most sensitive node.
COLUMNS = [
    ("vss", 4.0, 0.0), ("vdd", 4.0, 0.0), ("ib", 0.5, 0.0), ("en", 0.5, 0.0), ("enb", 0.5, 0.0),
    ("top", 0.5, 0.0), ("source", 1.0, 0.0), ("vcp", 0.5, 0.0), ("vc", 0.5, 0.0), ("nb", 0.5, 0.0),
    ("p1", 0.5, 0.0), ("p2", 0.5, 0.0), ("d1", 0.5, 0.0), ("tail", 0.5, 0.0), ("out", 1.0, 0.0),
    ("z", 0.5, 0.0), ("x1", 0.5, 0.0), ("c1", 0.5, 0.0), ("c2", 0.5, 0.0), ("inp", 0.5, 1.0),
    ("inn", 0.5, 1.5),
]
PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "en", "enb"]
# Supplies leave at the top edge, where the loop's rails run; the other ports at the nearer edge
TOP_PORTS = ["vdd", "vss"]
RING_GAP = 1.5


class Columns:
    """The met3 columns of COLUMNS; every device port is a track extended left to its net's column."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.columns = {}
        x = 0.0
        for net, width, gap in COLUMNS:
            x += gap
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
        # Give a wide track a via array as wide as its column
        if y2 - y1 > 0.5:
            self.canvas.stack(layer, "met3", left, y1, right, y2)
        else:
            self.canvas.stack(layer, "met3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        low, high = self.spans.get(net, (yc, yc))
        self.spans[net] = (min(low, yc - 0.5), max(high, yc + 0.5))

    def finish(self, bottom, top):
        self.bottom, self.top = bottom, top
        self.extents = {}
        for net, (left, right) in self.columns.items():
            low, high = self.spans[net]
            if net == "vss":
                low, high = bottom, top
            elif net in TOP_PORTS:
                high = top
            elif net in PORTS:
                if low - bottom < top - high:
                    low = bottom
                else:
                    high = top
            self.canvas.box("met3", left, low, right, high)
            if net in PORTS:
                y = high - 0.5 if high == top else low + 0.5
                self.canvas.label("met3", (left + right) / 2, y, net)
            self.extents[net] = (low, high)


def fingers(name, count=None):
    return [name] * (count or DEVICES[name][3])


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
    assert all(counts[name] == DEVICES[name][3] for name in counts), counts
    blocks = [[None] + [name for name in row for _ in range(2)] + [None] for row in grid]
    blocks[-1].insert(-1, "xrep_sink")
    return [[block] for block in blocks]


def rows():
    """List the rows from the bottom, each a list of blocks with one diffusion each."""
    return mirror_rows() + [
        [[None] + interleave("xin_n", "xin_p", "abbaabbaab") + [None]],
        [[None] + fingers("xcasc_n") + [None], [None] + fingers("xcasc_p") + [None]],
        [fingers("xen_ib")], [fingers("xoff_nb")], [fingers("xoff_vc")], [fingers("xdec")], [fingers("xrz_n")],
        [fingers("xrep")], [fingers("xen_div")], [fingers("xoff_vcp")], [fingers("xoff_d1")],
        [fingers("xoff_x1")], [fingers("xrz_p")],
        [fingers("xen_out"), fingers("xdrive")],
        [[None] + fingers("xpcasc_n") + [None], [None] + fingers("xpcasc_p") + [None]],
        [[None] + interleave("xload_n", "xload_p", "abbaab") + [None]],
    ]


def segments(length):
    """Split a divider resistor into an odd number of equal segments of at most 25 um."""
    count = -(-int(length * 1000) // 25000)
    count += 1 - count % 2
    return [length / count] * count


def draw(layout, name="novif_opamp"):
    canvas = Canvas(layout, name)
    columns = Columns(canvas)
    x0 = columns.right + 1.0
    y = 1.0
    right = x0
    well = None

    # Stack the transistor rows, each sharing its track slots among its blocks
    for blocks in rows():
        names = [name for block in blocks for name in block if name]
        first = DEVICES[names[0]]
        if MOS_KINDS[first[0]][0] == "p" and well is None:
            y += 2.0
            well = [x0 - 0.5, y - 1.2, x0, y]
        orders = [orient(block, DEVICES) for block in blocks]
        power = next((POWER_ROWS[key] for name, key in POWER_KEYS.items() if name in names), None)
        tracks, widths = (dict(power[0]), power[1]) if power else ({}, None)
        gate_tracks = {}
        for gates, sd in orders:
            for net in sd:
                tracks.setdefault(net, len(tracks))
            for net in gates:
                gate_tracks.setdefault(net, len(gate_tracks))
        # Take the sinks' drains out at the bottom, away from the gate heads and the nb track above
        straps = {"out": "bottom"} if "xsink_a" in names or "xsink_b" in names else None
        x = x0
        top = y
        for block, (gates, sd) in zip(blocks, orders):
            device, w, l, nf = DEVICES[next(name for name in block if name)][:4]
            body = DEVICES[next(name for name in block if name)][7]
            ports, extent = mos(canvas, x, y + 0.81, device, w / nf, l, gates, sd, tracks, gate_tracks, body,
                                straps, widths)
            for net, layer, rect in ports:
                columns.join(net, layer, rect)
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
    width, _, first, middle = RESISTORS["xdiv_top"]
    upper = segments(RESISTORS["xdiv_top"][1])
    lengths = upper + segments(RESISTORS["xdiv_bot"][1])
    last = RESISTORS["xdiv_bot"][3]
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
        columns.join(net, "met4", pad)

    # Place Cc above the divider with Rz left of its bottom plate
    width_c, length_c = CC
    x_c = x + 5.0
    y_c = roof + 10.0
    top_plate, bottom_plate = mim(canvas, x_c, y_c, width_c, length_c)
    width, length, net_a, _ = RESISTORS["xrz"]
    x_r = x_c - 2.2 - 0.5 - width
    low, high = resistor(canvas, x_r, y_c + 2.0 - 4.16 - length, width, length)
    canvas.stack("met1", "met3", high[0], high[1] + 0.5, high[2], high[3] - 0.5)
    canvas.box("met3", high[0], high[1] + 0.5, bottom_plate[0] + 0.5, high[3] - 0.5)
    # Bring z to its column, where the triode devices beside Rz join it
    cx = (high[0] + high[2]) / 2
    pad = canvas.stack("met3", "met4", cx - 0.3, high[1] + 0.7, cx + 0.3, high[1] + 1.3)
    columns.join("z", "met4", pad)
    cx = (low[0] + low[2]) / 2
    pad = canvas.stack("met1", "met4", cx - 0.3, low[1] + 0.5, cx + 0.3, low[1] + 1.1)
    columns.join(net_a, "met4", pad)
    middle_c = y_c + length_c / 2
    columns.join("out", "met4", (top_plate[0], middle_c - 0.5, top_plate[0] + 1.0, middle_c + 0.5))

    # Ring the op-amp with substrate taps, returned to the vss column at its bottom and top
    box = canvas.cell.dbbox()
    x1, y1 = box.left - RING_GAP - 0.41, box.bottom - RING_GAP - 0.41
    x2, y2 = box.right + RING_GAP + 0.41, max(y, box.top) + RING_GAP + 0.41
    ring = ptap_ring(canvas, x1, y1, x2, y2)
    left, right = columns.columns["vss"]
    for side in ("bottom", "top"):
        strip = ring[side]
        middle = (strip[1] + strip[3]) / 2
        canvas.stack("met1", "met3", left, middle - 0.25, right, middle + 0.25)
    columns.finish(y1, y2)
    return canvas.cell, columns


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = draw(layout)
    path = os.path.join(folder, "novif_opamp.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_opamp: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    main()
