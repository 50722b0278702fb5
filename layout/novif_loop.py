# NOVIF resonator loop layout
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import novif_opamp  # noqa: E402
from sky130 import LABELS, SD, Canvas, diode, mim, mos, ptap_ring, resistor, snap  # noqa: E402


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
RING_GAP = 1.5
DIODE_SIDE = 0.7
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
    pins = []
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

        # Ring the column with substrate taps. Its sides keep only li, so that the gate and vss straps
        # cross them on met1, and it returns on a met3 stub of its own rather than through the shield lanes.
        ring = ptap_ring(canvas, x0 - RING_GAP, -1.3, x0 + width + RING_GAP, y + 0.5, metal=("bottom", "top"))
        x_stub = x0 + width / 2
        strip = ring["top"]
        middle_y = (strip[1] + strip[3]) / 2
        canvas.stack("met1", "met3", x_stub - 0.25, middle_y - 0.25, x_stub + 0.25, middle_y + 0.25)
        canvas.box("met3", x_stub - 0.2, middle_y, x_stub + 0.2, edge)
        canvas.stack("met2", "met3", x_stub - 0.25, edge - 0.5, x_stub + 0.25, edge)
        pins.append(("vss", x_stub))

        # Give each inverted-bit bus a diode below its end, in two staggered rows
        for k, bit in enumerate(BIT_ORDER):
            net = f"t{bit}b"
            bx = gates[(side, net)]
            y_diode = -1.2 - 1.8 * (k % 2)
            diode(canvas, bx - 0.5, y_diode, DIODE_SIDE)
            canvas.stack("met1", "met2", bx - 0.2, y_diode + 0.3, bx + 0.2, y_diode + 0.7)
            touch((side, net), y_diode + 0.5)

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
    # Take the tie's gate to its bus on met3, so that in manufacture it meets the bus's diode
    # before it gathers any long wire below
    gx = gates[(side, f"t{bit}b")]
    yc = (gate[1] + gate[3]) / 2
    cx = (gate[0] + gate[2]) / 2
    touch((side, f"t{bit}b"), yc)
    canvas.stack("met1", "met3", cx - 0.25, yc - 0.25, cx + 0.25, yc + 0.25)
    canvas.box("met3", min(cx, gx) - 0.2, yc - 0.2, max(cx, gx) + 0.2, yc + 0.2)
    canvas.stack("met2", "met3", gx - 0.25, yc - 0.25, gx + 0.25, yc + 0.25)
    return gate[3] + 1.0


# Resistor array at w = 1.41, left to right: name, top net, bottom net, length; None is a dummy.
# R_O1 and R_O2 sit at 5 and 19, R_a and R_f at 8 and 16, each pair about the centre at 12.
RESISTOR_PITCH = 2.7
UNIT_LENGTH = 41.8
R3_SEGMENT = 79.2 / 4
RESISTORS = [
    None,
    ("xrq1", "out", "q1", UNIT_LENGTH), ("xrq2", "q2", "q1", UNIT_LENGTH),
    ("xrq3", "q2", "q3", UNIT_LENGTH), ("xrq4", "q4", "q3", UNIT_LENGTH),
    ("xro1", "s1", "lp", UNIT_LENGTH),
    ("xrq5", "q4", "q5", UNIT_LENGTH), ("xrq6", "q6", "q5", UNIT_LENGTH),
    ("xra", "s3", "lp", UNIT_LENGTH),
    ("xrk", "s1", "in", 37.5),
    ("xrq7", "q6", "q7", UNIT_LENGTH), ("xrq8", "q8", "q7", UNIT_LENGTH),
    ("xr3a", "s3", "m1", R3_SEGMENT), ("xr3b", "m2", "m1", R3_SEGMENT),
    ("xr3c", "m2", "m3", R3_SEGMENT), ("xr3d", "r3n", "m3", R3_SEGMENT),
    ("xrf", "s3", "x3f", UNIT_LENGTH),
    ("xrq9", "q8", "q9", UNIT_LENGTH), ("xrq10", "q10", "q9", UNIT_LENGTH),
    ("xro2", "s2", "out", UNIT_LENGTH),
    ("xrq11", "q10", "q11", UNIT_LENGTH), ("xrq12", "q12", "q11", UNIT_LENGTH),
    ("xrq13", "q12", "q13", UNIT_LENGTH), ("xrq14", "s1", "q13", UNIT_LENGTH),
    None,
]

# R_3 legs at w = 0.35: net, total length, segments
LEGS = [("g5", 70.6, 5), ("g4", 127.4, 5), ("g3", 169.6, 5), ("g2", 275.6, 10)]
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

    # Ring the switches with substrate taps, returned on a met3 stub of their own
    ring = ptap_ring(canvas, -3.4, 1.6, x - 1.1, 9.5)
    x_stub = -2.6
    strip = ring["bottom"]
    middle_y = (strip[1] + strip[3]) / 2
    lift(canvas, x_stub, middle_y, "met1", top)
    pins.append(("vss", x_stub))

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



LOOP_PORTS = ["vdd", "vss", "in", "out", "a1o", "lp", "x3", "x3f", "x3c", "vcm", "ib1", "ib2", "ib3", "en", "enb",
              "t5", "t4", "t3", "t2", "t1", "t0", "t5b", "t4b", "t3b", "t2b", "t1b", "t0b"]
# op-amp instance: name, ib port, and the loop nets on inp, inn and out
AMPLIFIERS = [("xa1", "ib1", "vcm", "s1", "a1o"), ("xa3", "ib3", "vcm", "s3", "x3"), ("xa2", "ib2", "s2", "vcm", "lp")]

# Channel under the op-amps: the nets of each met2 track, counted down from the op-amps. The summing
# nodes and vcm run with vss on both sides. vss takes several tracks, the lowest of which spans all of
# its pins; every other vss track spans its neighbours and is joined by the op-amps' vss stubs.
CHANNEL = [
    ["vss"], ["s1"], ["vss"], ["s3"], ["vss"], ["s2"], ["vss"], ["vcm"], ["vss"],
    ["t0b", "q2", "q4", "q6", "q8", "q10", "q12", "g5"],
    ["t1b", "in", "m2", "r3n"],
    ["t2b", "x3f", "g4"],
    ["t3b", "g3"],
    ["t4b", "g2"],
    ["t5b"], ["t0"], ["t1"], ["t2"], ["t3"], ["t4"], ["t5"],
    ["out"],
    ["x3c", "lp"],
]
QUIET = ["s1", "s2", "s3", "vcm"]
TRACK_PITCH = 0.8
# Enable tracks over the op-amps, and the supply rails above them: net, lower edge above the op-amps, width
TOP_TRACKS = {"en": 0.8, "enb": 1.6}
RAILS = {"vss": (3.0, 5.0), "vdd": (9.0, 5.0)}


def channel_spans(pins, tracks):
    """Give the x span of every track's nets, with the vss shields spanning their neighbours."""
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    lowest = max(k for k, names in enumerate(tracks) if "vss" in names)
    shields = {}
    for k, names in enumerate(tracks):
        if "vss" not in names or k == lowest:
            continue
        near = [spans[net] for j in (k - 1, k + 1) if 0 <= j < len(tracks) for net in tracks[j] if net != "vss"]
        shields[k] = (min(low for low, _ in near) - 2.0, max(high for _, high in near) + 2.0)
    return spans, shields, lowest


def route(canvas, pins, y_low, y_high, tracks, labels):
    """Join pins on the channel's tracks, after checking that no two nets touch.

    Each pin is a net, the x of its met3 stub and "up" for a stub that ends on y_low or "down"
    for one that ends on y_high.
    """
    spans, shields, lowest = channel_spans(pins, tracks)
    index = {net: k for k, names in enumerate(tracks) for net in names if net != "vss"}
    index["vss"] = lowest
    missing = set(spans) - set(index)
    if missing:
        raise SystemExit(f"channel: no track for {sorted(missing)}")
    level = lambda k: y_high - TRACK_PITCH * (k + 1)
    assert level(len(tracks) - 1) > y_low + 0.4, "channel too low for its tracks"

    # Check the tracks: nets apart along each track, and the quiet nets between vss tracks
    for k, names in enumerate(tracks):
        runs = sorted(shields[k] if (net == "vss" and k in shields) else spans[net] for net in names)
        for (_, high), (low, _) in zip(runs, runs[1:]):
            assert low - high >= 1.2, f"channel: track {k} holds {names} too close"
        for net in names:
            if net in QUIET:
                assert names == [net] and "vss" in tracks[k - 1] and "vss" in tracks[k + 1], net

    # Check the stubs: no two nets' met3 stubs or via pads closer than met3 allows
    stubs = []
    for net, x, side in pins:
        ty = level(index[net])
        stubs.append((net, x, side, (y_low, ty + 0.25) if side == "up" else (ty - 0.25, y_high)))
    fills = []
    for i, (net, x, side, (low, high)) in enumerate(stubs):
        for other, x_other, side_other, (low_other, high_other) in stubs[i + 1:]:
            if abs(x - x_other) >= 0.9:
                continue
            apart = high < low_other - 0.3 or high_other < low - 0.3
            # Fill between two stubs of one net that run side by side, so that no notch is left
            if other == net and not apart:
                fills.append((min(x, x_other), max(low, low_other), max(x, x_other), min(high, high_other)))
                continue
            assert apart or (side == side_other and abs(x - x_other) >= 0.75), f"channel: {net} and {other} at {x}"

    # Draw the tracks and the stubs, with a via on every vss track that a vss stub crosses
    for k, names in enumerate(tracks):
        for net in names:
            low, high = shields[k] if (net == "vss" and k in shields) else spans[net]
            ty = level(k)
            canvas.box("met2", low - 0.25, ty - 0.2, high + 0.25, ty + 0.2)
            if net in labels and k == index[net]:
                canvas.label("met2", (low + high) / 2, ty, net)
    for x1, y1, x2, y2 in fills:
        canvas.box("met3", x1 - 0.2, y1, x2 + 0.2, y2)
    joined = {k: 0 for k in shields}
    placed = []
    for net, x, _, (low, high) in stubs:
        canvas.box("met3", x - 0.2, low, x + 0.2, high)
        # One via serves two stubs of a net that the fill has joined
        if not any(other == net and abs(x - x_other) < 0.9 for other, x_other in placed):
            canvas.stack("met2", "met3", x - 0.25, level(index[net]) - 0.25, x + 0.25, level(index[net]) + 0.25)
            placed.append((net, x))
        if net != "vss":
            continue
        for k, (left, right) in shields.items():
            ty = level(k)
            if left <= x <= right and low < ty < high:
                canvas.stack("met2", "met3", x - 0.25, ty - 0.25, x + 0.25, ty + 0.25)
                joined[k] += 1
    assert all(joined.values()), f"channel: vss tracks with no stub: {[k for k in joined if not joined[k]]}"


def loop(layout):
    canvas = Canvas(layout, "novif_loop")
    amp, columns = novif_opamp.draw(layout)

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
    width = amp.dbbox().width() + 6.0
    centre = lambda net: (columns.columns[net][0] + columns.columns[net][1]) / 2
    x3 = anchor + 12.0 - centre("inn")
    y_amp = row_top + 1.0 + TRACK_PITCH * (len(CHANNEL) + 1) - columns.bottom
    origins = []
    for k, (name, ib, inp, inn, out) in enumerate(AMPLIFIERS):
        dx = x3 + (k - 1) * width
        origins.append(dx)
        canvas.cell.insert(db.DCellInstArray(amp.cell_index(), db.DTrans(dx, y_amp)))
        for port, net in (("inp", inp), ("inn", inn), ("vss", "vss")) + ((("out", out),) if out == "lp" else ()):
            pins.append((net, snap(dx + centre(port)), "down"))
        for port, net in (("ib", ib),) + ((("out", out),) if out != "lp" else ()):
            low, high = columns.extents[port]
            canvas.label("met3", dx + centre(port), y_amp + (low + high) / 2, net)

    # Route the channel under the op-amps, with the supplies labelled on their rails alone, where the level
    # above will feed them
    labels = [net for net in LOOP_PORTS + ["s1", "s2", "s3"] if net not in RAILS]
    route(canvas, pins, row_top, y_amp + columns.bottom, CHANNEL, labels)

    # Run the enable tracks over the op-amps, and the supply rails on met4 above them
    y_top = y_amp + columns.top
    left = origins[0] - 1.0
    right = origins[-1] + amp.dbbox().right + 1.0
    for net, offset in TOP_TRACKS.items():
        ty = y_top + offset
        canvas.box("met2", left, ty - 0.2, right, ty + 0.2)
        canvas.label("met2", (left + right) / 2, ty, net)
        for dx in origins:
            xc = dx + centre(net)
            canvas.box("met3", xc - 0.2, y_top, xc + 0.2, ty + 0.25)
            canvas.stack("met2", "met3", xc - 0.25, ty - 0.25, xc + 0.25, ty + 0.25)
    for net, (offset, size) in RAILS.items():
        low, high = y_top + offset, y_top + offset + size
        canvas.box("met4", left, low, right, high)
        canvas.label("met4", (left + right) / 2, (low + high) / 2, net)
        for dx in origins:
            x1, x2 = (dx + edge for edge in columns.columns[net])
            canvas.box("met3", x1, y_top, x2, high)
            canvas.cuts("via3", x1, low, x2, high)
    return canvas.cell


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = loop(layout)
    path = os.path.join(folder, "novif_loop.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"novif_loop: {box.width():.2f} x {box.height():.2f} um, written to {path}")


if __name__ == "__main__":
    main()
