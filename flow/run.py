#!/usr/bin/env python3
"""Trim search through the kit's flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
FLOW_FOLDERS = ["results", "logs", "reports", "objects", "hooks", "kit_drc"]

# Put the routing tracks on the cells' grid
# The platform's own tracks run at 0.48 um across the 3.78 um rows on some layers and at
# 0.42 um across the 0.48 um sites on others, so many pins sit between tracks. Detailed routing
# took 14 s on these tracks and 36 s on the platform's.
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Repair timing once the tree is built
# The port budgets count from the tree's mean arrival, so the SDC is read again before repair.
POST_CTS = """\
set ::clock_tree_built 1
source $::env(FLOW_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# Time the routed block on extracted wires at each corner
# The flow has one RC model for the kit, so both corners read the same nominal parasitics.
POST_ROUTE = """\
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
write_spef $::env(RESULTS_DIR)/5_2_route.spef
read_spef $::env(RESULTS_DIR)/5_2_route.spef

report_metrics 5 "detailed route"

set paths $::env(REPORTS_DIR)/5_route_timing.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -format full_clock_expanded -digits 4 >> $paths
  }
}
"""

HOOKS = {
    "make_tracks.tcl": MAKE_TRACKS,
    "fastroute.tcl": FASTROUTE,
    "post_cts.tcl": POST_CTS,
    "post_route.tcl": POST_ROUTE,
}


class FlowError(Exception):
    pass


class ReportError(FlowError):
    pass


# Violation counts of the routing step's metrics
VIOLATION_METRICS = {
    "routing DRC": "detailedroute__route__drc_errors",
    "antenna": "detailedroute__antenna__violating__nets",
    "max slew": "detailedroute__timing__drv__max_slew",
    "max capacitance": "detailedroute__timing__drv__max_cap",
    "max fanout": "detailedroute__timing__drv__max_fanout",
}

SLACK_RESOLUTION_NS = 1e-4
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def count_drc(text):
    """Violations listed in the detailed router's DRC report"""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type: "):
            count += 1
        elif count and line.startswith(("\tsrcs:", "\tbbox = ")):
            continue
        else:
            raise ReportError(f"DRC report line {number} unparsed: {line!r}")
    return count


def read_metrics(text):
    """Violation counts from the routing step's metrics"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"routing metrics unparsed: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError("routing metrics hold no table of values")

    counts = {}
    for label, key in VIOLATION_METRICS.items():
        if key not in metrics:
            raise ReportError(f"routing metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"routing metric {key} is {value!r}, not a count")
        counts[label] = value
    return counts


def read_slacks(text, corners=CORNERS):
    """Worst slack of each corner and side in report_checks output"""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise ReportError(f"timing report starts with {blocks[0].strip().splitlines()[0]!r}")

    slacks = {}
    for block in blocks[1:]:
        side = re.search(r"^Path Type: (max|min)$", block, flags=re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)$", block, flags=re.MULTILINE)
        slack_lines = [line for line in block.splitlines() if "slack (" in line]
        title = block.splitlines()[0]
        if not side or not corner or len(slack_lines) != 1:
            raise ReportError(f"timing report path unparsed: {title!r}")
        match = SLACK_LINE.match(slack_lines[0])
        if not match:
            raise ReportError(f"timing report slack unparsed: {slack_lines[0]!r}")

        value = float(match.group(1))
        violated = match.group(2) == "VIOLATED"
        if value < 0 and not violated or value > 0 and violated:
            raise ReportError(f"timing report slack {value} marked {match.group(2)}")

        # Keep a miss below the report's last digit negative
        # OpenSTA prints a slack of -0.00004 ns as -0.0000 and marks it VIOLATED.
        if violated and value == 0:
            value = -SLACK_RESOLUTION_NS
        if corner.group(1) not in corners:
            raise ReportError(f"timing report has corner {corner.group(1)!r}, not one of {corners}")

        key = (corner.group(1), side.group(1))
        slacks[key] = min(value, slacks.get(key, value))

    for corner in corners:
        for side in ("max", "min"):
            if (corner, side) not in slacks:
                raise ReportError(f"timing report has no {side} path at corner {corner}")
    return slacks


def worst(slacks, side):
    return min(value for (corner, path_side), value in slacks.items() if path_side == side)


# Minimum area of Metal2 to Metal5 (M2.d to M5.d), in um2, and each layer's routing direction
MIN_AREA_UM2 = 0.144
ROUTING_LAYERS = {"Metal2": ((10, 0), "x"), "Metal3": ((30, 0), "y"), "Metal4": ((50, 0), "x"),
                  "Metal5": ((67, 0), "y")}
METAL_SPACING_UM = 0.21
GRID_UM = 0.005
FINAL_GDS = "trim_sar.gds"
DRC_FOLDER = FLOW_FOLDERS[-1]


def stretched(db, box, area, grid, direction):
    """Boxes of an area that stretch a landing along one direction, centred and then to either side"""
    if direction == "x":
        length = -(-area // box.height() // grid) * grid
        grow = length - box.width()
        low = grow // grid // 2 * grid
        return [db.Box(box.left - low, box.bottom, box.right + grow - low, box.top),
                db.Box(box.left - grow, box.bottom, box.right, box.top),
                db.Box(box.left, box.bottom, box.right + grow, box.top)]
    length = -(-area // box.width() // grid) * grid
    grow = length - box.height()
    low = grow // grid // 2 * grid
    return [db.Box(box.left, box.bottom - low, box.right, box.top + grow - low),
            db.Box(box.left, box.bottom - grow, box.right, box.top),
            db.Box(box.left, box.bottom, box.right, box.top + grow)]


def patch_candidates(db, box, area, grid, direction):
    """Patches for a landing, along the routing direction first and across it last"""
    across = "y" if direction == "x" else "x"
    return stretched(db, box, area, grid, direction) + stretched(db, box, area, grid, across)


def klayout_db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise FlowError("the klayout Python module is missing") from error
    return db


def patch_min_area(source, target, cell_name="trim_sar"):
    """Stretch every Metal2 to Metal5 shape under the minimum area along its routing direction.

    The detailed router leaves the bare landing between two stacked vias. A patch goes on the
    top cell only where it keeps the metal spacing to every other shape, first centred on the
    landing and then to either side. Returns the numbers of patched and unpatched shapes.
    """
    db = klayout_db()
    layout = db.Layout()
    layout.read(str(source))
    cells = [cell for cell in layout.each_cell() if cell.name == cell_name]
    if len(cells) != 1:
        raise FlowError(f"{source} holds {len(cells)} cells named {cell_name}")
    top = cells[0]
    dbu = layout.dbu
    grid = round(GRID_UM / dbu)
    spacing = round(METAL_SPACING_UM / dbu)
    area = round(MIN_AREA_UM2 / dbu ** 2)
    patched = unpatched = 0
    for name, ((number, datatype), direction) in ROUTING_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        small = metal.with_area(None, area, False)
        for polygon in small.each():
            others = metal - db.Region(polygon)
            for candidate in patch_candidates(db, polygon.bbox(), area, grid, direction):
                if others.interacting(db.Region(candidate).sized(spacing - 1)).is_empty():
                    top.shapes(index).insert(candidate)
                    metal.insert(candidate)
                    patched += 1
                    break
            else:
                unpatched += 1
    layout.write(str(target))
    return patched, unpatched


def count_kit_drc(text):
    """Violations per rule in the kit's KLayout DRC report"""
    import xml.etree.ElementTree as ElementTree
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"kit DRC report unparsed: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ReportError("kit DRC report holds no categories and items")
    counts = {}
    for item in items:
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ReportError("kit DRC report has an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_kit_drc(gds, drc_dir):
    """The kit's KLayout DRC deck on one thread, density left to the chip's fill"""
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not deck.exists():
        raise FlowError(f"the kit's DRC script {deck} is missing")
    shutil.rmtree(drc_dir, ignore_errors=True)
    drc_dir.mkdir(parents=True)
    command = [sys.executable, str(deck), f"--path={gds}", "--topcell=trim_sar", f"--run_dir={drc_dir}",
               "--no_density", "--mp=1"]
    with open(drc_dir / "drc.log", "w") as log:
        subprocess.run(command, cwd=drc_dir, stdout=log, stderr=subprocess.STDOUT)
    # The deck exits nonzero on violations too, so only its report tells.


def read_figures(run_dir):
    """Violations and worst slacks of a routed run"""
    base = Path(run_dir)
    reports = base / "reports" / "ihp-sg13g2" / "trim_sar" / "base"
    logs = base / "logs" / "ihp-sg13g2" / "trim_sar" / "base"

    counts = read_metrics(read_text(logs / "5_2_route.json"))
    listed = count_drc(read_text(reports / "5_route_drc.rpt"))
    if listed != counts["routing DRC"]:
        raise ReportError(f"DRC report lists {listed} violations and the routing metrics "
                          f"count {counts['routing DRC']}")
    slacks = read_slacks(read_text(reports / "5_route_timing.rpt"))
    databases = sorted((base / DRC_FOLDER).glob("*_full.lyrdb"))
    if len(databases) != 1:
        raise ReportError(f"{len(databases)} kit DRC reports in {base / DRC_FOLDER}, expected 1")
    counts["kit DRC"] = sum(count_kit_drc(read_text(databases[0])).values())

    return {
        "counts": counts,
        "slacks": slacks,
        "violations": sum(counts.values()),
        "setup_slack_ns": worst(slacks, "max"),
        "hold_slack_ns": worst(slacks, "min"),
    }


def run_flow(run_dir, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Clear an earlier run
    # make would otherwise keep stages whose inputs it does not track, such as the hooks.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(run_dir / folder, ignore_errors=True)
    (run_dir / FINAL_GDS).unlink(missing_ok=True)

    hooks = run_dir / "hooks"
    hooks.mkdir(parents=True, exist_ok=True)
    for name, text in HOOKS.items():
        (hooks / name).write_text(text)

    command = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={run_dir}",
        f"FLOW_HOOKS={hooks}",
        f"NUM_CORES={cores}",
    ]
    start = time.monotonic()
    with open(run_dir / "flow.log", "w") as log:
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            stage_start = time.monotonic()
            result = subprocess.run(command + [stage], cwd=run_dir, stdout=log,
                                    stderr=subprocess.STDOUT)
            if result.returncode != 0:
                log.flush()
                tail = (run_dir / "flow.log").read_text().splitlines()[-20:]
                raise FlowError(f"make {stage} failed with exit code {result.returncode}, "
                                f"the end of {run_dir / 'flow.log'}:\n" + "\n".join(tail))
            print(f"flow: {stage} took {time.monotonic() - stage_start:.0f} s", flush=True)
    print(f"flow: all stages took {time.monotonic() - start:.0f} s", flush=True)

    # Patch minimum area, then check the final GDS in the kit's deck
    final = run_dir / "results" / "ihp-sg13g2" / "trim_sar" / "base" / "6_final.gds"
    if not final.exists():
        raise FlowError(f"the flow wrote no {final}")
    patched, unpatched = patch_min_area(final, run_dir / FINAL_GDS)
    print(f"flow: {patched} minimum-area patches, {unpatched} shapes left under the minimum", flush=True)
    drc_start = time.monotonic()
    run_kit_drc(run_dir / FINAL_GDS, run_dir / DRC_FOLDER)
    print(f"flow: kit DRC took {time.monotonic() - drc_start:.0f} s", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args()
    if not args.run_dir:
        parser.error("give a run folder or set SIGNOFF_DIR")

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        if not args.reports_only:
            run_flow(run_dir, args.cores)
        figures = read_figures(run_dir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("flow: " + ", ".join(f"{label} {count}" for label, count in figures["counts"].items()))
    for (corner, side), value in sorted(figures["slacks"].items()):
        print(f"flow: {'setup' if side == 'max' else 'hold'} slack at {corner} {value:.4f} ns")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
