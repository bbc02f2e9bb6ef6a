#!/usr/bin/env python3
# Loop sensitivity to the main sizes

import csv
import math
from concurrent.futures import ThreadPoolExecutor
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_prediction  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sensitivity"
CONFIG = "studies/studies.toml"
FACTORS = (0.7, 1.3)
WORKERS = 4
UNDERSHOOT_EDGE = 1e-6


def scale_value(text, key, factor):
    """Scale one size such as w=20u in an instance line."""
    found = re.search(rf"\b{key}=([0-9.]+)u\b", text)
    if not found:
        raise SystemExit(f"sensitivity: no {key}= in {text.strip()!r}")
    value = float(found[1]) * factor
    return text[:found.start(1)] + f"{value:.4g}" + text[found.end(1):]


# Each parameter: the file, the instances and the sizes that it scales, and the
# size factor that gives the parameter's factor (a capacitor's side scales by its root).
PARAMETERS = {
    "tail current": ("ldo_ea.spice", r"xtail", ("w",), lambda factor: factor),
    "sense ratio": ("ldo_ea.spice", r"xst", ("w",), lambda factor: factor),
    "pass width": ("ldo_pass.spice", r"xu\d|xsense", ("w",), lambda factor: factor),
    "input pair width": ("ldo_ea.spice", r"xm[12]", ("w",), lambda factor: factor),
    "Cm": ("ldo_pass.spice", r"xcm", ("w", "l"), math.sqrt),
    "R_Z": ("ldo_pass.spice", r"xrz", ("l",), lambda factor: factor),
}

# The same parameters in the loop equations
PREDICTED = {
    "tail current": {"TAIL_FIXED": 1},
    "sense ratio": {"TAIL_RATIO": 1},
    "pass width": {"PASS_W_OVER_L": 1, "CG": 1},
    "input pair width": {},
    "Cm": {"CM": 1},
    "R_Z": {"RZ": 1},
}


def variant(name, factor):
    """A copy of circuits/ with one parameter scaled."""
    filename, instances, keys, size_factor = PARAMETERS[name]
    folder = BUILD / f"{name.replace(' ', '_')}_{factor:g}"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT / "circuits", folder)
    path = folder / filename
    lines, changed = [], 0
    for line in path.read_text().splitlines(keepends=True):
        if re.match(rf"^({instances})\s", line):
            for key in keys:
                line = scale_value(line, key, size_factor(factor))
            changed += 1
        lines.append(line)
    if not changed:
        raise SystemExit(f"sensitivity: no instance {instances} in {filename}")
    path.write_text("".join(lines))
    return folder


def simulate(folder, bench, extra):
    """Run one bench at tt on a variant and read the rows' values."""
    out = folder / "run"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1",
               "-D", f"circuits={folder.relative_to(ROOT)}", "--out", str(out.relative_to(ROOT))] + extra
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    values = out / "spec" / "values.csv"
    if done.returncode != 0 or not values.exists():
        raise SystemExit(f"sensitivity: {' '.join(command)} failed\n{done.stdout}{done.stderr}")
    with values.open() as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def measure(folder):
    values = simulate(folder, "loopgain", ["--at", "iload=10u,2m"])
    values.update(simulate(folder, "loadstep", []))
    try:
        return (values[("phase_margin", "tt iload=10u")], values[("phase_margin", "tt iload=2m")],
                values[("undershoot", "tt")])
    except KeyError as missing:
        raise SystemExit(f"sensitivity: no value for {missing} in {folder}")


def gate_travel():
    """Gate travel of the pass array from 10 uA to 2 mA, from the EKV interpolation."""
    def overdrive(current):
        specific = 2 * loop_prediction.N * loop_prediction.KP * loop_prediction.PASS_W_OVER_L \
            * loop_prediction.UT ** 2
        return 2 * loop_prediction.N * loop_prediction.UT * math.log(math.exp(math.sqrt(current / specific)) - 1)
    rest = loop_prediction.DIVIDER + loop_prediction.MINIMUM_LOAD
    return overdrive(2e-3 + rest) - overdrive(10e-6 + rest)


def predict(name, factor):
    """Phase margin at 10 uA and 2 mA and the class-A undershoot bound, with one parameter scaled."""
    saved = {key: getattr(loop_prediction, key) for key in PREDICTED[name]}
    try:
        for key in saved:
            setattr(loop_prediction, key, saved[key] * factor)
        loop_prediction.COUT = 200e-12 + loop_prediction.CM
        light, heavy = loop_prediction.predict(10e-6), loop_prediction.predict(2e-3)
        undershoot = 1000 * gate_travel() / (1 + 2 * math.pi * light[2] * UNDERSHOOT_EDGE)
        return light[-1], heavy[-1], undershoot
    finally:
        for key, value in saved.items():
            setattr(loop_prediction, key, value)
        loop_prediction.COUT = 200e-12 + loop_prediction.CM


def attempt(name, factor):
    """Simulated figures of one variant, or None where a run failed, which the table records."""
    print(f"sensitivity: {name} times {factor:g}", flush=True)
    try:
        if name == "nominal":
            folder = BUILD / "nominal"
            shutil.rmtree(folder, ignore_errors=True)
            shutil.copytree(ROOT / "circuits", folder)
        else:
            folder = variant(name, factor)
        return measure(folder)
    except SystemExit as failure:
        print(f"sensitivity: {name} times {factor:g} failed\n{failure}", flush=True)
        return None


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    keys = [("nominal", 1.0)] + [(name, factor) for name in PARAMETERS for factor in FACTORS]

    # Run each variant in its own folder, four at a time
    with ThreadPoolExecutor(WORKERS) as pool:
        simulated = dict(zip(keys, pool.map(lambda key: attempt(*key), keys)))
    predicted = {key: predict("input pair width" if key[0] == "nominal" else key[0], key[1]) for key in keys}

    header = ["Parameter", "Factor", "PM 10 uA sim", "PM 10 uA eq", "PM 2 mA sim", "PM 2 mA eq",
              "Undershoot sim (mV)", "Undershoot bound (mV)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [header]
    for key in keys:
        figures = simulated[key] or (None, None, None)
        cells = [f"{value:.1f}" if value is not None else "failed"
                 for pair in zip(figures, predicted[key]) for value in pair]
        rows.append([key[0], f"{key[1]:g}"] + cells)
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    table = "\n".join(lines) + "\n"
    (BUILD / "table.rst").write_text(table)
    print(table)
    print(f"sensitivity: table written to {(BUILD / 'table.rst').relative_to(ROOT)}")
    failed = [key for key in keys if simulated[key] is None]
    if failed:
        print(f"sensitivity: {len(failed)} of {len(keys)} variants failed: {failed}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
