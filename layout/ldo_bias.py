# ldo_bias layout

import os
import pya

output = globals().get("output", "build/layout/ldo_bias.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_bias")
kit = pya.Library.library_by_name("SG13_dev")
if kit is None:
    raise RuntimeError("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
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
# The gate's via sits over the first source column, clear of the drain's riser, so that
# fingers of 0.4 and 0.45 um still leave the Metal2 space between the two.
def mos(kind, x, w, l, ng, drain, gate, source, row):
    y, flip = row["y"], row["flip"]
    sign = -1 if flip else 1
    finger = w / ng
    pitch = l + 0.38
    # The kit's PCell drops the contacts of a finger off the 10 nm grid
    assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"finger {finger} um is off the 10 nm grid"
    odd = [0.15 + k * pitch for k in range(1, ng + 1, 2)]
    even = [0.15 + k * pitch for k in range(0, ng + 1, 2)]
    row["pins"] += [(gate, x + 0.15, y + sign * (finger + 0.38), sign),
                    (drain, x + odd[0], y + sign * finger / 2, sign),
                    (source, x + 0.15, y - sign * 0.77, -sign)]
    if not row["draw"]:
        return 0.68 + ng * pitch - 0.38
    place("pmosHV" if kind == "p" else "nmosHV", x, y, flip, w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def local(name, x1, y1, x2, y2, net):
        box(name, x + x1, y + sign * y1, x + x2, y + sign * y2, net)

    gate_end = 0.34 + (ng - 1) * pitch + l
    local("GatPoly", 0.34, finger + 0.1, gate_end, finger + 0.6, None)
    for k in range(ng):
        centre = 0.34 + k * pitch + l / 2
        local("Cont", centre - 0.08, finger + 0.3, centre + 0.08, finger + 0.46, None)
    local("Metal1", 0.0, finger + 0.23, gate_end, finger + 0.53, gate)

    for centre in odd:
        local("Metal1", centre - 0.145, 0, centre + 0.145, finger, drain)
        via("Via1", x + centre, y + sign * finger / 2, drain)
    local("Metal2", odd[0] - 0.15, finger / 2 - 0.15, odd[-1] + 0.15, finger / 2 + 0.15, drain)
    for centre in even:
        local("Metal1", centre - 0.08, -0.62, centre + 0.08, 0, source)
    local("Metal1", -0.05, -0.92, max(even[-1] + 0.08, 0.35), -0.62, source)
    via("Via1", x + 0.15, y - sign * 0.77, source)
    via("Via1", x + 0.15, y + sign * (finger + 0.38), gate)
    return 0.68 + ng * pitch - 0.38


# Place a row of devices, left to right, in groups that each share one well or the substrate
# Without drawing, the row only lists its pins, whose places along the row set the tracks.
def place_row(row, groups, draw):
    row.update(pins=[], groups=[], draw=draw)
    sign = -1 if row["flip"] else 1
    x = row["x"]
    for body, entries in groups:
        start = x
        row["pins"].append((body, start - 1.1, row["y"] - sign * 2.1, -sign))
        for kind, _, w, l, ng, drain, gate, source in entries:
            x += mos(kind, x, w, l, ng, drain, gate, source, row) + row["space"]
        row["groups"].append((body, start, x - row["space"]))
        x += row["well_space"]
    row["right"] = x - row["well_space"]


# Tie each group's well or the substrate with one strip beside its sources
def tie_groups(row):
    sign = -1 if row["flip"] else 1
    centre = row["y"] - sign * 2.1
    for body, x1, x2 in row["groups"]:
        x1 -= 1.6
        place("ptap1" if row["flip"] else "ntap1", x1, centre - 0.5, w=f"{x2 - x1:.2f}u", l="1u")
        via("Via1", x1 + 0.5, centre, body)
        if not row["flip"]:
            box("NWell", x1 - 0.8, centre - 1.2, x2 + 0.8, row["y"] + row["height"] + 0.8)
    box("ThickGateOx", row["x"] - 2.6, centre - sign * 1.4, row["right"] + 0.8,
        row["y"] + sign * (row["height"] + 0.8))


# Draw a string of rppd segments in series, both heads at the top, and return its heads
def resistor(x, bottom, total, count, head, tail):
    assert count % 2 == 0, "an odd count would put one head at the bottom"
    segment = round(total / count, 2)
    lengths = [segment] * (count - 1) + [round(total - segment * (count - 1), 2)]
    inner = [f"{head}_{tail}_{k}" for k in range(1, count)]
    ends = [head] + inner + [tail]
    for k, length in enumerate(lengths):
        place("rppd", x + k * PITCH_R, bottom, w="0.5u", l=f"{length:g}u", b=0)
        left, right = x + k * PITCH_R + 0.02, x + k * PITCH_R + 0.48
        box("Metal1", left, bottom + length + 0.13, right, bottom + length + 0.43, ends[k + k % 2])
        box("Metal1", left, bottom - 0.43, right, bottom - 0.13, ends[k + 1 - k % 2])
    for k in range(count - 1):
        y = bottom - 0.43 if k % 2 == 0 else bottom + lengths[k] + 0.13
        box("Metal1", x + k * PITCH_R + 0.02, y, x + (k + 1) * PITCH_R + 0.48, y + 0.3, ends[k + 1])
    return [(head, x + 0.25, bottom + lengths[0] + 0.13),
            (tail, x + (count - 1) * PITCH_R + 0.25, bottom + lengths[-1] + 0.13)]


# Draw a dummy segment, shorted by Metal1 along its body
def dummy_resistor(x, bottom, length):
    place("rppd", x, bottom, w="0.5u", l=f"{length:g}u", b=0)
    box("Metal1", x + 0.02, bottom - 0.43, x + 0.48, bottom + length + 0.43, "VSS")
    return [("VSS", x + 0.25, bottom + length + 0.13)]


# Raise a resistor head on Metal4 to its track in channel C
def head_riser(net, x, y):
    box("Metal1", x - 0.3, y, x + 0.3, y + 0.9, net)
    stack(x - 0.3, y + 0.3, x + 0.3, y + 0.9, "Metal1", "Metal4", net)
    risers.append((net, x, y + 0.3))


# Draw a MIM capacitor, its top plate out above it and its bottom plate out to the right
def capacitor(x, size, top_net, bottom_net):
    place("cmim", x, caps_top - size, w=f"{size:g}u", l=f"{size:g}u")
    centre = x + size / 2
    box("TopMetal1", centre - 1.25, caps_top - 2.0, centre + 1.25, caps_top + 3.4, top_net)
    stack(centre - 1.25, caps_top + 1.6, centre + 1.25, caps_top + 3.4, "Metal4", "TopMetal1", top_net)
    risers.append((top_net, centre, caps_top + 1.6))
    box("Metal5", x + size - 1.0, caps_top - 3.0, x + size + 3.6, caps_top - 1.0, bottom_net)
    stack(x + size + 1.6, caps_top - 3.0, x + size + 3.6, caps_top - 1.0, "Metal4", "Metal5", bottom_net)
    risers.append((bottom_net, x + size + 2.6, caps_top - 3.0))
    return x + size + 5.6


# List the PMOS row in its wells, left to right
# The mirror's units are drawn as halves of 4 um, so that MP1 to MP5 share one centroid.
MIRROR_P = ["dummy", "xmp4a", "xmp5", "xmp1", "xmp3", "xmp2", "xmp4a",
            "xmp4b", "xmp2", "xmp3", "xmp1", "xmp5", "xmp4b", "dummy"]
MIRROR_DRAIN = {"dummy": "VIN", "xmp1": "NGATE", "xmp2": "PGATE", "xmp3": "PMID", "xmp4a": "NSHIFT",
                "xmp4b": "NSHIFT", "xmp5": "NSINK"}
UPPER = [
    ("VIN", [("p", name, 4, 4, 1, MIRROR_DRAIN[name], "VIN" if name == "dummy" else "PGATE", "VIN")
             for name in MIRROR_P] + [
        ("p", "xmpc3", 8, 2, 1, "NBIAS", "PCASC", "PMID"),
        ("p", "xmpr", 1, 4, 1, "PREPLICA", "PREPLICA", "VIN"),
        # xpgh is drawn as four fingers of 5 um, within the row's height. LVS ignores ng.
        ("p", "xpgh", 20, 0.5, 4, "PGATE", "HOLD", "VIN"),
        ("p", "xlatchup", 0.5, 2, 1, "LATCHU", "HOLDB", "VIN"),
        ("p", "xlatchbup", 0.5, 2, 1, "LATCHBU", "HOLD", "VIN"),
        ("p", "xholdup", 2, 0.5, 1, "HOLD", "HOLDB", "VIN"),
        ("p", "xholddown", 2, 0.5, 1, "VREF", "LATCH", "HOLD"),
        ("p", "xholdbup", 2, 0.5, 1, "HOLDB", "HOLD", "VIN"),
        ("p", "xholdbdown", 2, 0.5, 1, "VREF", "LATCHB", "HOLDB"),
    ]),
    # cascodes of the latch, each in a well on its own source
    ("LATCHU", [("p", "xlatchcasc", 1, 0.5, 1, "LATCH", "VREF", "LATCHU")]),
    ("LATCHBU", [("p", "xlatchbcasc", 1, 0.5, 1, "LATCHB", "VREF", "LATCHBU")]),
    ("VDD_DIG", [("p", "xpdinvp", 1, 0.4, 1, "PDB_DIG", "PD", "VDD_DIG")]),
    ("VREF", [("p", "xnodigp", 0.5, 20, 1, "NODIG", "VDD_DIG", "VREF")]),
]

# List the NMOS row, mirrored: MN1 at the centre of the MN2 array, then the rest
MIRROR_N = ["dummy", "xmn2a", "xmn2b", "xmn2c", "xmn2d", "xmn1",
            "xmn2e", "xmn2f", "xmn2g", "xmn2h", "dummy"]
MIRROR_TERMINALS = {"dummy": ("VSS", "VSS", "VSS"), "xmn1": ("NGATE", "NGATE", "VSS")}
LOWER = [
    ("VSS", [("n", name, 10, 2, 1, *MIRROR_TERMINALS.get(name, ("NDRAIN", "NGATE", "NSOURCE")))
             for name in MIRROR_N] + [
        ("n", "xmnc2", 10, 2, 1, "PGATE", "NCASC", "NDRAIN"),
        ("n", "xmst", 10, 1, 2, "PGATE", "PSHIFT", "NSHIFT"),
        ("n", "xmnb", 2, 4, 1, "NBIAS", "NBIAS", "VSS"),
        ("n", "xnbh", 1, 0.5, 1, "NBIAS", "SLEEP", "VSS"),
        ("n", "xmnsa", 2, 4, 1, "PSHIFT", "NSINK", "VSS"),
        ("n", "xmnd", 2, 4, 1, "NSINK", "NSINK", "VSS"),
        ("n", "xmnsb", 2, 4, 1, "PSHIFT", "NSINK", "VSS"),
        ("n", "xmnr", 1, 5, 1, "NREPLICA", "NREPLICA", "NRSOURCE"),
        ("n", "xmnrc", 20, 0.5, 4, "NRSOURCE", "NODIG", "VSS"),
        ("n", "xmnrd", 20, 0.5, 4, "NRSOURCE", "PDB_DIG", "VSS"),
        ("n", "xkickd", 0.5, 20, 1, "KICK", "KICK", "VSS"),
        ("n", "xkickr", 0.5, 1, 1, "KICK", "PD", "VSS"),
        ("n", "xkickc", 2, 0.5, 1, "PGATE", "VREF", "KICKMID"),
        ("n", "xkick", 1, 4, 1, "KICKMID", "KICK", "VSS"),
        ("n", "xpdinvn", 0.5, 0.45, 1, "PDB_DIG", "PD", "VSS"),
        ("n", "xnodign", 1, 0.45, 1, "NODIG", "VDD_DIG", "VSS"),
        ("n", "xset", 4, 0.45, 1, "RUN", "PD", "SETMID"),
        ("n", "xsetdig", 4, 0.45, 1, "SETMID", "VDD_DIG", "VSS"),
        ("n", "xreset", 4, 0.45, 1, "SLEEP", "PDB_DIG", "VSS"),
        ("n", "xnodig", 4, 0.45, 1, "SLEEP", "NODIG", "VSS"),
        ("n", "xsetc", 2, 0.5, 1, "LATCH", "VREF", "RUN"),
        ("n", "xresetc", 2, 0.5, 1, "LATCHB", "VREF", "SLEEP"),
    ]),
]

TRACK = 0.8
PITCH_R = 1.35


def tallest(groups):
    fingers = [entry[2] / entry[4] for _, entries in groups for entry in entries]
    return max(fingers) + 0.6


# Set the rows' heights before placing them
lower = {"x": 4.0, "y": 0.0, "flip": True, "space": 1.2, "well_space": 3.6, "height": tallest(LOWER)}
upper = {"x": 4.0, "y": 0.0, "flip": False, "space": 1.2, "well_space": 3.6, "height": tallest(UPPER)}

# Draw the resistors below channel C: the NCASC string, RS between dummies, the PCASC string
risers = []
res_bottom = 0.0
x = 4.0
heads = dummy_resistor(x, res_bottom, 39.17)
x += PITCH_R
heads += resistor(x, res_bottom, 940, 24, "NSHIFT", "NCASC")
x += 24 * PITCH_R
heads += resistor(x, res_bottom, 500, 14, "NCASC", "NREPLICA")
x += 14 * PITCH_R
heads += dummy_resistor(x, res_bottom, 40.5)
x += PITCH_R
heads += resistor(x, res_bottom, 243, 6, "NSOURCE", "VSS")
x += 6 * PITCH_R
heads += dummy_resistor(x, res_bottom, 40.5)
x += PITCH_R
heads += resistor(x, res_bottom, 340, 10, "PREPLICA", "PCASC")
x += 10 * PITCH_R
heads += resistor(x, res_bottom, 290, 8, "PCASC", "PSHIFT")
x += 8 * PITCH_R
heads += dummy_resistor(x, res_bottom, 36.25)
res_right = x + 0.5
for net, head_x, head_y in heads:
    head_riser(net, head_x, head_y)
res_top = max(y for _, _, y in heads) + 0.9

# Draw the capacitors right of the resistors, top plates first as in the schematic
caps_top = res_top - 3.0
x = res_right + 4.0
for size, top_net, bottom_net in ((16, "HOLD", "VIN"), (11.5, "PDB_DIG", "KICK"),
                                  (6, "LATCHB", "VSS"), (6, "HOLDB", "VREF")):
    x = capacitor(x, size, top_net, bottom_net)


# List the pins that reach each channel, from the rows' places along x
def reach(pins, above, below):
    return [(above if direction > 0 else below, net, x) for net, x, _, direction in pins]


place_row(lower, LOWER, draw=False)
place_row(upper, UPPER, draw=False)
ends = {}
for channel, net, x in (reach(lower["pins"], "B", "C") + reach(upper["pins"], "A", "B") +
                        [("C", net, x) for net, x, _ in risers]):
    ends.setdefault((channel, net), []).append(x)

# Join nets that reach more than one channel by Metal4 columns near their pins
counts = {}
for channel, net in ends:
    counts[net] = counts.get(net, 0) + 1
taken = [x for _, x, _ in risers]
columns = {}
for net in sorted((net for net, count in counts.items() if count > 1),
                  key=lambda net: -sum(len(xs) for (_, name), xs in ends.items() if name == net)):
    xs = sorted(x for (_, name), pins in ends.items() if name == net for x in pins)
    middle = round(xs[len(xs) // 2], 1)
    offsets = [0.0] + [sign * 0.1 * k for k in range(1, 2000) for sign in (1, -1)]
    columns[net] = next(middle + offset for offset in offsets
                        if all(abs(middle + offset - x) >= 1.2 for x in taken))
    taken.append(columns[net])


# Share tracks between nets whose spans leave 1 um between them, widest span first
def pack(channel, names, first=0):
    spans = {net: (min(ends[(channel, net)] + [columns.get(net, 1e9)]) - 0.4,
                   max(ends[(channel, net)] + [columns.get(net, -1e9)]) + 0.4) for net in names}
    tracks = []
    for net in sorted(names, key=lambda net: spans[net][0] - spans[net][1]):
        left, right = spans[net]
        index = next((k for k, used in enumerate(tracks)
                      if all(right + 1.0 < a or left > b + 1.0 for a, b in used)), len(tracks))
        if index == len(tracks):
            tracks.append([])
        tracks[index].append((left, right))
        placed[(channel, net)] = (first + index, left, right)
    return first + len(tracks)


# Channel B takes the NMOS sources below the PMOS sources, so that no riser from one row
# crosses a riser from the other
placed = {}
lower_sources = {net for channel, net, _ in reach(lower["pins"], "B", "C") if channel == "B"}
upper_sources = {net for channel, net, _ in reach(upper["pins"], "A", "B") if channel == "B"}
assert not lower_sources & upper_sources, f"{lower_sources & upper_sources} leave both rows' sources"
size = {"C": pack("C", [net for channel, net in ends if channel == "C"]),
        "B": pack("B", sorted(upper_sources), pack("B", sorted(lower_sources))),
        "A": pack("A", [net for channel, net in ends if channel == "A"])}

# Stack channel C, the NMOS row, channel B, the PMOS row and channel A
bottoms = {"C": max(res_top, caps_top + 3.4) + 0.6}
lower["y"] = bottoms["C"] + size["C"] * TRACK + lower["height"] + 1.0
place_row(lower, LOWER, draw=True)
tie_groups(lower)
bottoms["B"] = lower["y"] + 3.2
upper["y"] = bottoms["B"] + size["B"] * TRACK + 3.6
place_row(upper, UPPER, draw=True)
tie_groups(upper)
bottoms["A"] = upper["y"] + upper["height"] + 1.0


def track_y(channel, net):
    return bottoms[channel] + (placed[(channel, net)][0] + 0.5) * TRACK


# Raise each pin to its track on Metal2
for row, above, below in ((lower, "B", "C"), (upper, "A", "B")):
    for net, x, y, direction in row["pins"]:
        y_track = track_y(above if direction > 0 else below, net)
        box("Metal2", x - 0.15, y - direction * 0.15, x + 0.15, y_track + direction * 0.15, net)
        via("Via2", x, y_track, net)

# Raise the resistor heads and capacitor plates on Metal4
for net, x, y in risers:
    y_track = track_y("C", net)
    box("Metal4", x - 0.25, y, x + 0.25, y_track + 0.25, net)
    via("Via3", x, y_track, net)

# Draw the tracks and the columns
for (channel, net), (_, left, right) in placed.items():
    y_track = track_y(channel, net)
    box("Metal3", left, y_track - 0.2, right, y_track + 0.2, net)
    if net in columns:
        via("Via3", columns[net], y_track, net)
for net, x in columns.items():
    ys = [track_y(channel, name) for channel, name in placed if name == net]
    box("Metal4", x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25, net)

# Label the ports in the schematic's order
for port in ["VIN", "VSS", "NBIAS", "NCASC", "PCASC", "PD", "VDD_DIG", "VREF", "HOLD"]:
    channel = next(channel for channel in "CBA" if (channel, port) in placed)
    label("Metal3", min(ends[(channel, port)]), track_y(channel, port), port)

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
print(f"ldo_bias: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2, written to {output}")
