# ldo_comparator layout: rows of the kit's PCells, each row with its own channels of tracks

import os
import pya

output = globals().get("output", "build/layout/ldo_comparator.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_comparator")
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


def place(pcell, x, y, mirror=False, **parameters):
    # mirror turns the PCell about its origin's vertical axis
    cell = layout.cell(layout.add_pcell_variant(kit, kit.layout().pcell_id(pcell), parameters))
    trans = pya.DTrans(2, True, x, y) if mirror else pya.DTrans(0, False, x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def label(metal, x, y, text):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(text, x, y))


def pitch_of(entry):
    return entry[3] + 0.38


def width_of(entry):
    if entry[0] == "cap":
        return 7.2
    return 0.3 + entry[4] * pitch_of(entry)


def height_of(entry):
    return 9.2 if entry[0] == "cap" else entry[2] / entry[4] + 0.6


# A transistor, gate bar on top with its pin left of the first finger, drains up, sources down.
# Mirrored, the pin lies right of the last finger. Pins are (net, x, y, +1 up or -1 down).
def mos(entry, x0, y, mirror):
    kind, _, w, l, ng, drain, gate, source = entry[:8]
    finger, pitch, width = w / ng, pitch_of(entry), width_of(entry)
    # The kit's PCell drops the contacts of a finger off the 10 nm grid
    assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"finger {finger} um is off the grid"
    origin, sx = (x0 + width, -1) if mirror else (x0, 1)
    place("pmosHV" if kind == "p" else "nmosHV", origin, y, mirror,
          w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def local(name, u1, v1, u2, v2, net):
        box(name, origin + sx * u1, y + v1, origin + sx * u2, y + v2, net)

    gate_end = 0.34 + (ng - 1) * pitch + l
    local("GatPoly", -0.6, finger + 0.1, gate_end, finger + 0.6, None)
    for centre in [-0.35] + [0.34 + k * pitch + l / 2 for k in range(ng)]:
        local("Cont", centre - 0.08, finger + 0.3, centre + 0.08, finger + 0.46, None)
    local("Metal1", -0.55, finger + 0.23, gate_end, finger + 0.53, gate)
    via("Via1", origin - sx * 0.35, y + finger + 0.38, gate)
    pins = [(gate, origin - sx * 0.35, y + finger + 0.38, 1)]

    odd = [0.15 + k * pitch for k in range(1, ng + 1, 2)]
    even = [0.15 + k * pitch for k in range(0, ng + 1, 2)]
    if drain == source:
        even = sorted(even + odd)
    else:
        for centre in odd:
            local("Metal1", centre - 0.145, 0, centre + 0.145, finger, drain)
            via("Via1", origin + sx * centre, y + finger / 2, drain)
        if len(odd) > 1:
            local("Metal2", odd[0] - 0.15, finger / 2 - 0.15, odd[-1] + 0.15, finger / 2 + 0.15, drain)
        pins.append((drain, origin + sx * odd[0], y + finger / 2, 1))
    for centre in even:
        local("Metal1", centre - 0.08, -0.62, centre + 0.08, 0, source)
    local("Metal1", -0.05, -0.92, max(even[-1] + 0.08, 0.35), -0.62, source)
    via("Via1", origin + sx * 0.15, y - 0.77, source)
    pins.append((source, origin + sx * 0.15, y - 0.77, -1))
    return pins


# A cap_cmim with both plates brought down to Metal2 below it: bottom plate left, top plate right
def cap(entry, x0, y):
    _, _, top_net, bottom_net = entry
    px = x0 + 0.6
    place("cmim", px, y + 2.6, w="6u", l="6u")
    box("TopMetal1", px + 2.18, y - 1.6, px + 3.82, y + 3.6, top_net)
    stack(px + 2.18, y - 1.6, px + 3.82, y + 0.24, "Metal2", "TopMetal1", top_net)
    box("Metal5", px - 0.6, y - 1.6, px + 1.04, y + 2.0, bottom_net)
    stack(px - 0.6, y - 1.6, px + 1.04, y + 0.24, "Metal2", "Metal5", bottom_net)
    m4.extend([(px - 0.6, px + 1.04), (px + 2.18, px + 3.82)])
    return [(top_net, px + 3.0, y - 0.68, -1), (bottom_net, px + 0.22, y - 0.68, -1)]


# Metal4 that a column must keep clear of, as x intervals
m4 = []


def symmetric(left, centre, right, extra_left=(), extra_right=()):
    # Lay out the left half, the centre and the mirror of the right half, centred on x = 0.
    # Each half is written outward from the axis's far side: right is given as left's mirror.
    sym = [(e, False) for e in left] + [(e, False) for e in centre] + \
          [(e, e[0] in ("n", "p")) for e in reversed(right)]
    return [(e, False) for e in extra_left], sym, [(e, False) for e in extra_right]


def spacing(previous, current):
    # Two gate pins face each other where a mirrored device precedes a plain one
    if previous is None or previous[0][0] == "gap" or current[0][0] == "gap":
        return 0.0
    return 1.8 if previous[1] and not current[1] else 1.0


def run_width(run):
    total, previous = 0.0, None
    for item in run:
        total += spacing(previous, item) + (item[0][1] if item[0][0] == "gap" else width_of(item[0]))
        previous = item
    return total


# Entries: (kind, name, w, l, ng, drain, gate, source[, bulk]), ("gap", um) or ("cap", name, top, bottom)
FILTER_CAP = [("n", "xfcp", 140, 5, 8, "VSS", "sense_p", "VSS")], [], \
             [("n", "xfcn", 140, 5, 8, "VSS", "sense_n", "VSS")]

A = ("n", "xip", 24, 1, 2, "drain_p", "sense_p", "tail")
B = ("n", "xin", 24, 1, 2, "drain_n", "sense_n", "tail")
D = ("n", "dummy", 24, 1, 2, "VSS", "VSS", "VSS")

# Bottom to top
ROWS = [
    # The filters' 9 pF gate capacitors, three rows of 140 um each side
    symmetric(*FILTER_CAP),
    symmetric(*FILTER_CAP),
    symmetric(*FILTER_CAP),
    # The input pair, common centroid ABBAABBA in units of two fingers, a dummy at each end
    symmetric([], [D, A, B, B, A, A, B, B, A, D], []),
    # Integration caps, latch NMOS and the tail on the axis, the power-up caps at the ends
    symmetric([("cap", "xhnc", "held_n", "VOUT"), ("gap", 2.0),
               ("n", "xcp", 100, 2, 10, "VSS", "drain_p", "VSS"),
               ("n", "xnp", 3, 1, 1, "out_m", "out_p", "drain_p")],
              [("n", "xtail", 1, 2, 1, "tail", "clk_h", "VSS")],
              [("cap", "xhc", "held", "VSS"), ("gap", 2.0),
               ("n", "xcn", 100, 2, 10, "VSS", "drain_n", "VSS"),
               ("n", "xnn", 3, 1, 1, "out_p", "out_m", "drain_n")]),
    # PMOS: the filters' resistors in wells of their own, the NOR pull-ups, the output
    # inverters, the latch and the reset devices; then the clock shifter and the output driver
    symmetric([("p", "xfrp", 3, 1, 1, "sense_p", "VSS", "VOUT", "VOUT"), ("gap", 5.4),
               ("p", "xsp2", 2, 0.4, 1, "held_n", "held", "set_mid"),
               ("p", "xsp1", 2, 0.4, 1, "set_mid", "set_in", "VOUT"),
               ("p", "ximp", 1, 0.4, 1, "set_in", "out_m", "VOUT"),
               ("p", "xpp", 2, 1, 1, "out_m", "out_p", "VOUT"),
               ("p", "xrp1", 1, 0.4, 1, "out_m", "clk_h", "VOUT"),
               ("p", "xrp3", 1, 0.4, 1, "drain_p", "clk_h", "VOUT")],
              [],
              [("p", "xfrn", 3, 1, 1, "sense_n", "VSS", "VTRIM", "VTRIM"), ("gap", 5.4),
               ("p", "xsp4", 2, 0.4, 1, "held", "held_n", "reset_mid"),
               ("p", "xsp3", 2, 0.4, 1, "reset_mid", "reset_in", "VOUT"),
               ("p", "xipp", 1, 0.4, 1, "reset_in", "out_p", "VOUT"),
               ("p", "xpn", 2, 1, 1, "out_p", "out_m", "VOUT"),
               ("p", "xrp2", 1, 0.4, 1, "out_p", "clk_h", "VOUT"),
               ("p", "xrp4", 1, 0.4, 1, "drain_n", "clk_h", "VOUT")],
              extra_right=[("gap", 5.4),
                           ("p", "xlp1", 0.5, 0.8, 1, "shift_a", "shift_b", "VOUT"),
                           ("p", "xlp2", 0.5, 0.8, 1, "shift_b", "shift_a", "VOUT"),
                           ("p", "xldp", 2, 0.4, 1, "shift_load", "shift_a", "VOUT"),
                           ("p", "xb1p", 2, 0.4, 1, "clk_hn", "shift_b", "VOUT"),
                           ("p", "xb2p", 3, 0.4, 1, "clk_h", "clk_hn", "VOUT"),
                           ("gap", 5.4),
                           ("p", "xcip", 2, 0.4, 1, "clk_n", "CLK", "VDD_DIG", "VDD_DIG"),
                           ("p", "xop", 2, 0.4, 1, "CMP", "held_n", "VDD_DIG", "VDD_DIG")]),
    # NMOS: the NOR pull-downs and the output inverters; then the clock and the output driver
    symmetric([("n", "xsn2", 0.5, 0.45, 1, "held_n", "held", "VSS"),
               ("n", "xsn1", 0.5, 0.45, 1, "held_n", "set_in", "VSS"),
               ("n", "ximn", 0.5, 0.45, 1, "set_in", "out_m", "VSS")],
              [],
              [("n", "xsn4", 0.5, 0.45, 1, "held", "held_n", "VSS"),
               ("n", "xsn3", 0.5, 0.45, 1, "held", "reset_in", "VSS"),
               ("n", "xipn", 0.5, 0.45, 1, "reset_in", "out_p", "VSS")],
              extra_right=[("gap", 2.0),
                           ("n", "xcin", 1, 0.45, 1, "clk_n", "CLK", "VSS"),
                           ("n", "xln1", 2, 0.45, 1, "shift_a", "CLK", "VSS"),
                           ("n", "xln2", 2, 0.45, 1, "shift_b", "clk_n", "VSS"),
                           ("n", "xldn", 1, 0.45, 1, "shift_load", "shift_a", "VSS"),
                           ("n", "xb1n", 1, 0.45, 1, "clk_hn", "shift_b", "VSS"),
                           ("n", "xb2n", 1.5, 0.45, 1, "clk_h", "clk_hn", "VSS"),
                           ("n", "xon", 1, 0.45, 1, "CMP", "held_n", "VSS")]),
]

TRACK = 0.7
BELOW = 3.3   # from a row's baseline to the bottom of its tie and well


def row_nets(row):
    up, down = [], []
    for entry, _ in [item for run in row for item in run]:
        if entry[0] in ("n", "p"):
            _, _, _, _, _, drain, gate, source = entry[:8]
            up += [gate] + ([drain] if drain != source else [])
            down.append(source)
            down.append(entry[8] if len(entry) > 8 else ("VOUT" if entry[0] == "p" else "VSS"))
        elif entry[0] == "cap":
            down += [entry[2], entry[3]]
    return list(dict.fromkeys(up)), list(dict.fromkeys(down))


# Stack the rows: each row's down channel, the row, its up channel
channels = []   # (nets, y of the first track, step)
row_y = []
y = 0.0
for row in ROWS:
    up, down = row_nets(row)
    height = max(height_of(e) for e, _ in [item for run in row for item in run] if e[0] != "gap")
    base = y + 0.6 + len(down) * TRACK + BELOW
    channels.append((down, base - BELOW - 0.6 - TRACK / 2, -TRACK))
    channels.append((up, base + height + 0.6 + TRACK / 2, TRACK))
    row_y.append(base)
    y = base + height + 0.6 + len(up) * TRACK
block_top = y


def track_y(index, net):
    nets_in, first, step = channels[index]
    return first + nets_in.index(net) * step


ends = {}   # (channel index, net) -> x of its pins
rows_drawn = []
for r, (row, y) in enumerate(zip(ROWS, row_y)):
    extra_left, sym, extra_right = row
    x = -run_width(sym) / 2
    start = x - run_width(extra_left) - (1.0 if extra_left else 0.0)
    placed = []
    for run, x in ((extra_left, start), (sym, x), (extra_right, x + run_width(sym) + 1.0)):
        previous = None
        for entry, mirror in run:
            x += spacing(previous, (entry, mirror))
            previous = (entry, mirror)
            if entry[0] == "gap":
                x += entry[1]
                continue
            pins = cap(entry, x, y) if entry[0] == "cap" else mos(entry, x, y, mirror)
            placed.append((entry, x, x + width_of(entry)))
            for net, px, py, direction in pins:
                index = 2 * r + (1 if direction > 0 else 0)
                ty = track_y(index, net)
                box("Metal2", px - 0.15, py - direction * 0.15, px + 0.15, ty + direction * 0.15, net)
                via("Via2", px, ty, net)
                ends.setdefault((index, net), []).append(px)
            x += width_of(entry)
    rows_drawn.append(placed)

    # Tie the substrate under the NMOS, and each well under its PMOS group
    groups = []
    for entry, x1, x2 in placed:
        if entry[0] not in ("n", "p"):
            continue
        bulk = entry[8] if len(entry) > 8 else ("VOUT" if entry[0] == "p" else "VSS")
        key = (entry[0], bulk)
        if groups and groups[-1][0] == key and (entry[0] == "n" or x1 - groups[-1][2] < 4.0):
            groups[-1][2] = x2
        else:
            groups.append([key, x1, x2])
    for (kind, bulk), x1, x2 in groups:
        tie_x = x1 - 1.4
        place("ntap1" if kind == "p" else "ptap1", tie_x, y - 2.6, w=f"{x2 - tie_x:.2f}u", l="1u")
        via("Via1", tie_x + 0.5, y - 2.1, bulk)
        ty = track_y(2 * r, bulk)
        box("Metal2", tie_x + 0.35, y - 1.95, tie_x + 0.65, ty - 0.15, bulk)
        via("Via2", tie_x + 0.5, ty, bulk)
        ends.setdefault((2 * r, bulk), []).append(tie_x + 0.5)
        if kind == "p":
            height = max(height_of(e) for e, a, b in placed if a >= x1 and b <= x2)
            box("NWell", tie_x - 0.8, y - BELOW, x2 + 0.8, y + height + 0.2)

# Cover every row with thick oxide
xs = [x for placed in rows_drawn for _, x1, x2 in placed for x in (x1, x2)]
box("ThickGateOx", min(xs) - 2.4, row_y[0] - BELOW, max(xs) + 0.8, block_top)

# Join each net's tracks with a Metal4 column near the middle of its pins
columns = {}
for net in dict.fromkeys(net for nets_in, _, _ in channels for net in nets_in):
    used = [i for i, (nets_in, _, _) in enumerate(channels) if net in nets_in]
    if len(used) < 2:
        continue
    xs = sorted(x for i in used for x in ends[(i, net)])
    middle = round(xs[len(xs) // 2], 1)
    offsets = [0.0] + [sign * 0.1 * k for k in range(1, 2000) for sign in (1, -1)]
    columns[net] = next(middle + o for o in offsets
                        if all(middle + o - 0.15 > b + 0.3 or middle + o + 0.15 < a - 0.3
                               for a, b in m4))
    m4.append((columns[net] - 0.15, columns[net] + 0.15))
    ys = [track_y(i, net) for i in used]
    box("Metal4", columns[net] - 0.15, min(ys) - 0.15, columns[net] + 0.15, max(ys) + 0.15, net)
    for i in used:
        via("Via3", columns[net], track_y(i, net), net)
        ends[(i, net)].append(columns[net])

# Draw the tracks
for i, (nets_in, _, _) in enumerate(channels):
    for net in nets_in:
        xs = ends[(i, net)]
        ty = track_y(i, net)
        box("Metal3", min(xs) - 0.4, ty - 0.15, max(xs) + 0.4, ty + 0.15, net)

# Label the ports in the schematic's order, each on the first track of its net
for port in ["VOUT", "VSS", "VDD_DIG", "CLK", "VTRIM", "CMP"]:
    i = next(i for i, (nets_in, _, _) in enumerate(channels) if port in nets_in)
    label("Metal3", min(ends[(i, port)]), track_y(i, port), port)

# Close gaps under the minimum space between pieces of one net (M1.b, M2.b)
for (name, net), region in nets.items():
    if name in METALS[:5]:
        half = 90 if name == "Metal1" else 105
        merged = region.merged()
        for gap in (merged.sized(half).sized(-half) - merged).each():
            top.shapes(layer[name]).insert(gap)
            region.insert(gap)

# Check that no two nets touch or come closer than the minimum space on one layer
for metal in METALS:
    space = {"Metal1": 0.18, "TopMetal1": 1.64}.get(metal, 0.21)
    drawn = [(net, region.merged()) for (name, net), region in nets.items() if name == metal]
    for i, (net, region) in enumerate(drawn):
        grown = region.sized(round(space / layout.dbu) - 1)
        for other, region_other in drawn[i + 1:]:
            touching = grown.interacting(region_other)
            where = (grown & region_other).bbox().to_dtype(layout.dbu)
            assert touching.is_empty(), f"{net} is too near {other} on {metal} at {where}"

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
bbox = top.dbbox()
print(f"ldo_comparator: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2, "
      f"written to {output}")
