# SKY130 layers and device primitives
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "diode": (81, 23),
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


def tap_strip(canvas, x1, y1, x2, y2, kind, metal=True):
    """Draw a tap strip with li, and met1 unless metal is False; return its met1 or li.

    kind is that of the devices it serves: "n" gives a p tap to the substrate, "p" an n tap in a well.
    """
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "n" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts = canvas.array("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    along = x2 - x1 >= y2 - y1
    grow_x, grow_y = (0.08, 0.0) if along else (0.0, 0.08)
    li = canvas.box("li", cuts[0] - grow_x, cuts[1] - grow_y, cuts[2] + grow_x, cuts[3] + grow_y)
    if not metal:
        return li
    canvas.array("mcon", cuts[0], cuts[1], cuts[2], cuts[3], 0.17, 0.19)
    if along:
        return canvas.box("met1", cuts[0] - 0.11, y1 + 0.09, cuts[2] + 0.11, y2 - 0.09)
    return canvas.box("met1", x1 + 0.09, cuts[1] - 0.11, x2 - 0.09, cuts[3] + 0.11)


def tap(canvas, x1, x2, y, kind):
    """Draw a tap strip 0.41 um high from y upwards with li and met1, and return its met1."""
    return tap_strip(canvas, x1, y, x2, y + 0.41, kind)


def ptap_ring(canvas, x1, y1, x2, y2, metal=("bottom", "top", "left", "right"), width=0.41):
    """Draw a substrate ring whose outer edge is the given box, and return the met1 of each side named in metal.

    A side left out of metal keeps only li, so that met1 wires can cross it.
    """
    sides = {
        "bottom": (x1, y1, x2, y1 + width),
        "top": (x1, y2 - width, x2, y2),
        "left": (x1, y1 + width, x1 + width, y2 - width),
        "right": (x2 - width, y1 + width, x2, y2 - width),
    }
    strips = {side: tap_strip(canvas, *box, "n", side in metal) for side, box in sides.items()}
    # Run the side strips' met1 into the corners, where their centred cuts can leave a gap under met1 spacing
    for side in ("left", "right"):
        if side in metal:
            left, _, right, _ = strips[side]
            strips[side] = canvas.box("met1", left, y1 + 0.09, right, y2 - 0.09)
    return strips


def diode(canvas, x, y, side=1.0):
    """Draw a diode_pw2nd_05v5 of side x side from (x, y) with its cathode on met1, and return the met1."""
    canvas.box("diff", x, y, x + side, y + side)
    canvas.box("diode", x, y, x + side, y + side)
    canvas.box("nsdm", x - 0.125, y - 0.125, x + side + 0.125, y + side + 0.125)
    cuts = canvas.array("licon", x + 0.12, y + 0.12, x + side - 0.12, y + side - 0.12, 0.17, 0.17)
    canvas.box("li", cuts[0] - 0.08, cuts[1], cuts[2] + 0.08, cuts[3])
    canvas.array("mcon", cuts[0], cuts[1], cuts[2], cuts[3], 0.17, 0.19)
    return canvas.box("met1", cuts[0] - 0.06, cuts[1] - 0.03, cuts[2] + 0.06, cuts[3] + 0.03)


def mos(canvas, x, y, device, w, l, gates, sd, tracks, gate_tracks, body=None, straps=None, widths=None):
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
        half = (widths or {}).get(net, 0.26) / 2
        pad_low, pad_high = max(low, yc - half) if half > 0.13 else yc - 0.16, min(high, yc + half) if half > 0.13 else yc + 0.16
        canvas.box("met1", cx + 0.015, pad_low, cx + 0.275, pad_high)
        canvas.array("via", cx + 0.07, pad_low + 0.085, cx + 0.22, pad_high - 0.085, 0.15, 0.17)
        used[net] = (yc, half)
    for net, (yc, half) in used.items():
        ports.append((net, "met2", canvas.box("met2", x - 0.1, yc - half, x_end + 0.1, yc + half)))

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


def orient(fingers, devices, start=None):
    """Order the terminals of a row of fingers so that neighbours share a diffusion.

    devices maps each device to (kind, W, L, nf, drain, gate, source, ...). Each finger names a device,
    or None for a dummy, which takes the net of the diffusion beside it on its source, drain and gate,
    so that it is off and LVS drops it. The row starts on start where it is given, else on the first
    device's source or, failing that, its drain.
    """
    first = devices[next(name for name in fingers if name)]
    for start in (start,) if start else (first[6], first[4]):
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
