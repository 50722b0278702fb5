# NOVIF resonator layout
import os
import sys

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


def mos(canvas, x, y, device, w, l, gates, sd, tracks, gate_tracks, body=None):
    """Draw one row of fingers from (x, y), the lower left corner of the diffusion.

    gates holds each finger's gate net and sd the nf + 1 source/drain nets between them.
    Source/drain nets leave on met2 tracks over the diffusion (slot k at w - 0.25 - 0.5 k),
    gate nets on met1 tracks above it, and the body on a tap strip below.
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

    # Contact every source/drain strip and drop it to its met2 track
    used = {}
    for j, net in enumerate(sd):
        cx = x + j * pitch
        canvas.array("licon", cx + 0.06, y + 0.1, cx + 0.23, y + w - 0.1, 0.17, 0.17)
        canvas.box("li", cx + 0.06, y + 0.02, cx + 0.23, y + w - 0.02)
        canvas.array("mcon", cx + 0.06, y + 0.1, cx + 0.23, y + w - 0.1, 0.17, 0.19)
        canvas.box("met1", cx + 0.03, y + 0.04, cx + 0.26, y + w - 0.04)
        yc = y + w - 0.25 - PITCH * tracks[net]
        assert yc >= y + 0.2, (net, tracks[net], w)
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
    bottom = y - 0.13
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

    def __init__(self, canvas, nets, x, widths):
        self.canvas = canvas
        self.columns = {}
        for net in nets:
            width = widths.get(net, 0.5)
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
    "xen_ib": ("nfet_01v8", 2, 0.15, 1, "ib", "en", "nb", "vss"),
    "xbias": ("nfet_01v8_lvt", 5, 1, 1, "nb", "nb", "vss", "vss"),
    "xtail": ("nfet_01v8_lvt", 100, 1, 20, "tail", "nb", "vss", "vss"),
    "xin_n": ("nfet_01v8_lvt", 50, 0.5, 10, "c1", "inn", "tail", "vss"),
    "xin_p": ("nfet_01v8_lvt", 50, 0.5, 10, "c2", "inp", "tail", "vss"),
    "xcasc_n": ("nfet_01v8_lvt", 50, 0.5, 10, "d1", "vc", "c1", "vss"),
    "xcasc_p": ("nfet_01v8_lvt", 50, 0.5, 10, "x1", "vc", "c2", "vss"),
    "xpcasc_n": ("pfet_01v8_lvt", 60, 0.5, 6, "d1", "vcp", "p1", "vdd"),
    "xpcasc_p": ("pfet_01v8_lvt", 60, 0.5, 6, "x1", "vcp", "p2", "vdd"),
    "xload_n": ("pfet_01v8_lvt", 60, 0.5, 6, "p1", "d1", "vdd", "vdd"),
    "xload_p": ("pfet_01v8_lvt", 60, 0.5, 6, "p2", "d1", "vdd", "vdd"),
    "xrep_sink": ("nfet_01v8_lvt", 5, 1, 1, "vcp", "nb", "vss", "vss"),
    "xrep": ("pfet_01v8_lvt", 2, 1, 1, "vcp", "vcp", "vdd", "vdd"),
    "xen_div": ("pfet_01v8", 4, 0.5, 1, "top", "enb", "vdd", "vdd"),
    "xdec": ("nfet_01v8", 10, 10, 1, "vss", "vc", "vss", "vss"),
    "xen_out": ("pfet_01v8", 200, 0.15, 20, "source", "enb", "vdd", "vdd"),
    "xdrive": ("pfet_01v8_lvt", 120, 0.5, 12, "out", "x1", "source", "vdd"),
    "xsink": ("nfet_01v8_lvt", 600, 1, 60, "out", "nb", "vss", "vss"),
    "xoff_nb": ("nfet_01v8", 1, 0.15, 1, "nb", "enb", "vss", "vss"),
    "xoff_vc": ("nfet_01v8", 1, 0.15, 1, "vc", "enb", "vss", "vss"),
    "xoff_vcp": ("pfet_01v8", 1, 0.15, 1, "vcp", "en", "vdd", "vdd"),
    "xoff_d1": ("pfet_01v8", 1, 0.15, 1, "d1", "en", "vdd", "vdd"),
    "xoff_x1": ("pfet_01v8", 1, 0.15, 1, "x1", "en", "vdd", "vdd"),
}
# op-amp resistors (name: W, L, first terminal, second terminal) and Cc (W, L)
OPAMP_RESISTORS = {
    "xdiv_top": (0.35, 60, "top", "vc"),
    "xdiv_bot": (0.35, 115, "vc", "vss"),
    "xrz": (1.41, 3.5, "x1", "z"),
}
OPAMP_CC = (33, 33)
OPAMP_PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "en", "enb"]
# Put the columns of the high-impedance nets nearest the devices to keep their wires short
OPAMP_NETS = ["vss", "vdd", "ib", "en", "enb", "top", "source", "vcp", "vc", "nb", "p1", "p2",
              "d1", "tail", "out", "x1", "c1", "c2", "inp", "inn"]


def fingers(name, count=None):
    return [name] * (count or OPAMP[name][3])


def interleave(first, second, pattern):
    """Pair the fingers of two devices, two fingers for each letter of the pattern."""
    return [name for letter in pattern for name in [first if letter == "a" else second] * 2]


def opamp_rows():
    """List the rows from the bottom, each a list of blocks with one diffusion each."""
    tail = fingers("xtail")
    half = len(tail) // 2
    same = OPAMP["xbias"][1] / OPAMP["xbias"][3] == OPAMP["xtail"][1] / OPAMP["xtail"][3] \
        and OPAMP["xbias"][2] == OPAMP["xtail"][2]

    # Centre the bias diode among the tail fingers when its finger count allows, else put it at the end
    mirror = [None] + fingers("xbias") + tail + fingers("xrep_sink") + [None]
    centred = [None] + tail[:half] + fingers("xbias") + tail[half:] + fingers("xrep_sink") + [None]
    try:
        orient(centred, OPAMP)
        mirror = centred
    except ValueError:
        pass
    rows = [[mirror]] if same else [[[None] + tail + fingers("xrep_sink") + [None]],
                                    [[None] + fingers("xbias") + [None]]]

    sink = OPAMP["xsink"][3] // 2
    rows += [
        [[None] + fingers("xsink", sink) + [None]],
        [[None] + fingers("xsink", OPAMP["xsink"][3] - sink) + [None]],
        [[None] + interleave("xin_n", "xin_p", "abbaabbaab") + [None]],
        [[None] + fingers("xcasc_n") + [None], [None] + fingers("xcasc_p") + [None]],
        [fingers("xen_ib")], [fingers("xoff_nb")], [fingers("xoff_vc")], [fingers("xdec")],
        [fingers("xrep")], [fingers("xen_div")], [fingers("xoff_vcp")], [fingers("xoff_d1")],
        [fingers("xoff_x1")],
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
    channel = Channel(canvas, OPAMP_NETS, 0, {"vss": 2.0, "vdd": 2.0, "out": 1.0})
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
        x = x0
        top = y
        for block, (gates, sd) in zip(blocks, orders):
            device, w, l, nf = OPAMP[next(name for name in block if name)][:4]
            body = OPAMP[next(name for name in block if name)][7]
            ports, extent = mos(canvas, x, y + 0.81, device, w / nf, l, gates, sd, tracks, gate_tracks, body)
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
    cx = (low[0] + low[2]) / 2
    pad = canvas.stack("met1", "met4", cx - 0.3, low[1] + 0.5, cx + 0.3, low[1] + 1.1)
    channel.join(net_a, "met4", pad)
    middle_c = y_c + length_c / 2
    channel.join("out", "met4", (top_plate[0], middle_c - 0.5, top_plate[0] + 1.0, middle_c + 0.5))

    channel.finish(OPAMP_PORTS)
    return canvas.cell


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = opamp(layout)
    path = os.path.join(folder, "novif_opamp.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_opamp: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    main()
