# ldo_cout layout

import os
import pya

output = globals().get("output", "build/layout/ldo_cout.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ldo_cout")
kit = pya.Library.library_by_name("SG13_dev")
if kit is None:
    raise RuntimeError("no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def stack(x1, y1, x2, y2, lowest, highest):
    # Fill a rectangle with metal and via arrays from one metal to another
    first, last = METALS.index(lowest), METALS.index(highest)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2)
    for index in range(first, last):
        size, pitch, margin = 0.19, 0.5, 0.12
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


# Draw the plates as six by six units of 61 um, nine units to each 183 um plate of the schematic
# The kit's deck allows at most 5625 um2 of MIM in one device (MIM.g), and a 183 um plate has
# 33489 um2. LVS adds the units' areas back into the four plates.
UNIT = 61.0
PITCH = 64.0
COUNT = 6
for i in range(COUNT):
    for j in range(COUNT):
        place("cmim", i * PITCH, j * PITCH, w=f"{UNIT:g}u", l=f"{UNIT:g}u")
array = COUNT * PITCH - (PITCH - UNIT)

# Join the bottom plates in one Metal5 sheet, with the VSS strap below the array
box("Metal5", -0.6, -6.0, array + 0.6, array + 0.6)

# Join the top plates by a TopMetal1 grid, with the VOUT strap above the array
STRAP = 10.0
for k in range(COUNT):
    middle = k * PITCH + UNIT / 2
    box("TopMetal1", 0.26, middle - STRAP / 2, array - 0.26, middle + STRAP / 2)
    box("TopMetal1", middle - STRAP / 2, 0.26, middle + STRAP / 2, array + 6.0)
box("TopMetal1", 0.26, array + 3.0, array - 0.26, array + 6.0)

# Tie the substrate to VSS under the strap, so that the plates' parasitics land on VSS
place("ptap1", 10.0, -5.0, w="20u", l="1u")
stack(10.0, -5.0, 30.0, -4.0, "Metal1", "Metal5")

label("TopMetal1", array / 2, array + 4.5, "VOUT")
label("Metal5", array / 2, -3.0, "VSS")

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
bbox = top.dbbox()
print(f"ldo_cout: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.area():.0f} um2, written to {output}")
