# ldo_divider layout

import itertools
import os

import pya

output = globals().get("output", "build/layout/ldo_divider.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_divider")
kit = pya.Library.library_by_name("SG13_dev")
if kit is None:
    raise RuntimeError("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Every drawn conductor keeps its net, so that a short shows before LVS
nets = {}


def box(name, x1, y1, x2, y2, net=None):
    shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(shape)
    if net is not None:
        nets.setdefault((name, net), pya.Region()).insert(shape.to_itype(layout.dbu))
    return shape


def via(name, x, y, net):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    index = VIAS.index(name)
    for metal in METALS[index:index + 2]:
        box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145, net)


def vias(x, y, lowest, highest, net):
    for name in VIAS[METALS.index(lowest):METALS.index(highest)]:
        via(name, x, y, net)


def stack(x1, y1, x2, y2, lowest, highest, net):
    # Fill a rectangle with metal and via arrays from one metal to another
    first, last = METALS.index(lowest), METALS.index(highest)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2, net)
    for index in range(first, last):
        size, pitch, margin = (0.42, 0.84, 0.45) if VIAS[index] == "TopVia1" else (0.19, 0.5, 0.12)
        columns = int((x2 - x1 - 2 * margin - size) / pitch) + 1
        rows = int((y2 - y1 - 2 * margin - size) / pitch) + 1
        left = (x1 + x2 - (columns - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                box(VIAS[index], left + i * pitch, bottom + j * pitch,
                    left + i * pitch + size, bottom + j * pitch + size)


def place(pcell, x, y, **parameters):
    cell = layout.cell(layout.add_pcell_variant(kit, kit.layout().pcell_id(pcell), parameters))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def label(metal, x, y, text):
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def riser(metal, x, y1, y2, net):
    box(metal, x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15, net)


# Place one single-finger HV transistor with its gate and drain pins on one side
# The gate contact sits on that side of the channel and its via left of the source, so that
# the gate and drain risers keep M2 spacing even at l = 0.4 um.
def mos(kind, x, y, w, l, drain, gate, source, side):
    place("pmosHV" if kind == "p" else "nmosHV", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=1)
    sign = 1 if side == "up" else -1
    edge = y + w if side == "up" else y
    box("GatPoly", x + 0.34, edge + sign * 0.1, x + 0.34 + l, edge + sign * 0.6)
    box("Cont", x + 0.46, edge + sign * 0.3, x + 0.62, edge + sign * 0.46)
    box("Metal1", x - 0.45, edge + sign * 0.23, x + 0.69, edge + sign * 0.53, gate)
    drain_x = x + l + 0.53
    box("Metal1", x + 0.07, y, x + 0.23, y + w, source)
    box("Metal1", drain_x - 0.08, y, drain_x + 0.08, y + w, drain)
    via("Via1", x - 0.3, edge + sign * 0.38, gate)
    via("Via1", drain_x, y + w / 2, drain)
    return {"gate": (x - 0.3, edge + sign * 0.38), "drain": (drain_x, y + w / 2),
            "source": (x + 0.15, y + w / 2), "right": x + l + 0.68}


# Draw the unit string
# Units stand in rows, bottom to top: a dummy row, the two rows above the taps (S0, S1), the four
# tap rows, the four rows below the taps (U0 to U3) and a dummy row. Columns -1 and 63 are dummies.
COLUMNS = 63
PITCH_X = 3.0
PITCH_Y = 3.6
LOWEST_TAP = 1000
TAPS = 64
ROW_S0, ROW_S1, ROW_T, ROW_U0 = 1, 2, 3, 7
ROWS = 12

heads = {(row, column): ["VSS", "VSS"] for row in range(ROWS) for column in range(-1, COLUMNS + 1)}
links = []


def tap_node(step):
    return f"STR{LOWEST_TAP + step}"


# Walk units in series along a row, each entered on the side the last one left
def serpentine(row, columns, net, side, names):
    for column in columns:
        following = next(names)
        heads[(row, column)][side] = net
        heads[(row, column)][1 - side] = following
        net, side = following, 1 - side
    return net, side


def numbered(prefix, count, last):
    for k in range(1, count):
        yield f"{prefix}{k}"
    yield last


# Lay one unit of every tap step in each tap row
# T1 and T3 run the other way, so that every step's four units share one centroid.
for k in range(4):
    row = ROW_T + k
    for step in range(TAPS - 1):
        column = step if k % 2 == 0 else COLUMNS - 1 - step
        lower, upper = tap_node(step), tap_node(step + 1)
        heads[(row, column)] = [lower, upper] if step % 2 == 0 else [upper, lower]

# Lay the section above the taps: the double step as two units in parallel, then 120 in series
heads[(ROW_S1, 61)] = [tap_node(63), "STR1065"]
heads[(ROW_S1, 62)] = [tap_node(63), "STR1065"]
names = numbered("UPPER", 120, "VOUT")
net, side = serpentine(ROW_S1, range(60, -1, -1), "STR1065", 1, names)
links.append((ROW_S0, 0, net))
net, side = serpentine(ROW_S0, range(0, 59), net, 1, names)
assert (net, side) == ("VOUT", 0)
vout_head = (ROW_S0, 58)

# Lay the section below the taps, 250 units in series from STR1000 to VSS
names = numbered("LOWER", 250, "VSS")
net = tap_node(0)
for k, columns in enumerate([range(0, 63), range(62, -1, -1), range(0, 63), range(62, 1, -1)]):
    if k:
        links.append((ROW_U0 + k - 1, columns[0], net))
    net, side = serpentine(ROW_U0 + k, columns, net, 0, names)
assert (net, side) == ("VSS", 1)

# Place the units
for row in range(ROWS):
    for column in range(-1, COLUMNS + 1):
        place("rppd", column * PITCH_X, row * PITCH_Y, w="2.5u", l="2u", b=0)

dummies = sum(1 for pair in heads.values() if pair[0] == pair[1])
print(f"ldo_divider: string of {len(heads) - dummies} units and {dummies} dummies in {ROWS} rows")

# Merge each row's implant and blocking layers across the gaps between units (pSD.b, EXTB.b, Sal.b)
for row in range(ROWS):
    y = row * PITCH_Y
    box("pSD", -PITCH_X - 0.18, y - 0.61, COLUMNS * PITCH_X + 2.68, y + 2.61)
    box("EXTBlock", -PITCH_X - 0.2, y - 0.61, COLUMNS * PITCH_X + 2.7, y + 2.61)
    box("SalBlock", -PITCH_X - 0.2, y, COLUMNS * PITCH_X + 2.7, y + 2.0)


def head_y(row, side):
    return row * PITCH_Y + (2.28 if side else -0.28)


# Strap neighbouring heads of one net
straps = []
for row in range(ROWS):
    for side in (0, 1):
        column = -1
        for net, run in itertools.groupby(range(-1, COLUMNS + 1), key=lambda c: heads[(row, c)][side]):
            count = len(list(run))
            x1, x2 = column * PITCH_X + 0.02, (column + count - 1) * PITCH_X + 2.48
            box("Metal1", x1, head_y(row, side) - 0.15, x2, head_y(row, side) + 0.15, net)
            straps.append((row, side, net, x1, x2))
            column += count

# Join the string from row to row at the row ends
for row, column, net in links:
    x = column * PITCH_X
    box("Metal1", x + 0.6, head_y(row, 1) - 0.15, x + 1.9, head_y(row + 1, 0) + 0.15, net)

# Tie the dummies to a VSS ring
ring_left, ring_right = -PITCH_X - 0.6, (COLUMNS + 1) * PITCH_X + 0.2
ring_bottom, ring_top = head_y(0, 0) - 0.15, head_y(ROWS - 1, 1) + 0.15
box("Metal1", ring_left, ring_bottom, ring_left + 0.4, ring_top, "VSS")
box("Metal1", ring_right - 0.4, ring_bottom, ring_right, ring_top, "VSS")
for row in range(ROWS):
    for side in (0, 1):
        y = head_y(row, side)
        box("Metal1", ring_left, y - 0.15, -PITCH_X + 0.5, y + 0.15, "VSS")
        box("Metal1", COLUMNS * PITCH_X + 2.0, y - 0.15, ring_right, y + 0.15, "VSS")


# Place each tap node's two risers: A at its own boundary from T0 and T2, B at the mirrored
# boundary from T1 and T3. The end boundaries have no unit beyond them, so their risers stand
# over the end units.
def boundary_x(boundary, which):
    if boundary == 0:
        return {"A": 0.45, "B": 1.25}[which]
    if boundary == TAPS - 1:
        return {"A": (COLUMNS - 1) * PITCH_X + 2.05, "B": (COLUMNS - 1) * PITCH_X + 1.25}[which]
    return boundary * PITCH_X - 0.25 + (-0.4 if which == "A" else 0.4)


TRACK = 0.52
channel_top = -1.6


def channel_y(index):
    return channel_top - index * TRACK


VOUT_TRACK = TAPS


# Draw the tree of switches below the channel, level 0 first
BITS = ["TRIM_HALF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
TREE_ROW = 5.4
py0 = channel_y(VOUT_TRACK) - 4.6
positions = [boundary_x(step, "A") - 0.15 for step in range(TAPS)]
sources = [tap_node(step) for step in range(TAPS)]
tree_tracks = {}
tree_left, tree_right = min(positions) - 2.2, max(positions) + 2.4
strips = []
for level, bit in enumerate(BITS):
    py = py0 - level * TREE_ROW
    count = len(positions)
    previous_drains = drains if level else []
    drains = []
    outputs = []
    gate_y = {f"{bit}_V": py - 1.2, f"{bit}_VN": py - 1.9}
    out_y = py - 2.6
    for m, px in enumerate(positions):
        upper = m % 2 == 1
        if level == 0:
            gate = f"{bit}_VN" if upper else f"{bit}_V"
        else:
            gate = f"{bit}_V" if upper else f"{bit}_VN"
        out = "VFB" if count == 2 else f"TREE{level + 1}_{count // 2 - 1 - m // 2}"
        pins = mos("p", px, py, 2, 0.4, out, gate, sources[m], "down")
        via("Via1", px + 0.15, py + 1.0, sources[m])
        gx, gy = pins["gate"]
        riser("Metal2", gx, gy, gate_y[gate], gate)
        via("Via2", gx, gate_y[gate], gate)
        dx, dy = pins["drain"]
        riser("Metal2", dx, dy, out_y, out)
        drains.append(dx)
        via("Via2", dx, out_y, out)
        tree_tracks.setdefault(gate, []).append(gx)
        # Leave out the via where a child's drain via already lands under the riser, as at the end pairs
        if level:
            riser("Metal2", px + 0.15, py + 1.0, py + TREE_ROW - 2.6, sources[m])
            if min(abs(px + 0.15 - x) for x in previous_drains) > 0.45:
                via("Via2", px + 0.15, py + TREE_ROW - 2.6, sources[m])
        if m % 2:
            box("Metal3", positions[m - 1] + 0.93 - 0.15, out_y - 0.15, dx + 0.15, out_y + 0.15, out)
            outputs.append(out)
    for gate, y in gate_y.items():
        tree_tracks[gate] = (y, tree_tracks[gate])
    place("ntap1", tree_left, py + 3.0, w=f"{tree_right - tree_left:.2f}u", l="1u")
    box("Metal1", tree_left + 0.08, py + 3.08, tree_right - 0.08, py + 3.92, "VOUT")
    strips.append(py + 3.5)
    positions = [round((positions[2 * k] + positions[2 * k + 1]) / 2, 2) for k in range(count // 2)]
    sources = outputs
vfb_y, vfb_x = out_y, positions[0]
print(f"ldo_divider: tree of {2 * TAPS - 2} switches in {len(BITS)} levels")
tree_bottom = py0 - (len(BITS) - 1) * TREE_ROW - 1.4
box("NWell", tree_left - 0.8, tree_bottom, tree_right + 0.8, py0 + 4.8)
box("ThickGateOx", tree_left - 0.8, tree_bottom, tree_right + 0.8, py0 + 4.8)

# Run each node's risers from its straps down to its track, and riser A on to level 0
# Riser A also takes STR1000 from the section below and STR1063 from the double step.
for step in range(TAPS):
    net = tap_node(step)
    rows_a = [ROW_T, ROW_T + 2] + ([ROW_U0] if step == 0 else []) + ([ROW_S1] if step == TAPS - 1 else [])
    for x, rows, bottom in ((boundary_x(step, "A"), rows_a, py0 + 1.0),
                            (boundary_x(TAPS - 1 - step, "B"), [ROW_T + 1, ROW_T + 3], channel_y(step))):
        landings = [head_y(row, side) for row, side, strap_net, x1, x2 in straps
                    if row in rows and strap_net == net and x1 + 0.2 <= x <= x2 - 0.2]
        assert len(landings) == len(rows), f"{net} riser at {x} lands on {len(landings)} straps"
        for y in landings:
            via("Via1", x, y, net)
        riser("Metal2", x, max(landings), bottom, net)
        via("Via2", x, channel_y(step), net)

# Draw the channel's tracks
for step in range(TAPS):
    xs = [boundary_x(step, "A"), boundary_x(TAPS - 1 - step, "B")]
    box("Metal3", min(xs) - 0.4, channel_y(step) - 0.15, max(xs) + 0.4, channel_y(step) + 0.15, tap_node(step))

# Take VOUT from the last unit's head to its track, and down the left side to the tree's ties
VOUT_X = -1.5
vout_x = vout_head[1] * PITCH_X + 1.25
riser("Metal2", vout_x, head_y(ROW_S0, 0), channel_y(VOUT_TRACK), "VOUT")
via("Via1", vout_x, head_y(ROW_S0, 0), "VOUT")
via("Via2", vout_x, channel_y(VOUT_TRACK), "VOUT")
box("Metal3", VOUT_X - 0.4, channel_y(VOUT_TRACK) - 0.15, vout_x + 0.4, channel_y(VOUT_TRACK) + 0.15, "VOUT")
via("Via2", VOUT_X, channel_y(VOUT_TRACK), "VOUT")
for y in strips:
    via("Via1", VOUT_X, y, "VOUT")

# List the level shifters and the detector, PMOS above their channel and NMOS below
PERIPHERY_X = 14.0
upper_row, lower_row = [], []
for bit in BITS:
    inb, out, outb = f"{bit}_INB", f"{bit}_V", f"{bit}_VN"
    upper_row += [("load", 0.5, 2, outb, out, "VOUT"), ("load", 0.5, 2, out, outb, "VOUT")]
    default = outb if bit == "TRIM4" else out
    lower_row += [(0.5, 0.45, inb, bit, "VSS"), (4, 0.45, outb, bit, "VSS"),
                  (4, 0.45, out, inb, "VSS"), (1, 0.45, default, "NODIG", "VSS")]
upper_row.append(("load", 0.5, 20, "NODIG", "VDD_DIG", "VOUT"))
upper_row += [("inverter", 1, 0.4, f"{bit}_INB", bit, "VDD_DIG") for bit in BITS]
lower_row.append((1, 0.45, "NODIG", "VDD_DIG", "VSS"))

periphery_top = tree_bottom - 5.5
upper_pins, lower_pins = [], []
x = PERIPHERY_X
groups = {}
for group, w, l, drain, gate, source in upper_row:
    if groups and group not in groups:
        x += 3.5
    pins = mos("p", x, periphery_top - w, w, l, drain, gate, source, "down")
    box("Metal1", x + 0.07, periphery_top, x + 0.23, periphery_top + 1.1, source)
    upper_pins += [(gate, *pins["gate"]), (drain, *pins["drain"])]
    groups.setdefault(group, [x, 0])[1] = pins["right"]
    x = pins["right"] + 1.65
periphery_right = x

# Tie the two wells and join the VDD_DIG well to its track
for group, net in (("load", "VOUT"), ("inverter", "VDD_DIG")):
    x1, x2 = groups[group]
    place("ntap1", x1 - 0.3, periphery_top + 1.0, w=f"{x2 - x1 + 0.6:.2f}u", l="1u")
    box("Metal1", x1 - 0.22, periphery_top + 1.08, x2 + 0.22, periphery_top + 1.92, net)
    box("NWell", x1 - 1.1, periphery_top - 2.4, x2 + 1.1, periphery_top + 2.8)
    box("ThickGateOx", x1 - 1.1, periphery_top - 2.4, x2 + 1.1, periphery_top + 2.8)
box("Metal1", VOUT_X - 0.3, periphery_top + 1.08, groups["load"][0], periphery_top + 1.92, "VOUT")
riser("Metal2", VOUT_X, channel_y(VOUT_TRACK), periphery_top + 1.5, "VOUT")
via("Via1", VOUT_X, periphery_top + 1.5, "VOUT")
digital_x = groups["inverter"][1] + 0.4
box("Metal1", digital_x - 0.5, periphery_top + 1.08, digital_x + 0.3, periphery_top + 1.92, "VDD_DIG")
via("Via1", digital_x, periphery_top + 1.5, "VDD_DIG")
upper_pins.append(("VDD_DIG", digital_x, periphery_top + 1.5))

# Order the periphery's tracks, top to bottom
PERIPHERY_TRACKS = ["VDD_DIG", "NODIG"] + [f"{bit}{suffix}" for bit in BITS for suffix in ("", "_INB", "_V", "_VN")]
periphery_channel = periphery_top - 2.2


def periphery_y(net):
    return periphery_channel - PERIPHERY_TRACKS.index(net) * TRACK


lower_bottom = periphery_y(PERIPHERY_TRACKS[-1]) - 5.3
taken = [x for _, x, _ in upper_pins]
x = PERIPHERY_X
for w, l, drain, gate, source in lower_row:
    while any(abs(x - 0.3 - other) < 0.6 or abs(x + l + 0.53 - other) < 0.6 for other in taken):
        x = round(x + 0.05, 2)
    pins = mos("n", x, lower_bottom, w, l, drain, gate, source, "up")
    box("Metal1", x + 0.07, lower_bottom - 1.1, x + 0.23, lower_bottom, source)
    lower_pins += [(gate, *pins["gate"]), (drain, *pins["drain"])]
    x = pins["right"] + 1.65
lower_right = x
box("ThickGateOx", PERIPHERY_X - 1.0, lower_bottom - 0.6, lower_right, lower_bottom + 5.2)

# Tie the substrate under the NMOS row, and run VSS right to the ring's riser
VSS_X = ring_right + 1.4
place("ptap1", PERIPHERY_X - 1.0, lower_bottom - 2.0, w=f"{lower_right - PERIPHERY_X + 1.0:.2f}u", l="1u")
box("Metal1", PERIPHERY_X - 0.92, lower_bottom - 1.92, VSS_X + 0.3, lower_bottom - 1.08, "VSS")
via("Via1", VSS_X, lower_bottom - 1.5, "VSS")
box("Metal1", ring_right - 0.4, ring_bottom, VSS_X + 0.3, ring_bottom + 0.3, "VSS")
via("Via1", VSS_X, ring_bottom + 0.15, "VSS")
riser("Metal2", VSS_X, lower_bottom - 1.5, ring_bottom + 0.15, "VSS")

# Raise the periphery's pins to their tracks
ends = {}
for net, px, py in upper_pins + lower_pins:
    y = periphery_y(net)
    riser("Metal2", px, py, y, net)
    via("Via2", px, y, net)
    ends.setdefault(net, []).append(px)

# Carry each bit's two gate nets up to its tree level on Metal4
for k, bit in enumerate(BITS):
    for j, suffix in enumerate(("_V", "_VN")):
        net = bit + suffix
        x = 1.0 + 2 * k + j
        ends[net].append(x)
        tree_y, tree_xs = tree_tracks[net]
        via("Via3", x, periphery_y(net), net)
        via("Via3", x, tree_y, net)
        box("Metal4", x - 0.15, periphery_y(net) - 0.15, x + 0.15, tree_y + 0.15, net)
        box("Metal3", min(tree_xs + [x]) - 0.4, tree_y - 0.15, max(tree_xs) + 0.4, tree_y + 0.15, net)
for bit in BITS:
    ends[bit].append(PERIPHERY_X - 3.0)
ends["VDD_DIG"].append(PERIPHERY_X - 3.0)
for net, xs in ends.items():
    y = periphery_y(net)
    box("Metal3", min(xs) - 0.4, y - 0.15, max(xs) + 0.4, y + 0.15, net)

# Hold VFB on the MIM capacitor right of the periphery
CAP_X = max(periphery_right, lower_right) + 8.0
cap_y = periphery_top - 14.0
place("cmim", CAP_X, cap_y, w="5u", l="5u")
stack_x = CAP_X - 4.0
box("Metal3", vfb_x, vfb_y - 0.15, stack_x + 1.0, vfb_y + 0.15, "VFB")
stack(stack_x - 1.0, vfb_y - 1.8, stack_x + 1.0, vfb_y + 0.2, "Metal3", "TopMetal1", "VFB")
box("TopMetal1", stack_x - 1.0, cap_y + 1.5, stack_x + 1.0, vfb_y + 0.2, "VFB")
box("TopMetal1", stack_x - 1.0, cap_y + 1.5, CAP_X + 2.0, cap_y + 3.5, "VFB")
box("Metal5", CAP_X + 1.0, lower_bottom - 1.92, CAP_X + 4.0, cap_y - 0.6, "VSS")
stack(CAP_X + 1.0, lower_bottom - 1.92, CAP_X + 4.0, lower_bottom - 1.08, "Metal1", "Metal5", "VSS")

# Label the ports in the schematic's order
label("Metal3", vout_x, channel_y(VOUT_TRACK), "VOUT")
label("Metal1", VSS_X, lower_bottom - 1.5, "VSS")
label("Metal3", vfb_x, vfb_y, "VFB")
label("Metal3", PERIPHERY_X - 3.0, periphery_y("VDD_DIG"), "VDD_DIG")
for bit in ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM_HALF"]:
    label("Metal3", PERIPHERY_X - 3.0, periphery_y(bit), bit)

# Close gaps under the minimum space between pieces of one net (M1.b, M2.b)
for (name, net), region in nets.items():
    if name in METALS[:5]:
        half = 90 if name == "Metal1" else 105
        merged = region.merged()
        for gap in (merged.sized(half).sized(-half) - merged).each():
            top.shapes(layer[name]).insert(gap)
            region.insert(gap)

# Check that no two nets touch on one layer
for metal in METALS:
    drawn = [(net, region.merged()) for (name, net), region in nets.items() if name == metal]
    for i, (net, region) in enumerate(drawn):
        for other, region_other in drawn[i + 1:]:
            touching = region.interacting(region_other)
            where = touching.bbox().to_dtype(layout.dbu)
            assert touching.is_empty(), f"{net} touches {other} on {metal} at {where}"

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
bbox = top.dbbox()
print(f"ldo_divider: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2, written to {output}")
