# ldo macro layout

import os
import pya

output = globals().get("output", "build/layout/ldo.gds")
leaves = globals().get("leaves", os.path.dirname(output) or ".")
lef = globals().get("lef", os.path.splitext(output)[0] + ".lef")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Via size, pad on the metal above, and that metal's spacing, in um
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PAD = {"Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.62, "TopMetal1": 1.9, "TopMetal2": 2.0}
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
           "TopMetal1": 1.64, "TopMetal2": 2.0}
ENCLOSURE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.1, "TopVia2": 0.5}
VIA_SPACING = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}
WIRE = 2.0

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("ldo")


def um(value):
    return int(round(value / layout.dbu))


def dbox(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


# Read every leaf into the macro, renaming cells that two leaves share
def read_leaf(name):
    path = os.path.join(leaves, f"{name}.gds")
    if not os.path.exists(path):
        raise RuntimeError(f"no leaf layout {path}; draw the blocks first")
    before = {cell.cell_index() for cell in layout.each_cell()}
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    layout.read(path, options)
    added = [cell for cell in layout.each_cell() if cell.cell_index() not in before and cell.is_top()]
    found = [cell for cell in added if cell.name.startswith(name)]
    if len(found) != 1:
        raise RuntimeError(f"{path} gave top cells {[cell.name for cell in added]}, expected one {name}")
    return found[0]


BLOCKS = ["ldo_cout", "ldo_core", "ldo_comparator", "ldo_bias", "ldo_divider"]
cells = {name: read_leaf(name) for name in BLOCKS}


# Place the rows: the capacitor, then the core and the comparator, then the bias and the divider
CHANNEL_A = 40.0
CHANNEL_B = 52.0
GAP = 24.0
origin = {}


def put(name, x, y):
    box = cells[name].dbbox()
    origin[name] = (x - box.left, y - box.bottom)
    top.insert(pya.DCellInstArray(cells[name].cell_index(), pya.DTrans(x - box.left, y - box.bottom)))
    return pya.DBox(x, y, x + box.width(), y + box.height())


frame = {}
frame["ldo_cout"] = put("ldo_cout", 0.0, 0.0)
row_b = frame["ldo_cout"].top + CHANNEL_A
frame["ldo_core"] = put("ldo_core", 0.0, row_b)
frame["ldo_comparator"] = put("ldo_comparator", frame["ldo_core"].right + GAP, row_b)
row_c = max(frame["ldo_core"].top, frame["ldo_comparator"].top) + CHANNEL_B
frame["ldo_bias"] = put("ldo_bias", 0.0, row_c)
frame["ldo_divider"] = put("ldo_divider", frame["ldo_bias"].right + GAP, row_c)
width = max(box.right for box in frame.values())
height = max(box.top for box in frame.values())


# Find each leaf's ports from its labels
def ports(name):
    cell = cells[name]
    dx, dy = origin[name]
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        metal = next((m for m in METALS if LAYERS[m][0] == info.layer), None)
        for shape in cell.shapes(index).each():
            if shape.is_text() and metal:
                found[shape.text.string] = (metal, shape.text.x * layout.dbu + dx, shape.text.y * layout.dbu + dy)
    return found


leaf_ports = {name: ports(name) for name in BLOCKS}


# Hold every drawn shape of the leaves, per layer, to keep the macro's pads clear of them
def leaf_region(metal):
    region = pya.Region(top.begin_shapes_rec(layer[metal]))
    return region.merged()


obstacles = {metal: leaf_region(metal) for metal in METALS}
drawn = {}


def draw(metal, box, net):
    top.shapes(layer[metal]).insert(box)
    drawn.setdefault((metal, net), pya.Region()).insert(box)


def square(x, y, size):
    return dbox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


cuts = {via: pya.Region(top.begin_shapes_rec(layer[via])).merged() for via in VIAS}


def own_shapes(metal, x, y):
    """The port's shape and every shape above it that the leaf's vias join to it."""
    own = {metal: obstacles[metal].interacting(pya.Region(square(x, y, 0.01)))}
    first = METALS.index(metal)
    for lower, upper, via in zip(METALS[first:], METALS[first + 1:], VIAS[first:]):
        joined = cuts[via].interacting(own[lower])
        own[upper] = obstacles[upper].interacting(joined) if not joined.is_empty() else pya.Region()
    return own


def stack_fits(metal, x, y, own):
    # Pads from the port's metal up must clear every leaf shape, or lie wholly on the port's own
    # net, since a pad beside its own net's shape leaves a notch. Vias clear the leaf's vias.
    first = METALS.index(metal)
    landing = square(x, y, VIA_SIZE[VIAS[first]] + 2 * ENCLOSURE[VIAS[first]])
    if pya.Region(landing).inside(own[metal]).is_empty():
        return False
    for via in VIAS[first:]:
        keep = square(x, y, VIA_SIZE[via]).enlarged(um(VIA_SPACING[via]) - 1, um(VIA_SPACING[via]) - 1)
        if not cuts[via].interacting(pya.Region(keep)).is_empty():
            return False
    for upper in METALS[first + 1:]:
        if upper == "TopMetal2":
            break
        pad = pya.Region(square(x, y, PAD[upper]))
        keep = square(x, y, PAD[upper]).enlarged(um(SPACING[upper]) - 1, um(SPACING[upper]) - 1)
        near = obstacles[upper].interacting(pya.Region(keep))
        if near.is_empty():
            continue
        if (near - own[upper]).is_empty() and not pad.inside(own[upper]).is_empty():
            continue
        return False
    return True


def tap(block, port, net, near=None):
    """A via stack from a leaf's port up to TopMetal2, at the free spot of its shape nearest near."""
    label_metal, x, y = leaf_ports[block][port]
    own = own_shapes(label_metal, x, y)
    if own[label_metal].is_empty():
        raise RuntimeError(f"{block} port {port} has no {label_metal} shape under its label")
    target = near or (x, y)

    # Sample the port's own shapes on every metal every 0.25 um, and along the middle of a
    # narrow one, since a stack may start higher up on a column that the leaf already joins
    def spots(low, high):
        if high - low < 2.0:
            return [round((low + high) / 2, 3)]
        return [low + 0.25 * k for k in range(int((high - low) / 0.25) + 1)]

    candidates = []
    for level, region in own.items():
        if level == "TopMetal2" or region.is_empty():
            continue
        for polygon in region.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            candidates += [((cx - target[0]) ** 2 + (cy - target[1]) ** 2, cx, cy, level)
                           for cx in spots(box.left, box.right) for cy in spots(box.bottom, box.top)]
    for _, cx, cy, metal in sorted(candidates):
        if stack_fits(metal, cx, cy, own):
            break
    else:
        raise RuntimeError(f"no free spot for a via stack on {block} port {port}")
    first = METALS.index(metal)
    for lower, upper, via in zip(METALS[first:], METALS[first + 1:], VIAS[first:]):
        top.shapes(layer[via]).insert(square(cx, cy, VIA_SIZE[via]))
        draw(upper, square(cx, cy, PAD[upper]), net)
        if lower != metal:
            draw(lower, square(cx, cy, PAD[lower]), net)
    for metal_name, region in own.items():
        drawn.setdefault((metal_name, net), pya.Region()).insert(region)
    return cx, cy


def riser(x, y1, y2, net):
    draw("TopMetal2", dbox(x - WIRE / 2, y1 - WIRE / 2, x + WIRE / 2, y2 + WIRE / 2), net)


def trunk(y, x1, x2, net):
    draw("TopMetal1", dbox(x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2), net)


def join(x, y, net):
    top.shapes(layer["TopVia2"]).insert(square(x, y, VIA_SIZE["TopVia2"]))


def connect(net, taps, track):
    """Risers from each tap to a TopMetal1 track, joined there by TopVia2, one via for close risers."""
    joined = []
    for x, y in taps:
        riser(x, min(y, track), max(y, track), net)
        if all(abs(x - other) >= WIRE for other in joined):
            join(x, track, net)
            joined.append(x)
    xs = [x for x, _ in taps]
    trunk(track, min(xs), max(xs), net)


def port_label(net, x, y, metal):
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, um(x), um(y)))


# Tracks of the channels, one net each, 4 um apart
channel_a = [frame["ldo_cout"].top + 4.0 + 4.0 * k for k in range(9)]
channel_b = [max(frame["ldo_core"].top, frame["ldo_comparator"].top) + 4.0 + 4.0 * k for k in range(12)]


# Route every net: taps, TopMetal2 risers and a TopMetal1 track in a channel
def edge_pin(net, x, y, metal):
    draw(metal, square(x, y, WIRE), net)
    pins[net] = (metal, square(x, y, WIRE), x, y)


pins = {}
left, right = 0.0, width

# Output rail and ground in channel A
vout_taps = [tap("ldo_cout", "VOUT", "VOUT", (100, 391)), tap("ldo_core", "VOUT", "VOUT", (30, 440)),
             tap("ldo_comparator", "VOUT", "VOUT", (285, 532)), tap("ldo_divider", "VOUT", "VOUT", (253, 715.4))]
connect("VOUT", vout_taps, channel_a[1])
draw("TopMetal1", dbox(left, channel_a[1] - 3, max(x for x, _ in vout_taps), channel_a[1] + 3), "VOUT")
edge_pin("VOUT", left + WIRE / 2, channel_a[1], "TopMetal1")

core_ground = tap("ldo_core", "VSS", "VSS", (200, 552.4))
ground_a = [tap("ldo_cout", "VSS", "VSS", (300, 3)), tap("ldo_comparator", "VSS", "VSS", (310, 433.15)),
            (core_ground[0], channel_a[6])]
connect("VSS", ground_a, channel_a[6])
riser(core_ground[0], channel_a[6], channel_b[0], "VSS")

# Bias, reference, feedback and logic supply in channel B, one track each
ground_b = [(core_ground[0], channel_b[0]), tap("ldo_bias", "VSS", "VSS", (28, 697.9)),
            tap("ldo_divider", "VSS", "VSS", (370, 655))]
connect("VSS", ground_b, channel_b[0])
trunk(channel_b[0], left + WIRE / 2, core_ground[0], "VSS")
edge_pin("VSS", left + WIRE / 2, channel_b[0], "TopMetal1")

plan = [
    ("VIN", 1, [("ldo_core", (109.2, 490)), ("ldo_bias", (90, 701.1))], "left"),
    ("NBIAS", 2, [("ldo_core", (140, 517.7)), ("ldo_bias", (57, 703.5))], None),
    ("NCASC", 3, [("ldo_core", (125, 519.7)), ("ldo_bias", (42, 701.9))], None),
    ("PCASC", 4, [("ldo_core", (80, 583.1)), ("ldo_bias", (80, 700.3))], None),
    ("HOLD", 5, [("ldo_core", (37.5, 602.1)), ("ldo_bias", (106, 702.7))], None),
    ("VREF", 6, [("ldo_core", (8, 515.7)), ("ldo_bias", (150, 701.1))], "left"),
    ("VFB", 7, [("ldo_core", (21, 516.7)), ("ldo_divider", (260, 681.2))], None),
    ("VDD_DIG", 8, [("ldo_bias", (134, 705.9)), ("ldo_divider", (290, 674.7)),
                    ("ldo_comparator", (352, 552.75))], "right"),
    ("CMP", 9, [("ldo_comparator", (356.1, 578.35))], "right"),
    ("CLK", 10, [("ldo_comparator", (335, 577.0))], "right"),
    ("VTRIM", 11, [("ldo_comparator", (330, 553.45))], "right"),
]
for net, track, ends, side in plan:
    taps = [tap(block, net, net, near) for block, near in ends]
    connect(net, taps, channel_b[track])
    xs = [x for x, _ in taps]
    if side == "left":
        trunk(channel_b[track], left + WIRE / 2, min(xs), net)
        edge_pin(net, left + WIRE / 2, channel_b[track], "TopMetal1")
    elif side == "right":
        trunk(channel_b[track], max(xs), right - WIRE / 2, net)
        edge_pin(net, right - WIRE / 2, channel_b[track], "TopMetal1")

# Trim code and power-down up to the top edge, each macro port from its block's port
TOP_EDGE = [
    ("PD", "ldo_bias", "PD", (122, 705.1)),
    ("TRIM_HALF", "ldo_divider", "TRIM_HALF", (205, 673.6)),
    ("TRIM0", "ldo_divider", "TRIM0", (211, 671.6)),
    ("TRIM1", "ldo_divider", "TRIM1", (217, 669.5)),
    ("TRIM2", "ldo_divider", "TRIM2", (223, 667.4)),
    ("TRIM3", "ldo_divider", "TRIM3", (229, 665.3)),
    ("TRIM4", "ldo_divider", "TRIM4", (235, 663.2)),
]
for net, block, port, near in TOP_EDGE:
    x, y = tap(block, port, net, near)
    riser(x, y, height - WIRE / 2, net)
    edge_pin(net, x, height - WIRE / 2, "TopMetal2")


# Fail on two nets closer than their metal's spacing
def check_spacing():
    problems = []
    for metal in ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]:
        nets = [(net, region.merged()) for (name, net), region in drawn.items() if name == metal]
        for i, (net, region) in enumerate(nets):
            grown = region.sized(um(SPACING[metal]) - 1)
            for other, other_region in nets[i + 1:]:
                if not other_region.interacting(grown).is_empty():
                    problems.append(f"{metal}: {net} and {other} closer than {SPACING[metal]} um")
            if metal == "TopMetal1":
                clash = obstacles[metal].interacting(grown) - obstacles[metal].interacting(region)
                if not clash.is_empty():
                    problems.append(f"{metal}: {net} too close to a leaf's {metal} at {clash.bbox()}")
    if problems:
        raise RuntimeError("macro wiring: " + "; ".join(problems))


check_spacing()

# Label the ports in the schematic's order
PORT_ORDER = ["VIN", "VSS", "VOUT", "VREF", "VDD_DIG", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
              "TRIM_HALF", "CLK", "VTRIM", "CMP", "PD"]
missing = [net for net in PORT_ORDER if net not in pins]
if missing:
    raise RuntimeError(f"ports without a pin: {missing}")
for net in PORT_ORDER:
    metal, _, x, y = pins[net]
    port_label(net, x, y, metal)

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"ldo: {width:.1f} by {height:.1f} um, written to {output}")


# Write the LEF abstract: size, pins and an obstruction over every metal
DIRECTION = {"VOUT": "OUTPUT", "CMP": "OUTPUT", "VIN": "INOUT", "VSS": "INOUT"}
USE = {"VIN": "POWER", "VSS": "GROUND", "VOUT": "POWER"}


def rect(box):
    return " ".join(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))


lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "", "MACRO ldo",
         "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
for net in PORT_ORDER:
    metal, box, _, _ = pins[net]
    lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION.get(net, 'INPUT')} ;", f"    USE {USE.get(net, 'SIGNAL')} ;",
              "    PORT", f"      LAYER {metal} ;", f"        RECT {rect(box)} ;", "    END", f"  END {net}"]
lines.append("  OBS")
for metal in METALS:
    lines += [f"    LAYER {metal} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
lines += ["  END", "END ldo", "", "END LIBRARY", ""]
with open(lef, "w") as handle:
    handle.write("\n".join(lines))
print(f"ldo: LEF abstract written to {lef}")
