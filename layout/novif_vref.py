# NOVIF mid-rail reference layout
import os
import sys

import klayout.db as db

from sky130 import SD, Canvas, mim, mos, orient, ptap_ring, resistor

# Devices (name: device, total W, L, fingers, drain, gate, source, body)
DEVICES = {
    "xswitch_top": ("pfet_01v8", 68, 0.25, 8, "top", "enb", "vdd", "vdd"),
    "xswitch_bottom": ("nfet_01v8", 10, 0.15, 2, "bottom", "en", "vss", "vss"),
    "xtail_diode": ("nfet_01v8_lvt", 4, 2, 2, "ib", "ib", "vss", "vss"),
    "xtail": ("nfet_01v8_lvt", 4, 2, 2, "tail", "ib", "vss", "vss"),
    "xinput_plus": ("nfet_01v8_lvt", 8, 4, 2, "mirror", "filtered", "tail", "vss"),
    "xinput_minus": ("nfet_01v8_lvt", 8, 4, 2, "vfo", "vcm", "tail", "vss"),
    "xload_diode": ("pfet_01v8_lvt", 4, 8, 2, "mirror", "mirror", "vdd", "vdd"),
    "xload_out": ("pfet_01v8_lvt", 4, 8, 2, "vfo", "mirror", "vdd", "vdd"),
    "xarm": ("pfet_01v8", 0.42, 0.25, 1, "hold", "en", "vdd", "vdd"),
    "xtimer": ("nfet_01v8_lvt", 0.42, 4, 1, "hold", "ib", "vss", "vss"),
    "xinverter1_p": ("pfet_01v8", 0.42, 0.25, 1, "stage1", "hold", "vdd", "vdd"),
    "xinverter1_n": ("nfet_01v8", 0.42, 0.15, 1, "stage1", "hold", "vss", "vss"),
    "xinverter2_p": ("pfet_01v8", 1, 0.25, 1, "stage2", "stage1", "vdd", "vdd"),
    "xinverter2_n": ("nfet_01v8", 0.42, 0.15, 1, "stage2", "stage1", "vss", "vss"),
    "xinverter3_p": ("pfet_01v8", 3, 0.25, 1, "wakeb", "stage2", "vdd", "vdd"),
    "xinverter3_n": ("nfet_01v8", 1, 0.15, 1, "wakeb", "stage2", "vss", "vss"),
    "xinverter4_p": ("pfet_01v8", 3, 0.25, 1, "wake", "wakeb", "vdd", "vdd"),
    "xinverter4_n": ("nfet_01v8", 1, 0.15, 1, "wake", "wakeb", "vss", "vss"),
    "xshort_top": ("pfet_01v8", 68, 0.25, 8, "top_inner", "wakeb", "top", "vdd"),
    "xshort_bottom": ("nfet_01v8", 10, 0.15, 2, "bottom_inner", "wake", "bottom", "vss"),
    "xpass_n": ("nfet_01v8_lvt", 4, 0.15, 1, "vcm", "wake", "filtered", "vss"),
    "xpass_p": ("pfet_01v8_lvt", 4, 0.35, 1, "vcm", "wakeb", "filtered", "vdd"),
    "xclamp_ib": ("nfet_01v8", 0.42, 0.15, 1, "ib", "enb", "vss", "vss"),
    "xclamp_mirror": ("pfet_01v8", 0.42, 0.25, 1, "mirror", "en", "vdd", "vdd"),
}

# Rows from the bottom: the switch and timer block on the left, the follower block on the right; None is a dummy
# Every narrow nfet has no tap of its own, so it sits between two rows with taps (LU.2).
ROWS = [
    (["xswitch_bottom"] * 2, [None, "xtail_diode", "xtail", "xtail", "xtail_diode", None]),
    (["xtimer"], []),
    (["xshort_bottom"] * 2, [None, "xinput_plus", "xinput_minus", "xinput_minus", "xinput_plus", None]),
    (["xinverter1_n"], []),
    (["xinverter3_n"], ["xpass_n"]),
    (["xinverter2_n"], []),
    (["xinverter4_n"], ["xclamp_ib"]),
    (["xinverter1_p"], ["xclamp_mirror"]),
    (["xarm"], []),
    (["xinverter2_p"], ["xpass_p"]),
    (["xinverter3_p"], [None, "xload_diode", "xload_out", "xload_out", "xload_diode", None]),
    (["xinverter4_p"], []),
    (["xswitch_top"] * 8, []),
    (["xshort_top"] * 8, []),
]
TIMER_ROW = 12

# Divider, left to right: name, length, net at the top head, net at the bottom head; None is a dummy
# The halves interleave, bottom, top, bottom, top, with the long segments side by side in the middle. Each
# segment is drawn whole at the schematic's length, because the extracted divider is what the bench simulates.
RESISTOR_WIDTH = 0.69
RESISTOR_PITCH = 2.5
RESISTORS = [
    None,
    ("xres_bottom_inner", 10, "filtered", "bottom_inner"),
    ("xres_top_outer", 94, "top", "top_inner"),
    ("xres_bottom_outer", 94, "bottom_inner", "bottom"),
    ("xres_top_inner", 10, "top_inner", "filtered"),
    None,
]
DUMMY_LENGTH = 94

# MIMs (name: side, top plate); every bottom plate is on vss
CAPS = {"xcap_filter": (70.56, "filtered"), "xcap_decouple": (99.85, "vcm"), "xcap_timer": (9.65, "hold")}

# Channel columns, left channel from the edge inwards and right channel from the devices outwards
LEFT = ["vss", "vdd", "en", "enb", "ib", "top", "bottom", "top_inner", "bottom_inner", "hold", "stage1",
        "stage2", "wakeb", "wake"]
RIGHT = ["filtered", "vcm", "vfo", "mirror", "tail", "ib", "vss", "vdd", "en", "enb", "wake", "wakeb"]
WIDE = {"vss": 0.8, "vdd": 0.8}

# Band tracks above the block, from the bottom; vss parts the quiet nets from the divider and the timer
BAND = ["filtered", "vcm", "vss", "bottom_inner", "top_inner", "bottom", "top", "ib", "en", "enb", "hold",
        "wake", "wakeb", "vdd"]
BAND_PITCH = 0.8
PORTS = {"vss": "left", "vdd": "left", "en": "left", "enb": "left", "ib": "right", "vfo": "right", "vcm": "right"}

RING = 0.8
MARGIN = 2.0


def block_width(block):
    if not block:
        return 0.0
    length = DEVICES[next(name for name in block if name)][2]
    return len(block) * length + (len(block) + 1) * SD


class Channel:
    """Vertical met3 columns at fixed x, one for each net, that device ports reach on their own layer."""

    def __init__(self, canvas, nets, x):
        self.canvas = canvas
        self.columns = {}
        for net in nets:
            width = WIDE.get(net, 0.5)
            self.columns[net] = (x + width / 2, width)
            x += width + 0.5
        self.right = x - 0.5
        self.spans = {}

    def join(self, net, layer, rect):
        x1, y1, x2, y2 = rect
        xc = self.columns[net][0]
        yc = (y1 + y2) / 2
        # Leave the narrow devices' met3 pads on met2, because met3 would cross the other columns
        layer = "met2" if layer == "met3" else layer
        self.canvas.box(layer, xc, y1, x1 if xc < x1 else x2, y2)
        self.canvas.stack(layer, "met3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        self.reach(net, yc - 0.3, yc + 0.3)

    def reach(self, net, low, high):
        old_low, old_high = self.spans.get(net, (low, high))
        self.spans[net] = (min(low, old_low), max(high, old_high))

    def draw(self):
        for net, (low, high) in self.spans.items():
            xc, width = self.columns[net]
            self.canvas.box("met3", xc - width / 2, low, xc + width / 2, high)


def place_devices(canvas, left, right, x_left, x_right, y):
    """Stack the rows from height y and join each block's ports to its side's channel.

    Returns the base of every row and the top of the last.
    """
    bases = []
    well = None
    for row in ROWS:
        names = [name for block in row for name in block if name]
        if DEVICES[names[0]][0].startswith("p") and well is None:
            y += 2.0
            well = y - 0.2
        bases.append(y)
        top = y
        for block, channel in zip(row, (left, right)):
            if not block:
                continue
            device, total, length, count, *_, body = DEVICES[next(name for name in block if name)]
            width = total / count
            gates, sd = orient(block, DEVICES)
            tracks = {net: slot for slot, net in enumerate(dict.fromkeys(sd))}
            gate_tracks = {net: slot for slot, net in enumerate(dict.fromkeys(gates))}
            narrow = width < 0.9
            x = x_left if channel is left else x_right - block_width(block)
            ports, extent = mos(canvas, x, y + (2.3 if narrow else 0.81), device, width, length, gates, sd,
                                tracks, gate_tracks, None if narrow else body)
            for net, layer, rect in ports:
                channel.join(net, layer, rect)
            top = max(top, extent[3])
        y = top + 0.8
    canvas.box("nwell", x_left - 0.5, well, x_right + 0.5, y - 0.6)
    return bases, y


def draw_resistors(canvas, x, middle):
    """Draw the divider centred on height middle and return its stubs (net, x, lowest y)."""
    stubs = []
    for i, item in enumerate(RESISTORS):
        xi = x + i * RESISTOR_PITCH
        length = item[1] if item else DUMMY_LENGTH
        low, high = resistor(canvas, xi, middle - (length + 4.16) / 2, RESISTOR_WIDTH, length)
        cx = xi + RESISTOR_WIDTH / 2
        canvas.stack("met1", "met3", cx - 0.25, high[3] - 1.0, cx + 0.25, high[3] - 0.5)
        if item is None:
            canvas.box("met1", low[0], low[1], low[2], high[3])
            stubs.append(("vss", cx, high[3] - 1.0))
            continue
        stubs.append((item[2], cx, high[3] - 1.0))
        # Bring the bottom head up in the gap to the right
        gap = xi + (RESISTOR_PITCH + RESISTOR_WIDTH) / 2
        canvas.box("met1", low[0], low[1] + 0.5, gap + 0.25, low[1] + 1.0)
        canvas.stack("met1", "met3", gap - 0.25, low[1] + 0.5, gap + 0.25, low[1] + 1.0)
        stubs.append((item[3], gap, low[1] + 0.5))
    return stubs


def draw_cap(canvas, name, x, y):
    """Draw one MIM from the lower left corner of its capm and return its two stubs."""
    side, net = CAPS[name]
    mim(canvas, x, y, side, side)
    # Leave the top plate upwards past the capm clearance before it drops to met3
    cx = x + side / 2
    canvas.box("met4", cx - 0.3, y + side - 1.0, cx + 0.3, y + side + 2.0)
    canvas.stack("met3", "met4", cx - 0.25, y + side + 1.5, cx + 0.25, y + side + 2.0)
    return [(net, cx, y + side + 1.5), ("vss", x - 1.7, y)]


def vref(layout):
    canvas = Canvas(layout, "novif_vref")
    origin = RING + MARGIN

    # Place the channels and the devices between them
    left = Channel(canvas, LEFT, origin)
    x_left = left.right + 1.0
    x_right = x_left + max(block_width(first) + block_width(second) for first, second in ROWS) + 4.0
    right = Channel(canvas, RIGHT, x_right + 1.0)
    bases, device_top = place_devices(canvas, left, right, x_left, x_right, origin)

    # Put the timer capacitor beside the divider switches, away from the quiet nets
    stubs = draw_cap(canvas, "xcap_timer", x_left + 8.0, bases[TIMER_ROW] + 0.5)

    # Place the divider and the two large MIMs, tops aligned to keep the plate stubs short
    side = CAPS["xcap_decouple"][0]
    x = right.right + 2.0
    stubs += draw_resistors(canvas, x, origin + side / 2)
    x += len(RESISTORS) * RESISTOR_PITCH + 4.0
    stubs += draw_cap(canvas, "xcap_filter", x, origin + side - CAPS["xcap_filter"][0])
    x += CAPS["xcap_filter"][0] + 4.0
    stubs += draw_cap(canvas, "xcap_decouple", x, origin)
    x_end = x + side + 0.2

    # Run the band tracks and join the stubs and the columns to them
    y_band = max(device_top, origin + side + 2.0) + 1.5
    tracks = {net: y_band + BAND_PITCH * k for k, net in enumerate(BAND)}
    height = tracks[BAND[-1]] + 1.5 + MARGIN + RING
    for channel in (left, right):
        for net in channel.spans:
            if net in tracks:
                stubs.append((net, channel.columns[net][0], channel.spans[net][1]))
                channel.reach(net, channel.spans[net][0], tracks[net] + 0.25)
    for net, ty in tracks.items():
        xs = [sx for name, sx, _ in stubs if name == net]
        canvas.box("met2", min(xs) - 0.25, ty - 0.2, max(xs) + 0.25, ty + 0.2)
    for net, sx, low in stubs:
        ty = tracks[net]
        canvas.box("met3", sx - 0.2, low, sx + 0.2, ty + 0.25)
        canvas.stack("met2", "met3", sx - 0.25, ty - 0.25, sx + 0.25, ty + 0.25)

    # Take the ports to the top edge and vss down to the ring
    for net, side_name in PORTS.items():
        channel = left if side_name == "left" else right
        channel.reach(net, channel.spans[net][0], height)
        canvas.label("met3", channel.columns[net][0], height - 0.4, net)
    for channel in (left, right):
        xc = channel.columns["vss"][0]
        canvas.stack("met1", "met3", xc - 0.25, 0.15, xc + 0.25, RING - 0.15)
        channel.reach("vss", 0.15, channel.spans["vss"][1])
        channel.draw()

    # Surround the block with the substrate ring
    width = x_end + MARGIN + RING
    ptap_ring(canvas, 0, 0, width, height, width=RING)
    return canvas.cell


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = vref(layout)
    path = os.path.join(folder, "novif_vref.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_vref: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    main()
