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
# A dry pass places nothing and only finds the pins
dry = False


def box(name, x1, y1, x2, y2, net=None):
    if dry:
        return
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
    if dry:
        return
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
    m4.update({(px - 0.6, px + 1.04), (px + 2.18, px + 3.82)})
    return [(top_net, px + 3.0, y - 0.68, -1), (bottom_net, px + 0.22, y - 0.68, -1)]


# Metal4 that a column must keep clear of, as x intervals
m4 = set()


def symmetric(left, centre, right, extra_left=(), extra_right=()):
    # Lay out the left half, the centre and the right half, centred on x = 0. Both halves are
    # listed from the block's edge toward the axis; the right half is laid reversed, and each
    # of its transistors mirrored.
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
    # Integration caps, latch NMOS and the tail in two mirrored halves, the power-up caps at the ends
    symmetric([("cap", "xhnc", "held_n", "VOUT"), ("gap", 2.0),
               ("n", "xcp", 100, 2, 10, "VSS", "drain_p", "VSS"),
               ("n", "xnp", 3, 1, 1, "out_m", "out_p", "drain_p")],
              [("n", "xtail", 0.5, 2, 1, "tail", "clk_h", "VSS")],
              [("cap", "xhc", "held", "VSS"), ("gap", 2.0),
               ("n", "xcn", 100, 2, 10, "VSS", "drain_n", "VSS"),
               ("n", "xnn", 3, 1, 1, "out_p", "out_m", "drain_n"),
               ("n", "xtail", 0.5, 2, 1, "tail", "clk_h", "VSS")]),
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

# Nets of the two halves, p side left of the axis
MIRROR = {"sense_p": "sense_n", "drain_p": "drain_n", "out_m": "out_p", "set_in": "reset_in",
          "held_n": "held", "set_mid": "reset_mid"}


def draw_row(row, y, tracks):
    # Place a row at baseline y; return its pins as (channel, net, x, y), channel 0 below, 1 above.
    # With tracks, a function (channel, net) -> track y, each pin also rises to its track.
    extra_left, sym, extra_right = row
    x = -run_width(sym) / 2
    start = x - run_width(extra_left) - (1.0 if extra_left else 0.0)
    placed, pins = [], []
    for run, x in ((extra_left, start), (sym, x), (extra_right, x + run_width(sym) + 1.0)):
        previous = None
        for entry, mirror in run:
            x += spacing(previous, (entry, mirror))
            previous = (entry, mirror)
            if entry[0] == "gap":
                x += entry[1]
                continue
            pins += cap(entry, x, y) if entry[0] == "cap" else mos(entry, x, y, mirror)
            placed.append((entry, x, x + width_of(entry)))
            x += width_of(entry)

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
        pins.append((bulk, tie_x + 0.5, y - 2.1, -1))
        if kind == "p":
            height = max(height_of(e) for e, a, b in placed if a >= x1 and b <= x2)
            box("NWell", tie_x - 0.8, y - BELOW, x2 + 0.8, y + height + 0.2)

    found = []
    for net, px, py, direction in pins:
        channel = 1 if direction > 0 else 0
        found.append((channel, net, px, py))
        if tracks:
            # A mirrored net's riser runs on to its partner's track where that lies farther,
            # so that the risers of both nets are mirror images of each other
            ty = tracks(channel, net)
            reach = max(ty, tracks(channel, mirror_of.get(net, net)), key=lambda t: direction * t)
            box("Metal2", px - 0.15, py - direction * 0.15, px + 0.15, reach + direction * 0.15, net)
            via("Via2", px, ty, net)
    return found, placed


# Find every row's pins in a dry pass, at baseline 0
dry = True
found = [draw_row(row, 0.0, None)[0] for row in ROWS]
dry = False
ends = {}   # (channel index, net) -> x of its pins; channel 2r below row r, 2r + 1 above it
for r, pins in enumerate(found):
    for channel, net, x, _ in pins:
        ends.setdefault((2 * r + channel, net), []).append(x)
channel_nets = [list(dict.fromkeys(net for (i, net) in ends if i == index))
                for index in range(2 * len(ROWS))]
for index, names in enumerate(channel_nets):
    names.sort(key=lambda net: min(ends[(index, net)]))
mirror_of = dict(MIRROR, **{n: p for p, n in MIRROR.items()})
# Join each net's tracks with Metal4 columns. The two nets of a mirrored pair get columns at
# mirrored places, the p side's left of the axis. The tail's column lies on the axis, and the
# clock and supplies that reach both halves get one column on each side, so that each half sees
# the same; other columns keep away from all of these.
BALANCED = ["tail", "clk_h", "VSS", "VOUT"]


def used(net):
    return [i for i, names in enumerate(channel_nets) if net in names]


columns = {}
OFFSETS = [0.0] + [sign * 0.1 * k for k in range(1, 3000) for sign in (1, -1)]


def free(x, clearance, taken=None):
    return all(x - 0.15 > b + clearance or x + 0.15 < a - clearance for a, b in (taken or m4))


def pins_of(net):
    return sorted(x for i in used(net) for x in ends[(i, net)])


def take(net, xs):
    columns[net] = xs
    m4.update((x - 0.15, x + 0.15) for x in xs)


take("tail", [0.0])
for p_net, n_net in list(MIRROR.items()) + [(net, net) for net in BALANCED[1:]]:
    if len(used(p_net)) < 2 and len(used(n_net)) < 2:
        continue
    xs = pins_of(p_net) + [-x for x in pins_of(n_net)]
    left = [x for x in xs if x < -2.0] or [-2.0]
    middle = round(left[len(left) // 2], 1)
    x = next(middle + o for o in OFFSETS if middle + o < -2.0
             and free(middle + o, 2.0) and free(-(middle + o), 2.0))
    if p_net == n_net:
        take(p_net, [x, -x])
    else:
        take(p_net, [x])
        take(n_net, [-x])
balanced_columns = set(m4)
for net in dict.fromkeys(net for names in channel_nets for net in names):
    if net in columns or len(used(net)) < 2:
        continue
    xs = pins_of(net)
    middle = round(xs[len(xs) // 2], 1)
    take(net, [next(middle + o for o in OFFSETS if free(middle + o, 0.3)
                    and free(middle + o, 2.0, balanced_columns))])
for net, xs in columns.items():
    for i in used(net):
        ends[(i, net)] += xs


# Order each channel's tracks: plain nets next to the row, the balanced ones last, then mirrored
# pairs whose pins cross the axis, each pair on two tracks between shields of VSS, then, past
# another shield, mirrored pairs that stay on their own sides, each pair sharing one track split
# at the axis, and a last shield. A mirrored pair's tracks, and a balanced net's track, span the
# same length on both sides, and a mirrored net's risers run to the farther track of its pair.
SHIELD = "shield"


def spans(index, net):
    xs = ends[(index, net)]
    return min(xs), max(xs)


slots = []   # per channel: list of slots, each a list of nets sharing its y
for index, names in enumerate(channel_nets):
    plain = [[net] for net in names if net not in mirror_of or mirror_of[net] not in names]
    plain.sort(key=lambda slot: slot[0] in BALANCED)
    crossing, split = [], []
    for p_net, n_net in MIRROR.items():
        if p_net in names and n_net in names:
            p_lo, p_hi = spans(index, p_net)
            n_lo, n_hi = spans(index, n_net)
            (split if p_hi < -0.6 and n_lo > 0.6 else crossing).append((p_net, n_net))
    order = list(plain)
    for p_net, n_net in crossing:
        order += [[SHIELD], [p_net], [n_net]]
    if split:
        order += [[SHIELD]] + [[p, n] for p, n in split]
    if crossing or split:
        order.append([SHIELD])
    slots.append(order)
    for p_net, n_net in crossing + split + [(net, net) for net in BALANCED if net in names]:
        p_lo, p_hi = spans(index, p_net)
        n_lo, n_hi = spans(index, n_net)
        lo, hi = min(p_lo, -n_hi), max(p_hi, -n_lo)
        ends[(index, p_net)] += [lo, hi]
        ends[(index, n_net)] += [-hi, -lo]


# Stack the rows: each row's down channel, the row, its up channel
row_y = []
y = 0.0
for r, row in enumerate(ROWS):
    height = max(height_of(e) for e, _ in [item for run in row for item in run] if e[0] != "gap")
    base = y + 0.6 + len(slots[2 * r]) * TRACK + BELOW
    row_y.append(base)
    y = base + height + 0.6 + len(slots[2 * r + 1]) * TRACK
block_top = y
channel_first = []
for r, base in enumerate(row_y):
    height = max(height_of(e) for e, _ in [item for run in ROWS[r] for item in run] if e[0] != "gap")
    channel_first += [(base - BELOW - 0.6 - TRACK / 2, -TRACK), (base + height + 0.6 + TRACK / 2, TRACK)]


def track_y(index, net):
    first, step = channel_first[index]
    return first + next(k for k, slot in enumerate(slots[index]) if net in slot) * step


rows_drawn = []
for r, (row, y) in enumerate(zip(ROWS, row_y)):
    _, placed = draw_row(row, y, lambda channel, net, r=r: track_y(2 * r + channel, net))
    rows_drawn.append(placed)

# Cover every row with thick oxide
xs = [x for placed in rows_drawn for _, x1, x2 in placed for x in (x1, x2)]
box("ThickGateOx", min(xs) - 2.4, row_y[0] - BELOW, max(xs) + 0.8, block_top)

# Draw the columns and the tracks
# Each shield spans the mirrored tracks of its channel and meets both VSS columns
shields = []
for index, order in enumerate(slots):
    width = max([abs(x) for net in channel_nets[index] if net in mirror_of
                 for x in spans(index, net)] + [abs(x) for x in columns["VSS"]])
    first, step = channel_first[index]
    shields += [(first + k * step, width) for k, slot in enumerate(order) if slot == [SHIELD]]
for ty, width in shields:
    box("Metal3", -width - 0.4, ty - 0.15, width + 0.4, ty + 0.15, "VSS")
    for x in columns["VSS"]:
        via("Via3", x, ty, "VSS")

for net, xs in columns.items():
    ys = [track_y(i, net) for i in used(net)] + ([ty for ty, _ in shields] if net == "VSS" else [])
    for x in xs:
        box("Metal4", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15, net)
        for i in used(net):
            via("Via3", x, track_y(i, net), net)
for index, names in enumerate(channel_nets):
    for net in names:
        lo, hi = spans(index, net)
        ty = track_y(index, net)
        box("Metal3", lo - 0.4, ty - 0.15, hi + 0.4, ty + 0.15, net)

# Label the ports in the schematic's order, each on the first track of its net
for port in ["VOUT", "VSS", "VDD_DIG", "CLK", "VTRIM", "CMP"]:
    i = next(i for i, names in enumerate(channel_nets) if port in names)
    label("Metal3", spans(i, port)[0], track_y(i, port), port)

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
