# NOVIF bias layout
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import klayout.db as db  # noqa: E402
from sky130 import SD, Canvas, mos, orient, ptap_ring, resistor, tap  # noqa: E402

PORTS = ["vdd", "vss", "en", "enb", "ib1", "ib2", "ib3", "ib4"]

# Devices (name: device, total W, L, fingers, drain, gate, source); nfets sit on vss, pfets on vdd
DEVICES = {
    "xreference": ("nfet_01v8_lvt", 5, 0.5, 1, "vbn", "vbn", "vss"),
    "xwide": ("nfet_01v8_lvt", 20, 0.5, 1, "vbp", "vbn", "vres"),
    "xpdiode": ("pfet_01v8_lvt", 20, 4, 1, "vbp", "vbp", "vdd"),
    "xpmirror": ("pfet_01v8_lvt", 20, 4, 1, "vbn", "vbp", "vdd"),
    "xout1": ("pfet_01v8_lvt", 80, 4, 4, "ib1", "vbp", "vdd"),
    "xout2": ("pfet_01v8_lvt", 80, 4, 4, "ib2", "vbp", "vdd"),
    "xout3": ("pfet_01v8_lvt", 80, 4, 4, "ib3", "vbp", "vdd"),
    "xout4": ("pfet_01v8_lvt", 20, 4, 1, "ib4", "vbp", "vdd"),
    "xstart_enable": ("pfet_01v8", 0.42, 1, 1, "vdd", "enb", "pullup"),
    "xstart_pullup_top": ("pfet_01v8", 0.42, 10, 1, "pullup", "vbn", "pullup_mid"),
    "xstart_pullup_bottom": ("pfet_01v8", 0.42, 10, 1, "pullup_mid", "vbn", "sense"),
    "xstart_sense": ("nfet_01v8_lvt", 2, 0.5, 1, "sense", "vbn", "vss"),
    "xstart_kick": ("nfet_01v8", 0.42, 1, 1, "vbp", "sense", "vss"),
    "xclamp_vbp": ("pfet_01v8", 1, 0.25, 1, "vbp", "en", "vdd"),
    "xclamp_vbn": ("nfet_01v8", 1, 0.15, 1, "vbn", "enb", "vss"),
    "xclamp_sense": ("nfet_01v8", 0.42, 0.15, 1, "sense", "enb", "vss"),
}
# res_high_po (name, W, L, first terminal, second terminal), drawn left to right between two dummies
RESISTOR = ("xresistor", 1.41, 29.5, "vres", "vss")
RESISTOR_X = 2.0
RESISTOR_ROWS = [2.0, 4.7, 7.4]

# Matched pfet row: three diffusions, each with its first strip's net; None is a dummy on vdd
PFET_X = 3.0
PFET_GAP = 1.0
PFET_FINGER = 20
PFET_ROW = [
    ("vdd", [None, "xout1", "xout1", "xout2", "xout2", "xout3", "xout3", "xpmirror"]),
    ("vbp", ["xpdiode"]),
    ("ib4", ["xout4", "xout3", "xout3", "xout2", "xout2", "xout1", "xout1", None]),
]
PFET_SLOTS = {"ib1": 0, "ib2": 1, "ib3": 2, "ib4": 3, "vbn": 4, "vbp": 5, "vdd": 39}
PFET_GATES = {"vbp": 0, "vdd": 1}

# Reference pair on its side, so that each device keeps the schematic's single finger: name, x and y of the
# diffusion's lower left corner from the pair's, strips from the bottom, slots. PAIR_Y puts the source strip
# of xwide level with the resistor's head, which it reaches on metal2 through a via PAIR_VIA left of the diffusion.
PAIR_X, PAIR_Y = 41.0, 5.26
PAIR = [
    ("xwide", 0.0, 0.0, ["vres", "vbp"], {"vbp": 0, "vres": 1}),
    ("xreference", 7.5, 1.38, ["vbn", "vss"], {"vbn": 0, "vss": 1}),
]
PAIR_VIA = 0.75
# Guard ring around both, from the diffusions to its outer edge (left, bottom, right, top)
PAIR_GUARD = (1.4, 0.8, 1.8, 0.8)

# Lower row with the diffusion tops aligned: x, fingers, first strip's net, slots, and the stubs
# (net, x from the block, target) that take each port to a channel track or the tap
LOWER_TOP = 16.0
LOWER_GATES = {"vbn": 0, "sense": 1, "enb": 2}
LOWER = [
    (10.82, ["xstart_sense"], "vss", {"sense": 0, "vss": 1},
     [("vss", 0.145, "tap"), ("sense", 0.935, "up"), ("vbn", -0.5, "up")]),
    (13.4, ["xstart_kick"], "vbp", {}, [("vbp", 0.145, "up"), ("vss", 1.435, "tap"), ("sense", 1.1, "up")]),
    (16.5, ["xclamp_vbn"], "vss", {"vbn": 0, "vss": 1},
     [("vss", 0.145, "tap"), ("vbn", 1.4, "up"), ("enb", 0.365, "up")]),
    (19.8, ["xclamp_sense"], "sense", {}, [("sense", -0.9, "up"), ("vss", 0.585, "tap"), ("enb", 0.365, "up")]),
    (23.5, ["xstart_enable"], "vdd", {}, [("vdd", 0.145, "up"), ("enb", -0.7, "up")]),
    (26.08, ["xstart_pullup_top"], "pullup", {}, [("vbn", 5.0, "up")]),
    (37.66, ["xstart_pullup_bottom"], "pullup_mid", {}, [("sense", 10.435, "up")]),
    (50.24, ["xclamp_vbp"], "vdd", {"vbp": 0, "vdd": 1},
     [("vdd", -0.8, "up"), ("vbp", 1.6, "up"), ("en", 0.415, "up")]),
]
# Spans that join a net's slots or gate tracks across neighbouring blocks (net, layer, first and last block)
BRIDGES = [("vbn", "met1", 5, 6)]
# Narrow strips that neighbouring blocks join on metal3 (net, first block, second block)
JOINS = [("pullup", 4, 5), ("pullup_mid", 5, 6)]
# Taps under the lower row (x1, x2, y), the n tap with the x of its stub to vdd
NFET_TAP = (1.2, 21.0, LOWER_TOP - 5.81)
NWELL_TAP = (23.0, 51.57, LOWER_TOP - 3.6, 29.08)

# Channel tracks from the bottom, between the lower row and the pfet row
CHANNEL = ["sense", "enb", "en", "vbn", "vbp", "vdd"]
CHANNEL_Y = {net: LOWER_TOP + 3.0 + 0.8 * k for k, net in enumerate(CHANNEL)}
CHANNEL_X = (1.0, 80.0)
PFET_Y = LOWER_TOP + 9.0
# ptap_ring centres the contacts of its sides, so some heights bring a side's metal1 within 0.14 um
# of the top and bottom strips; 49.3 um leaves 0.065 um of slack at each end
SIZE = (81.0, 49.3)


def centre(rect):
    return (rect[1] + rect[3]) / 2


def riser(canvas, x, points):
    """Stack each (layer, y) point up to metal3 on a 0.4 um pad at x and join them with a metal3 line."""
    for layer, y in points:
        canvas.stack(layer, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    ys = [y for _, y in points]
    canvas.box("met3", x - 0.2, min(ys), x + 0.2, max(ys))


class Turned:
    """Draw on a canvas with x and y exchanged, so that the kit's vertical resistor lies horizontally."""

    def __init__(self, canvas):
        self.canvas = canvas

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = self.canvas.box(layer, y1, x1, y2, x2)
        return (y1, x1, y2, x2)

    def array(self, layer, x1, y1, x2, y2, size, space):
        x1, y1, x2, y2 = self.canvas.array(layer, y1, x1, y2, x2, size, space)
        return (y1, x1, y2, x2)


def bias(layout):
    canvas = Canvas(layout, "novif_bias")
    width, height = SIZE
    ring = ptap_ring(canvas, 0, 0, width, height)

    # Draw the channel tracks
    for net, y in CHANNEL_Y.items():
        canvas.box("met2", CHANNEL_X[0], y - 0.2, CHANNEL_X[1], y + 0.2)
        if net in PORTS:
            canvas.label("met2", CHANNEL_X[0] + 1.0, y, net)

    # Place the matched pfet row on one tap, one well and full-length slots and gate tracks
    x = PFET_X
    strips = []
    for start, fingers in PFET_ROW:
        gates, sd = orient(fingers, DEVICES, start)
        device, total, l, count = DEVICES[fingers[0] or fingers[1]][:4]
        assert total / count == PFET_FINGER
        mos(canvas, x, PFET_Y, device, PFET_FINGER, l, gates, sd, PFET_SLOTS, PFET_GATES)
        ends = [j for j, name in ((0, fingers[0]), (len(sd) - 1, fingers[-1])) if name is None]
        strips += [(x + j * (l + SD) + SD / 2, net, j in ends) for j, net in enumerate(sd)]
        x += len(fingers) * l + (len(fingers) + 1) * SD + PFET_GAP
    right = x - PFET_GAP
    slot = {net: PFET_Y + PFET_FINGER - 0.25 - 0.5 * k for net, k in PFET_SLOTS.items()}
    gate = {net: PFET_Y + PFET_FINGER + 0.8 + 0.5 * k for net, k in PFET_GATES.items()}
    for net, y in slot.items():
        canvas.box("met2", PFET_X - 0.1, y - 0.13, right + 0.1, y + 0.13)
        if net in PORTS:
            canvas.label("met2", (PFET_X + right) / 2, y, net)
    for y in gate.values():
        canvas.box("met1", PFET_X, y - 0.115, right, y + 0.115)
    # Tap the well above the gate tracks too, because no diffusion may lie 15 um from an n tap
    well_tap = tap(canvas, PFET_X, right, PFET_Y - 0.81, "p")
    top_tap = tap(canvas, PFET_X, right, gate["vdd"] + 0.5, "p")
    canvas.box("met1", PFET_X, gate["vdd"] - 0.115, right, top_tap[3])
    canvas.box("nwell", PFET_X - 0.2, PFET_Y - 1.01, right + 0.2, gate["vdd"] + 1.11)

    # Drop every source strip to the vdd track, and one strip each of vbn and vbp to theirs
    for x, net, beside_dummy in strips:
        if net not in ("vdd", "vbn", "vbp"):
            continue
        points = [("met2", slot[net]), ("met2", CHANNEL_Y[net])]
        if net == "vdd":
            points.append(("met1", centre(well_tap)))
        if net == "vbp" or beside_dummy:
            points.append(("met1", gate[net]))
        riser(canvas, x, points)

    # Draw the resistor between its dummies, and tie both ends of the dummies to the ring
    turned = Turned(canvas)
    _, w, l, _, _ = RESISTOR
    heads = []
    for y in RESISTOR_ROWS:
        low, high = resistor(turned, y, RESISTOR_X, w, l)
        heads.append([(r[1], r[0], r[3], r[2]) for r in (low, high)])
    left, bottom = ring["left"], ring["bottom"]
    for k in (0, 2):
        head = heads[k][0]
        canvas.box("met1", left[0], head[1], head[2], head[3])
    canvas.box("met1", heads[0][1][0], bottom[1], heads[0][1][2], heads[2][1][3])
    main = heads[1][0]

    # Place the reference pair on its side, and keep each device's diffusion and ports
    diffusion, pair_ports = {}, {}
    for name, dx, dy, sd, slots in PAIR:
        device, w, l, _, _, gate_net, _ = DEVICES[name]
        x, y = PAIR_X + dx, PAIR_Y + dy
        drawn, _ = mos(turned, y, x, device, w, l, [gate_net], sd, slots, {gate_net: 0})
        diffusion[name] = (x, y, x + w, y + l + 2 * SD)
        pair_ports[name] = {(net, layer): (r[1], r[0], r[3], r[2]) for net, layer, r in drawn}
    wide, reference = diffusion["xwide"], diffusion["xreference"]

    # Fill the nsdm gap between the two, which is narrower than the implant spacing
    canvas.box("nsdm", reference[0] - 0.125, wide[3], reference[2] + 0.125, reference[1])

    # Draw the guard ring and tie it to the block's ring
    left_margin, bottom_margin, right_margin, top_margin = PAIR_GUARD
    guard = ptap_ring(canvas, wide[0] - left_margin, wide[1] - bottom_margin, wide[2] + right_margin,
                      reference[3] + top_margin, metal=("bottom", "top"))
    canvas.box("met1", wide[2] - 1.0, bottom[1], wide[2], guard["bottom"][3])

    # Short the reference's gate to its drain strip and its source strip to the guard
    reference_gate = pair_ports["xreference"][("vbn", "met1")]
    canvas.box("met1", reference[2] - 0.5, reference[1] + 0.03, reference_gate[2], reference[1] + 0.26)
    canvas.box("met1", reference[0] + 0.04, reference[3] - 0.26, reference[2] - 0.04, guard["top"][3])

    # Carry vres from the wide device's source strip to the resistor on metal2
    y = wide[1] + SD / 2
    via = wide[0] - PAIR_VIA
    head = (main[0] + main[2]) / 2
    canvas.box("met1", via, wide[1] + 0.03, wide[0] + 0.04, wide[1] + 0.26)
    for x1, x2 in ((via, via + 0.4), (head - 0.5, head + 0.5)):
        canvas.stack("met1", "met2", x1, y - 0.2, x2, y + 0.2)
    canvas.box("met2", head - 0.5, y - 0.2, via + 0.4, y + 0.2)

    # Take vbp and both vbn ports up to the channel
    for name, net, layer in [("xwide", "vbp", "met2"), ("xwide", "vbn", "met1"), ("xreference", "vbn", "met2")]:
        rect = pair_ports[name][(net, layer)]
        riser(canvas, (rect[0] + rect[2]) / 2, [(layer, centre(rect)), ("met2", CHANNEL_Y[net])])

    # Place the lower row
    ports = []
    for x, fingers, start, slots, _ in LOWER:
        gates, sd = orient(fingers, DEVICES, start)
        device, total, l, count = DEVICES[fingers[0]][:4]
        w = total / count
        ports.append(mos(canvas, x, LOWER_TOP - w, device, w, l, gates, sd, slots, LOWER_GATES)[0])
    for net, layer, first_block, last_block in BRIDGES:
        rects = [r for k in (first_block, last_block) for n, lay, r in ports[k] if n == net and lay == layer]
        canvas.box(layer, rects[0][0], rects[0][1], rects[-1][2], rects[0][3])

    # Join the narrow strips that neighbours share
    for net, first_block, second_block in JOINS:
        a = [r for n, _, r in ports[first_block] if n == net][0]
        b = [r for n, _, r in ports[second_block] if n == net][0]
        canvas.box("met3", a[0], min(a[1], b[1]), b[2], max(a[3], b[3]))

    # Draw the nfet tap, tied to the ring, and the start-up pfets' tap and well
    nfet_tap = tap(canvas, NFET_TAP[0], NFET_TAP[1], NFET_TAP[2], "n")
    canvas.box("met1", left[0], nfet_tap[1], nfet_tap[0] + 0.5, nfet_tap[3])
    nwell_tap = tap(canvas, NWELL_TAP[0], NWELL_TAP[1], NWELL_TAP[2], "p")
    canvas.box("nwell", NWELL_TAP[0] - 0.3, NWELL_TAP[2] - 0.3, NWELL_TAP[1] + 0.3, LOWER_TOP + 2.2)
    riser(canvas, NWELL_TAP[3], [("met1", centre(nwell_tap)), ("met2", CHANNEL_Y["vdd"])])

    # Take every port of the lower row to its target, stretching the port on its own layer to the stub
    targets = {"tap": ("met1", centre(nfet_tap))}
    for (x0, _, _, _, stubs), block in zip(LOWER, ports):
        for net, offset, target in stubs:
            x = x0 + offset
            points = [targets[target] if target in targets else ("met2", CHANNEL_Y[net])]
            for port, layer, rect in block:
                if port != net:
                    continue
                canvas.box(layer, min(rect[0], x - 0.2), rect[1], max(rect[2], x + 0.2), rect[3])
                points.append((layer, centre(rect)))
            riser(canvas, x, points)

    canvas.label("met1", width / 2, centre(bottom), "vss")
    return canvas.cell


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = bias(layout)
    path = os.path.join(folder, "novif_bias.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_bias: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    main()
