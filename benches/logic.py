#!/usr/bin/env python3
# logic: trim search testbench and reset test in Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/trim_sar.sv"]
MODEL = ["model/ldo_model.sv"]
BENCHES = {
    "search": {"top": "trim_sar_tb", "sources": RTL + MODEL + ["benches/trim_sar_tb.sv"]},
    "reset": {"top": "trim_sar_reset_tb", "sources": RTL + ["benches/trim_sar_reset_tb.sv"]},
}

FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def figures(text, names):
    """The named figures that a testbench printed, each exactly once, as integers."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if " = " not in line:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if match[1] in found:
            raise BenchError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the testbench's output")
    if "$finish called" not in text:
        raise BenchError("the testbench did not reach $finish")
    return {name: found[name] for name in names}


def check_counts(search):
    """The search testbench checked something, the power-down cases included."""
    if search["checks"] == 0:
        raise BenchError("the search testbench made no checks")
    if search["powerdown_checks"] == 0:
        raise BenchError("the search testbench made no power-down checks")
    if search["powerdown_checks"] > search["checks"]:
        raise BenchError(f"{search['powerdown_checks']} power-down checks of {search['checks']} in all")


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {done.returncode}):\n{text}")
    return text


def simulate(name, root, folder):
    """Compile and run one testbench, returning what it printed."""
    bench = BENCHES[name]
    sources = [str(root / source) for source in bench["sources"]]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"missing source {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", str(image)] + sources, folder)
    text = run(["vvp", "-n", str(image)], folder)
    (folder / f"{name}.log").write_text(text)
    return text


def main():
    root = Path.cwd()
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    print("logic: trim search around the model", flush=True)
    search = figures(simulate("search", root, folder), ["checks", "powerdown_checks", "failures"])
    check_counts(search)

    print("logic: reset test", flush=True)
    reset = figures(simulate("reset", root, folder), ["unknown_outputs"])

    print(f"checks = {search['checks']}")
    print(f"powerdown_checks = {search['powerdown_checks']}")
    print(f"failures = {search['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as problem:
        print(f"logic: {problem}", file=sys.stderr)
        sys.exit(1)
