# ldo_core layout

import os
import pya

output = globals().get("output", "build/layout/ldo_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_core")
kit = pya.Library.library_by_name("SG13_dev")
if kit is None:
    raise RuntimeError("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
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


def stack(x1, y1, x2, y2, lowest, highest, net):
    # Fill a rectangle with metal and via arrays from one metal to another
    first, last = METALS.index(lowest), METALS.index(highest)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2, net)
    for index in range(first, last):
        # Arrays of more than three by three need wider via spacing (V1.b1 to V4.b1)
        size, pitch, margin = (0.42, 0.84, 0.45) if VIAS[index] == "TopVia1" else (0.19, 0.5, 0.12)
        columns = int((x2 - x1 - 2 * margin - size) / pitch) + 1
        rows = int((y2 - y1 - 2 * margin - size) / pitch) + 1
        left = (x1 + x2 - (columns - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                box(VIAS[index], left + i * pitch, bottom + j * pitch,
                    left + i * pitch + size, bottom + j * pitch + size)


def place(pcell, x, y, flip=False, **parameters):
    cell = layout.cell(layout.add_pcell_variant(kit, kit.layout().pcell_id(pcell), parameters))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, flip, x, y)))
    return cell


def label(metal, x, y, text):
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


# Place one transistor with its gate bar, drain bar and source bar
def mos(kind, x, w, l, ng, drain, gate, source, row):
    y, flip = row["y"], row["flip"]
    sign = -1 if flip else 1
    finger = w / ng
    pitch = l + 0.38
    # The kit's PCell drops the contacts of a finger off the 10 nm grid
    assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"finger {finger} um is off the 10 nm grid"
    place("pmosHV" if kind == "p" else "nmosHV", x, y, flip,
          w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def local(name, x1, y1, x2, y2, net):
        box(name, x + x1, y + sign * y1, x + x2, y + sign * y2, net)

    gate_end = 0.34 + (ng - 1) * pitch + l
    local("GatPoly", 0.34, finger + 0.1, gate_end, finger + 0.6, None)
    for k in range(ng):
        centre = 0.34 + k * pitch + l / 2
        local("Cont", centre - 0.08, finger + 0.3, centre + 0.08, finger + 0.46, None)
    local("Metal1", 0.34, finger + 0.23, gate_end, finger + 0.53, gate)

    odd = [0.15 + k * pitch for k in range(1, ng + 1, 2)]
    even = [0.15 + k * pitch for k in range(0, ng + 1, 2)]
    for centre in odd:
        local("Metal1", centre - 0.145, 0, centre + 0.145, finger, drain)
        via("Via1", x + centre, y + sign * finger / 2, drain)
    local("Metal2", odd[0] - 0.15, finger / 2 - 0.15, odd[-1] + 0.15, finger / 2 + 0.15, drain)
    for centre in even:
        local("Metal1", centre - 0.08, -0.62, centre + 0.08, 0, source)
    local("Metal1", -0.05, -0.92, max(even[-1] + 0.08, 0.35), -0.62, source)
    via("Via1", x + 0.15, y - sign * 0.77, source)
    via("Via1", x + 0.49, y + sign * (finger + 0.38), gate)

    row["pins"] += [(gate, x + 0.49, y + sign * (finger + 0.38), sign),
                    (drain, x + odd[0], y + sign * finger / 2, sign),
                    (source, x + 0.15, y - sign * 0.77, -sign)]
    row["height"] = max(row["height"], finger + 0.6)
    return 0.68 + ng * pitch - 0.38


# Place a well or substrate tie that rises to its net's track
def tap(kind, x, net, row):
    y, flip = row["y"], row["flip"]
    sign = -1 if flip else 1
    place("ntap1" if kind == "ntap" else "ptap1", x, y if not flip else y - 1, w="1u", l="1u")
    via("Via1", x + 0.5, y + sign * 0.5, net)
    row["pins"].append((net, x + 0.5, y + sign * 0.5, -sign))
    return 1.0


def place_row(row, entries):
    x = row["x"]
    for entry in entries:
        if entry[0] == "gap":
            x += entry[1]
            continue
        if entry[0] in ("ptap", "ntap"):
            width = tap(entry[0], x, entry[1], row)
        else:
            kind, _, w, l, ng, drain, gate, source = entry
            width = mos(kind, x, w, l, ng, drain, gate, source, row)
        row.setdefault("spans", []).append((entry[0], x, x + width))
        x += width + 1.2
    row["right"] = x - 1.2


# List the amplifier's rows, left to right
# Row P: PMOS mirrors of K, the detector's PMOS mirror and leak; sources face channel B
UPPER = [
    ("ntap", "VIN"),
    ("p", "dummy", 4, 2, 1, "VIN", "VIN", "VIN"),
    ("p", "xm5a", 4, 2, 1, "PSRC", "OUT2", "VIN"),
    ("p", "xm3", 4, 2, 1, "OUT1", "OUT1", "VIN"),
    ("p", "xm4", 4, 2, 1, "OUT2", "OUT2", "VIN"),
    ("p", "xm7", 4, 2, 1, "OUT3", "OUT1", "VIN"),
    ("p", "xm5b", 4, 2, 1, "PSRC", "OUT2", "VIN"),
    ("p", "dummy", 4, 2, 1, "VIN", "VIN", "VIN"),
    ("p", "xm5c", 8, 1, 1, "GATE", "PCASC", "PSRC"),
    ("ntap", "VIN"),
    # gate hold beside the cascode
    # xhold, xlm and xlsw are drawn with more fingers than the schematic gives, which keeps every
    # finger within the rows' 8 um. LVS ignores ng.
    ("p", "xhold", 20, 0.5, 4, "GATE", "HOLD", "VIN"),
    ("ntap", "VIN"),
    ("gap", 2.0),
    # detector group, PMOS side
    ("ntap", "VIN"),
    ("p", "xpa", 1, 1, 1, "DDRN", "DDRN", "VIN"),
    ("p", "xpb0", 5, 1, 1, "PDRN", "DDRN", "VIN"),
    ("p", "xpb1", 5, 1, 1, "PDRN", "DDRN", "VIN"),
    ("p", "xdpa", 1, 4, 1, "DREF", "DREF", "VIN"),
    ("p", "xdpb", 1, 4, 1, "DGATE", "DREF", "VIN"),
    ("ntap", "VIN"),
    # slew feedforward, PMOS side, XFD between the halves of its mirror
    ("p", "xfs1", 8, 1, 1, "VB1", "VB1", "VIN"),
    ("p", "xfs2", 8, 1, 1, "VB", "VB", "VB1"),
    ("p", "xfc", 8, 1, 1, "FFD", "VB", "FFG"),
    ("p", "xfp", 24, 1, 3, "PSRC", "FFG", "VIN"),
    ("p", "xfd", 8, 1, 1, "FFG", "FFG", "VIN"),
    ("p", "xfp", 24, 1, 3, "PSRC", "FFG", "VIN"),
    ("ntap", "VIN"),
    # release shunt, PMOS side
    ("gap", 1.0),
    ("p", "xha", 1, 2, 1, "SXA", "OUT2", "VIN"),
    ("p", "xhac", 1, 1, 1, "SX", "PCASC", "SXA"),
    ("p", "xhy", 2, 1, 1, "SY", "SY", "VIN"),
    ("p", "xhq", 3, 1, 1, "SZQ", "SY", "VIN"),
    ("p", "xhqc", 6, 1, 1, "SZ", "PCASC", "SZQ"),
    ("ntap", "VIN"),
    # current limit, PMOS side
    ("p", "xlsp", 2, 1, 1, "LSP", "LSP", "VIN"),
    ("p", "xlsq", 2, 1, 1, "LSQ", "LSP", "VIN"),
    ("p", "xlsqc", 4, 1, 1, "LK", "PCASC", "LSQ"),
    ("ntap", "VIN"),
    ("gap", 5.0),
    ("n", "xleak", 0.5, 48, 1, "DSRC", "NBIAS", "VSS"),
    ("n", "xdref", 0.5, 24, 1, "DREF", "NBIAS", "VSS"),
    ("n", "xfr", 1, 20, 1, "VB", "NBIAS", "VSS"),
    ("n", "xlr", 7.6, 4, 1, "LK", "NBIAS", "VSS"),
]

# Row N, mirrored: NMOS pair, sense mirror, sink mirror and tails; sources face channel B
LOWER = [
    ("n", "dummy", 5, 1, 1, "VSS", "VSS", "VSS"),
    ("n", "xm1", 5, 1, 1, "OUT1", "VREF", "TAIL"),
    ("n", "xm2", 5, 1, 1, "OUT2", "VFB", "TAIL"),
    ("n", "xm2", 5, 1, 1, "OUT2", "VFB", "TAIL"),
    ("n", "xm1", 5, 1, 1, "OUT1", "VREF", "TAIL"),
    ("n", "xm1", 5, 1, 1, "OUT1", "VREF", "TAIL"),
    ("n", "xm2", 5, 1, 1, "OUT2", "VFB", "TAIL"),
    ("n", "xm2", 5, 1, 1, "OUT2", "VFB", "TAIL"),
    ("n", "xm1", 5, 1, 1, "OUT1", "VREF", "TAIL"),
    ("n", "dummy", 5, 1, 1, "VSS", "VSS", "VSS"),
    ("n", "dummy", 4, 1, 1, "VSS", "VSS", "VSS"),
    ("n", "xsd", 16, 1, 4, "ISNS", "ISNS", "VSS"),
    ("n", "xst", 4, 1, 1, "TAIL", "ISNS", "VSS"),
    ("n", "xsd", 16, 1, 4, "ISNS", "ISNS", "VSS"),
    ("n", "dummy", 4, 1, 1, "VSS", "VSS", "VSS"),
    ("n", "xln", 2, 2, 1, "LSP", "ISNS", "VSS"),
    ("n", "dummy", 4, 2, 1, "VSS", "VSS", "VSS"),
    ("n", "xm6a", 4, 2, 1, "NSRC", "OUT3", "VSS"),
    ("n", "xm8", 4, 2, 1, "OUT3", "OUT3", "VSS"),
    ("n", "xm6b", 4, 2, 1, "NSRC", "OUT3", "VSS"),
    ("n", "dummy", 4, 2, 1, "VSS", "VSS", "VSS"),
    ("n", "xm6c", 8, 1, 1, "GATE", "NCASC", "NSRC"),
    # The limit's devices on OUT2 and OUT3 sit here, since longer tracks on those two nodes
    # lower the amplifier's inner poles.
    ("n", "xlmc", 12, 1, 2, "OUT2", "NCASC", "LMC"),
    ("n", "xle", 6.75, 0.45, 1, "OUT3", "OUT3", "LSW"),
    ("gap", 2.0),
    # fixed tail and detector group, NMOS side
    ("n", "xtail", 1.2, 4, 1, "TAIL", "NBIAS", "VSS"),
    ("n", "xclamp", 1, 4, 1, "DSRC", "DSRC", "VSS"),
    ("n", "xdet", 4, 1, 1, "DDRN", "DGATE", "DSRC"),
    ("n", "xrdet", 4, 1, 1, "DGATE", "DGATE", "RSRC"),
    ("n", "xrclamp", 1, 4, 1, "RSRC", "RSRC", "VSS"),
    ("n", "xna", 4, 1, 1, "PDRN", "PDRN", "VSS"),
    ("n", "xnb", 4, 1, 1, "TAIL", "PDRN", "VSS"),
    ("gap", 2.0),
    # slew feedforward, NMOS side, XFN between the halves of its mirror
    ("n", "xfq", 12, 1, 3, "NSRC", "FFD", "VSS"),
    ("n", "xfn", 4, 1, 1, "FFD", "FFD", "VSS"),
    ("n", "xfq", 12, 1, 3, "NSRC", "FFD", "VSS"),
    ("gap", 2.0),
    # release shunt, NMOS side, the shunt itself last
    ("n", "xhb", 2, 2, 1, "SX", "OUT3", "VSS"),
    ("n", "xhd", 1, 1, 1, "SX", "SX", "VSS"),
    ("n", "xhm", 20, 1, 4, "SYM", "SX", "VSS"),
    ("n", "xhmc", 20, 1, 4, "SY", "NCASC", "SYM"),
    ("n", "xhoff", 1, 4, 1, "SZ", "NBIAS", "VSS"),
    ("n", "xhbl", 0.5, 12, 1, "SYM", "NBIAS", "VSS"),
    ("n", "xhn", 2, 0.5, 1, "SZ", "SZ", "VSS"),
    ("n", "xhs", 200, 0.5, 40, "VOUT", "SZ", "VSS"),
    ("gap", 2.0),
    # current limit, NMOS side
    ("n", "xld", 1, 4, 1, "LK", "LK", "VSS"),
    ("n", "xlm", 16, 4, 2, "LMC", "LK", "VSS"),
    ("n", "xlk", 2, 1, 1, "LK", "VOUT", "VSS"),
    ("n", "xlsw", 20, 0.5, 4, "LSW", "LK", "VSS"),
]

# Order the Metal3 tracks of each channel, bottom to top
CHANNEL_C = ["GATE", "ISNS", "VIN", "DSRC", "VSS", "TAIL", "NSRC", "OUT1", "OUT2", "VREF", "VFB",
             "NBIAS", "OUT3", "NCASC", "DDRN", "PDRN", "DGATE", "RSRC", "FFD", "FFG", "VB", "SX",
             "SY", "SZ", "SYM", "VOUT", "LSP", "LK", "LMC", "LSW"]
CHANNEL_B = ["DSRC", "NSRC", "TAIL", "VSS", "PSRC", "RSRC", "VIN", "VB1", "FFG", "SXA", "SZQ",
             "SYM", "LSQ", "LMC", "LSW"]
CHANNEL_A = ["VIN", "OUT1", "OUT2", "OUT3", "GATE", "PSRC", "PCASC", "DDRN", "PDRN", "DSRC", "NBIAS",
             "DREF", "DGATE", "VB1", "VB", "FFD", "FFG", "SX", "SY", "SZ",
             "SXA", "SZQ", "LSP", "LSQ", "LK", "HOLD"]
TRACK = 1.0

channel_c_bottom = 0.0
channel_c_top = channel_c_bottom + len(CHANNEL_C) * TRACK
lower = {"x": 2.0, "y": channel_c_top + 9.5, "flip": True, "pins": [], "height": 0}
place_row(lower, LOWER)
channel_b_bottom = lower["y"] + 3.2
channel_b_top = channel_b_bottom + len(CHANNEL_B) * TRACK
upper = {"x": 2.0, "y": channel_b_top + 3.2, "flip": False, "pins": [], "height": 0}
place_row(upper, UPPER)
channel_a_bottom = upper["y"] + 9.5
channel_a_top = channel_a_bottom + len(CHANNEL_A) * TRACK


def track_y(channel, bottom, net):
    return bottom + (channel.index(net) + 0.5) * TRACK


# Tie the substrate along each run of NMOS, so that no N+ lies far from a tie (LU.b)
for row in (lower, upper):
    runs = [(x1, x2) for kind, x1, x2 in row["spans"] if kind == "n"]
    sign = -1 if row["flip"] else 1
    x1, x2 = min(x for x, _ in runs) - 1.8, max(x for _, x in runs)
    centre = row["y"] - sign * 2.1
    place("ptap1", x1, centre - 0.5, w=f"{x2 - x1:.2f}u", l="1u")
    via("Via1", x1 + 0.5, centre, "VSS")
    row["pins"].append(("VSS", x1 + 0.5, centre, -sign))

# Cover the rows with well and thick oxide
box("ThickGateOx", lower["x"] - 0.8, lower["y"] + 3.0, lower["right"] + 0.8,
    lower["y"] - lower["height"] - 0.8)
box("ThickGateOx", upper["x"] - 0.8, upper["y"] - 3.0, upper["right"] + 0.8,
    upper["y"] + upper["height"] + 0.8)
pmos_right = max(x2 for kind, x1, x2 in upper["spans"] if kind in ("p", "ntap"))
box("NWell", upper["x"] - 0.8, upper["y"] - 1.4, pmos_right + 0.8, upper["y"] + upper["height"] + 0.8)

# Raise each pin to its track on Metal2
ends = {}
for row, above, below in ((lower, (CHANNEL_B, channel_b_bottom), (CHANNEL_C, channel_c_bottom)),
                          (upper, (CHANNEL_A, channel_a_bottom), (CHANNEL_B, channel_b_bottom))):
    for net, x, y, direction in row["pins"]:
        channel, bottom = above if direction > 0 else below
        y_track = track_y(channel, bottom, net)
        box("Metal2", x - 0.15, y - direction * 0.15, x + 0.15, y_track + direction * 0.15, net)
        via("Via2", x, y_track, net)
        ends.setdefault((id(channel), net), []).append(x)

# Draw the pass device: 50 units in five rows, the sense unit central, dummies at row ends
PASS_X = 68.0
PASS_PITCH = 2.86
PASS_ROW = 5.0
pass_top = channel_c_bottom - 3.0
pass_bottom = pass_top - 5 * PASS_ROW + 1.0
units = {"unit": 0, "sense": 0, "dummy": 0}
right_edge = PASS_X + 12 * PASS_PITCH + 3.9
for r in range(5):
    y = pass_bottom + r * PASS_ROW
    count = 13 if r == 2 else 12
    start = PASS_X + (0 if r == 2 else PASS_PITCH / 2)
    for c in range(count):
        x = start + c * PASS_PITCH
        role = "dummy" if c in (0, count - 1) else ("sense" if (r, c) == (2, 6) else "unit")
        units[role] += 1
        place("pmosHV", x, y, w="4u", l="0.4u", ng=2)
        for centre in (0.15, 1.71) if role != "dummy" else (0.15, 0.93, 1.71):
            box("Metal1", x + centre - 0.08, y - 0.6, x + centre + 0.08, y, "VIN")
        if role == "dummy":
            box("GatPoly", x + 0.34, y - 1.4, x + 1.52, y - 0.9)
            for centre in (0.54, 1.32):
                box("GatPoly", x + centre - 0.2, y - 0.9, x + centre + 0.2, y - 0.18)
                box("Cont", x + centre - 0.08, y - 1.23, x + centre + 0.08, y - 1.07)
            continue
        box("GatPoly", x + 0.34, y + 2.1, x + 1.52, y + 2.6)
        for centre in (0.54, 1.32):
            box("Cont", x + centre - 0.08, y + 2.3, x + centre + 0.08, y + 2.46)
        box("Metal1", x + 0.8, y, x + 1.06, y + 2.0, "ISNS" if role == "sense" else "VOUT")
        if role == "sense":
            via("Via1", x + 0.93, y + 0.25, "ISNS")
            box("Metal2", x + 0.73, y - 0.2, x + 1.13, y + 0.4, "ISNS")
            via("Via2", x + 0.93, y + 0.1, "ISNS")
            box("Metal3", x + 0.73, y - 0.1, x + 1.13, y + 0.3, "ISNS")
            via("Via3", x + 0.93, y + 0.1, "ISNS")
            sense_x = x + 0.93
            sense_y = y
        else:
            via("Via1", x + 0.93, y + 1.0, "VOUT")
    last = start + (count - 1) * PASS_PITCH
    place("ntap1", last + 2.9, y + 0.5, w="1u", l="1u")
    box("Metal1", last + 2.98, y - 1.6, last + 3.82, y + 1.47, "VIN")
    # Draw the row rails: gate and VIN on Metal1, VOUT on Metal2
    box("Metal1", PASS_X - 1.2, y + 2.23, last - PASS_PITCH + 1.52, y + 2.53, "GATE")
    box("Metal1", start - 0.2, y - 1.6, right_edge + 3.6, y - 0.6, "VIN")
    box("Metal2", PASS_X - 4.0, y + 0.7, last - PASS_PITCH + 1.13, y + 1.3, "VOUT")
    stack(PASS_X - 4.0, y + 0.7, PASS_X - 1.5, y + 1.3, "Metal2", "Metal3", "VOUT")
    stack(right_edge + 1.1, y - 1.6, right_edge + 3.6, y - 0.6, "Metal1", "Metal3", "VIN")
assert units == {"unit": 50, "sense": 1, "dummy": 10}, units

# Tie the well along the top and bottom, so that every unit lies within 20 um of a tie (LU.a)
tie_width = f"{right_edge - PASS_X - 0.2:.2f}u"
place("ntap1", PASS_X + 0.2, pass_bottom - 3.0, w=tie_width, l="1u")
box("Metal1", PASS_X + 0.28, pass_bottom - 2.82, right_edge - 0.08, pass_bottom - 1.6, "VIN")
place("ntap1", PASS_X + 0.2, pass_top - 0.5, w=tie_width, l="1u")
box("Metal1", PASS_X + 0.28, pass_top - 0.32, right_edge + 3.6, pass_top + 0.32, "VIN")
stack(right_edge + 1.1, pass_top - 0.32, right_edge + 3.6, pass_top + 0.32, "Metal1", "Metal3", "VIN")
box("NWell", PASS_X - 0.8, pass_bottom - 3.7, right_edge + 0.8, pass_top + 1.2)
box("ThickGateOx", PASS_X - 0.8, pass_bottom - 3.5, right_edge + 0.6, pass_top + 0.9)

# Strap the pass device: gate on the left, VOUT beside it, VIN on the right
box("Metal1", PASS_X - 1.2, pass_bottom + 2.23, PASS_X - 0.7, pass_top - 0.47, "GATE")
gate_x = PASS_X - 0.95
stack(gate_x - 0.3, pass_top - 1.5, gate_x + 0.3, pass_top - 0.47, "Metal1", "Metal4", "GATE")
vin_x = right_edge + 2.35
box("Metal3", right_edge + 1.1, pass_bottom - 1.6, right_edge + 3.6, pass_top + 0.32, "VIN")
stack(right_edge + 1.1, pass_top - 1.2, right_edge + 3.6, pass_top, "Metal3", "Metal4", "VIN")
# Raise VOUT from the top of its strap for the release shunt's drain
vout_x = PASS_X - 3.0
stack(PASS_X - 4.0, pass_top - 1.2, PASS_X - 2.0, pass_top, "Metal3", "Metal4", "VOUT")
for net, x, y in (("GATE", gate_x, pass_top - 1.5), ("ISNS", sense_x, sense_y - 0.1),
                  ("VIN", vin_x, pass_top - 1.2), ("VOUT", vout_x, pass_top - 1.2)):
    y_track = track_y(CHANNEL_C, channel_c_bottom, net)
    half = 1.0 if net == "VIN" else 0.25
    box("Metal4", x - half, y, x + half, y_track + 0.25, net)
    via("Via3", x, y_track, net)
    ends.setdefault((id(CHANNEL_C), net), []).append(x)

# Draw the Miller network: Cm's top plate to R_Z, its bottom plate to VOUT
caps_top = channel_c_bottom - 3.0
place("cmim", 0.0, caps_top - 58.3, w="57.7u", l="57.7u")
miller_bottom = caps_top - 58.3
rz_x = 59.7
rz_y = caps_top - 54.37
place("rppd", rz_x, rz_y, w="1u", l="57u", b=0)
via("Via1", rz_x + 0.5, rz_y + 57.28, "GATE")
y_track = track_y(CHANNEL_C, channel_c_bottom, "GATE")
box("Metal2", rz_x + 0.35, rz_y + 57.13, rz_x + 0.65, y_track + 0.15, "GATE")
via("Via2", rz_x + 0.5, y_track, "GATE")
ends[(id(CHANNEL_C), "GATE")].append(rz_x + 0.5)
stack(rz_x - 0.3, caps_top - 57.5, rz_x + 2.7, rz_y - 0.13, "Metal1", "TopMetal1", "MILLER")
box("TopMetal1", 50.0, caps_top - 57.5, rz_x + 2.7, caps_top - 54.5, "MILLER")


# Draw the detector's coupling capacitor: top plate VOUT, bottom plate DSRC
CC_X = 70.0
cc_top = pass_bottom - 4.0
place("cmim", CC_X, cc_top - 37.1, w="36.5u", l="36.5u")
y_track = track_y(CHANNEL_C, channel_c_bottom, "DSRC")
box("Metal5", CC_X + 33.0, cc_top - 1.0, CC_X + 36.0, y_track + 0.4, "DSRC")
stack(CC_X + 33.0, y_track - 0.4, CC_X + 36.0, y_track + 0.4, "Metal4", "Metal5", "DSRC")
ends.setdefault((id(CHANNEL_C), "DSRC"), []).extend([CC_X + 33.0, CC_X + 36.0])
cc_bottom = cc_top - 37.7
vout_y = cc_bottom - 1.5
box("TopMetal1", CC_X + 10.0, cc_top - 36.0, CC_X + 14.0, vout_y + 0.1, "VOUT")
stack(CC_X + 10.0, vout_y - 3.0, CC_X + 14.0, vout_y + 0.1, "Metal4", "TopMetal1", "VOUT")

# Draw the slew feedforward's capacitors right of the pass device
ff_top = channel_c_bottom - 6.0
BOOT_X = right_edge + 5.0
CFF_X = BOOT_X + 14.0
place("cmim", BOOT_X, ff_top - 10.0, w="10u", l="10u")
place("cmim", CFF_X, ff_top - 26.0, w="26u", l="26u")

# Join the bootstrap capacitor's bottom plate to the VIN strap on Metal5
stack(right_edge + 1.1, ff_top - 8.0, right_edge + 3.6, ff_top - 2.0, "Metal3", "Metal5", "VIN")
box("Metal5", right_edge + 1.1, ff_top - 8.0, BOOT_X + 1.0, ff_top - 2.0, "VIN")


# Bring a top plate out above its bottom plate and down to Metal4
def top_plate_tab(x, net):
    box("TopMetal1", x - 1.25, ff_top - 2.0, x + 1.25, ff_top + 3.4, net)
    stack(x - 1.25, ff_top + 1.6, x + 1.25, ff_top + 3.4, "Metal4", "TopMetal1", net)
    return ff_top + 1.6


# Raise the plates to channel C: FFG and VB by their columns, VSS by its own riser
plate_risers = {"VB": (BOOT_X + 5.0, top_plate_tab(BOOT_X + 5.0, "VB")),
                "FFG": (CFF_X + 13.0, top_plate_tab(CFF_X + 13.0, "FFG"))}
box("Metal5", CFF_X + 26.0, ff_top - 3.0, CFF_X + 29.6, ff_top - 1.0, "VSS")
stack(CFF_X + 27.6, ff_top - 3.0, CFF_X + 29.6, ff_top - 1.0, "Metal4", "Metal5", "VSS")
plate_risers["VSS"] = (CFF_X + 28.6, ff_top - 3.0)
for net, (x, y) in plate_risers.items():
    y_track = track_y(CHANNEL_C, channel_c_bottom, net)
    box("Metal4", x - 0.25, y, x + 0.25, y_track + 0.25, net)
    ends.setdefault((id(CHANNEL_C), net), []).append(x)
via("Via3", plate_risers["VSS"][0], track_y(CHANNEL_C, channel_c_bottom, "VSS"), "VSS")

# Run the VOUT bus under the capacitors to the pass device's strap
box("Metal4", 5.0, vout_y - 3.0, CC_X + 14.0, vout_y, "VOUT")
box("Metal5", 5.0, vout_y - 3.0, 53.0, miller_bottom + 0.1, "VOUT")
stack(5.0, vout_y - 3.0, 53.0, vout_y, "Metal4", "Metal5", "VOUT")
box("Metal3", PASS_X - 4.0, vout_y - 3.0, PASS_X - 1.5, pass_top, "VOUT")
stack(PASS_X - 4.0, vout_y - 3.0, PASS_X - 1.5, vout_y, "Metal3", "Metal4", "VOUT")

# Draw the minimum load right of Cff: five rppd segments in series, VSS at the top
# LVS merges the series segments into the schematic's one resistor of 233 um.
RMIN_X = CFF_X + 32.0
RMIN_PITCH = 1.5
RMIN_SEGMENT = 46.6
rmin_bottom = ff_top - 54.0
rmin_nets = ["VSS", "RMIN1", "RMIN2", "RMIN3", "RMIN4", "VOUT"]
for k in range(5):
    x = RMIN_X + k * RMIN_PITCH
    place("rppd", x, rmin_bottom, w="0.5u", l=f"{RMIN_SEGMENT}u", b=0)
    lower_net, upper_net = rmin_nets[k + 1 - k % 2], rmin_nets[k + k % 2]
    box("Metal1", x + 0.02, rmin_bottom - 0.43, x + 0.48, rmin_bottom - 0.13, lower_net)
    box("Metal1", x + 0.02, rmin_bottom + RMIN_SEGMENT + 0.13, x + 0.48, rmin_bottom + RMIN_SEGMENT + 0.43,
        upper_net)

# Join the segments' heads alternately at the bottom and the top
for k in range(4):
    x = RMIN_X + k * RMIN_PITCH
    y = rmin_bottom - 0.43 if k % 2 == 0 else rmin_bottom + RMIN_SEGMENT + 0.13
    box("Metal1", x + 0.02, y, x + RMIN_PITCH + 0.48, y + 0.3, rmin_nets[k + 1])

# Take the top head to the VSS tab of Cff's bottom plate, the bottom head to the VOUT bus
rmin_top = rmin_bottom + RMIN_SEGMENT + 0.13
box("Metal1", RMIN_X + 0.02, rmin_top, RMIN_X + 0.62, rmin_top + 0.9, "VSS")
stack(RMIN_X + 0.02, rmin_top + 0.3, RMIN_X + 0.62, rmin_top + 0.9, "Metal1", "Metal4", "VSS")
box("Metal4", CFF_X + 27.6, ff_top - 3.0, RMIN_X + 0.62, ff_top - 1.0, "VSS")
box("Metal4", RMIN_X + 0.02, rmin_top + 0.3, RMIN_X + 0.62, ff_top - 1.0, "VSS")
rmin_end = RMIN_X + 4 * RMIN_PITCH
box("Metal1", rmin_end - 0.12, rmin_bottom - 1.03, rmin_end + 0.48, rmin_bottom - 0.13, "VOUT")
stack(rmin_end - 0.12, rmin_bottom - 1.03, rmin_end + 0.48, rmin_bottom - 0.43, "Metal1", "Metal4", "VOUT")
box("Metal4", rmin_end - 0.12, vout_y - 3.0, rmin_end + 0.48, rmin_bottom - 0.43, "VOUT")
box("Metal4", CC_X + 14.0, vout_y - 3.0, rmin_end + 0.48, vout_y, "VOUT")

# Draw the limit's reference resistor right of the minimum load, both heads at the top
# LVS merges the fourteen series segments into the schematic's one resistor of 630 um.
LRES_X = RMIN_X + 9.0
LRES_SEGMENT = 45.0
lres_nets = ["LK"] + [f"LRES{k}" for k in range(1, 14)] + ["VSS"]
for k in range(14):
    x = LRES_X + k * RMIN_PITCH
    place("rppd", x, rmin_bottom, w="0.5u", l=f"{LRES_SEGMENT}u", b=0)
    lower_net, upper_net = lres_nets[k + 1 - k % 2], lres_nets[k + k % 2]
    box("Metal1", x + 0.02, rmin_bottom - 0.43, x + 0.48, rmin_bottom - 0.13, lower_net)
    box("Metal1", x + 0.02, rmin_bottom + LRES_SEGMENT + 0.13, x + 0.48,
        rmin_bottom + LRES_SEGMENT + 0.43, upper_net)
for k in range(13):
    x = LRES_X + k * RMIN_PITCH
    y = rmin_bottom - 0.43 if k % 2 == 0 else rmin_bottom + LRES_SEGMENT + 0.13
    box("Metal1", x + 0.02, y, x + RMIN_PITCH + 0.48, y + 0.3, lres_nets[k + 1])

# Raise both heads on Metal4 to their tracks in channel C
lres_top = rmin_bottom + LRES_SEGMENT + 0.13
lres_risers = {"LK": LRES_X + 0.18, "VSS": LRES_X + 13 * RMIN_PITCH + 0.32}
for net, x in lres_risers.items():
    box("Metal1", x - 0.3, lres_top, x + 0.3, lres_top + 0.9, net)
    stack(x - 0.3, lres_top + 0.3, x + 0.3, lres_top + 0.9, "Metal1", "Metal4", net)
    y_track = track_y(CHANNEL_C, channel_c_bottom, net)
    box("Metal4", x - 0.3, lres_top + 0.3, x + 0.3, y_track + 0.3, net)
    via("Via3", x, y_track, net)
    ends.setdefault((id(CHANNEL_C), net), []).append(x)

# Draw the tracks, and Metal4 columns for nets in more than one channel
channels = ((CHANNEL_A, channel_a_bottom), (CHANNEL_B, channel_b_bottom),
            (CHANNEL_C, channel_c_bottom))
shared = [net for net in dict.fromkeys(CHANNEL_A + CHANNEL_B + CHANNEL_C)
          if sum(net in channel for channel, _ in channels) > 1]

# Put each column near its pins to keep the amplifier's inner nets short. GATE and VIN
# continue the pass device's own verticals, and DSRC, FFG and VB land on their capacitors' tabs.
# No column may fall on the VSS riser of Cff's bottom plate.
columns = {"GATE": gate_x, "VIN": vin_x, "DSRC": CC_X + 34.5,
           "VB": plate_risers["VB"][0], "FFG": plate_risers["FFG"][0]}
taken = list(columns.values()) + [plate_risers["VSS"][0], vout_x] + list(lres_risers.values())
middle = {}
for net in shared:
    xs = sorted(x for (_, name), pins in ends.items() if name == net for x in pins)
    middle[net] = round(xs[len(xs) // 2], 1)
for net in sorted((net for net in shared if net not in columns), key=middle.get):
    offsets = [0.0] + [sign * 0.1 * k for k in range(1, 1000) for sign in (1, -1)]
    columns[net] = next(middle[net] + offset for offset in offsets
                        if all(abs(middle[net] + offset - x) >= 1.2 for x in taken))
    taken.append(columns[net])
for channel, bottom in channels:
    for net in channel:
        xs = ends.get((id(channel), net), [])
        assert xs, f"track {net} has no pin"
        y_track = track_y(channel, bottom, net)
        left = min(xs + [columns.get(net, min(xs))]) - 0.4
        right = max(xs + [columns.get(net, max(xs))]) + 0.4
        box("Metal3", left, y_track - 0.25, right, y_track + 0.25, net)
        if net in columns:
            via("Via3", columns[net], y_track, net)
for net, x in columns.items():
    ys = [track_y(channel, bottom, net) for channel, bottom in channels if net in channel]
    box("Metal4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25, net)

# Label the ports in the schematic's order
def track_start(channel, bottom, net):
    return min(ends[(id(channel), net)]), track_y(channel, bottom, net)


label("Metal3", vin_x, pass_bottom, "VIN")
label("Metal3", *track_start(CHANNEL_B, channel_b_bottom, "VSS"), "VSS")
label("Metal3", *track_start(CHANNEL_C, channel_c_bottom, "VREF"), "VREF")
label("Metal3", *track_start(CHANNEL_C, channel_c_bottom, "VFB"), "VFB")
label("Metal4", 10.0, vout_y - 1.5, "VOUT")
label("Metal3", *track_start(CHANNEL_C, channel_c_bottom, "NBIAS"), "NBIAS")
label("Metal3", *track_start(CHANNEL_C, channel_c_bottom, "NCASC"), "NCASC")
label("Metal3", *track_start(CHANNEL_A, channel_a_bottom, "PCASC"), "PCASC")
label("Metal3", *track_start(CHANNEL_A, channel_a_bottom, "HOLD"), "HOLD")

# Close gaps under the minimum space between pieces of one net, such as two risers that meet
# one track from both sides (M1.b, M2.b)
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
print(f"ldo_core: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2, written to {output}")
