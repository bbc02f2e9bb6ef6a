# Latch-up reach and wide-line spacing

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Substrate tie reach (LU.b)
TIE_REACH = 20.0

# Space beside a wide line: layers, width above, run above, space
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
] + [
    (f"Metal{n}", width, run, space)
    for n in range(2, 6)
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0),
]

LAYERS_NEEDED = ["Activ", "pSD", "NWell"] + list(dict.fromkeys(name for name, *_ in WIDE_SPACING))


class RuleError(Exception):
    pass


def layer_numbers(path=LAYER_PROPERTIES):
    # Read drawing layers from the kit's layer properties
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer properties {path}: {error}")
    numbers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or not name.endswith(".drawing"):
            continue
        layer, datatype = source.split("@")[0].split("/")
        numbers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    missing = [name for name in LAYERS_NEEDED if name not in numbers]
    if missing:
        raise RuleError(f"the kit's layer properties lack {', '.join(missing)}")
    return numbers


def read_cell(gds, cell_name):
    if not os.path.isfile(gds):
        raise RuleError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{gds} has no cell {cell_name}")
    return layout, cell


def shapes(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=64):
    # Inscribed polygon, so the reach errs short by under 0.1%
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def check_tie_reach(layout, cell, numbers):
    activ = shapes(layout, cell, numbers, "Activ")
    implant = shapes(layout, cell, numbers, "pSD")
    well = shapes(layout, cell, numbers, "NWell")
    n_plus = (activ - implant) - well
    ties = (activ & implant) - well
    print(f"rules: LU.b, {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties, "
          f"reach {TIE_REACH} um")
    if n_plus.is_empty():
        return []
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(TIE_REACH, layout.dbu), False))
    far = n_plus - reach.merged()
    return [f"LU.b: N+ at {box} lies more than {TIE_REACH} um from a substrate tie"
            for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in far.each())]


def check_wide_spacing(layout, cell, numbers, name, width, run, space):
    metal = shapes(layout, cell, numbers, name)
    if metal.is_empty():
        print(f"rules: {name} has no shapes in {cell.name}, nothing to measure")
        return []
    step = 1
    half = round(width / layout.dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    print(f"rules: {name} space {space} um beside lines wider than {width} um over a run above "
          f"{run} um, {wide.count()} wide parts of {metal.count()} shapes")
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(metal.edges(), round(space / layout.dbu), False,
                                        db.Metrics.Euclidian, None,
                                        round(run / layout.dbu) + step, None)
    found = []
    for pair in pairs.each():
        distance = pair.distance() * layout.dbu
        where = pair.bbox().to_dtype(layout.dbu)
        found.append(f"{name}: {distance:.3f} um beside a line wider than {width} um at {where}, "
                     f"at least {space} um")
    return found


def check(gds, cell_name):
    numbers = layer_numbers()
    layout, cell = read_cell(gds, cell_name)
    print(f"rules: {gds}, cell {cell_name}")
    for name in ("Activ", "Metal1"):
        if shapes(layout, cell, numbers, name).is_empty():
            raise RuleError(f"cell {cell_name} has no {name} on {numbers[name][0]}/{numbers[name][1]}")
    violations = check_tie_reach(layout, cell, numbers)
    for rule in WIDE_SPACING:
        violations += check_wide_spacing(layout, cell, numbers, *rule)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ldo_core")
    arguments = parser.parse_args(argv)
    try:
        violations = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: FAIL: {error}")
        return 2
    for violation in violations:
        print(f"rules: violation: {violation}")
    if violations:
        print(f"rules: FAIL, {len(violations)} violations")
        return 1
    print("rules: PASS, no violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
