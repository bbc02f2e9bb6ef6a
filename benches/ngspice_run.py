# Shared pieces of the command benches

import re
import subprocess
import time
from pathlib import Path

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURES = re.compile(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small|measurement failed"
                      r"|mismatched XSPICE/co-simulator")
FALLBACK = re.compile(r"(?im)transient op started")

# Marker that allows the transient fallback from the start of a log
FROM_START = ""

# Operating point from a supply ramp: 50 us from 0 V, then settled for 100 us
SUPPLY_RAMP = "optran 0 0 0 200n 150u 50u"


class MeasureError(Exception):
    pass


def number(text):
    if not NUMBER.match(text):
        raise MeasureError(f"not a number: {text!r}")
    return float(text)


def top_level(root):
    """The ldo subcircuit alone, without the includes of its cells."""
    text = (root / "circuits" / "ldo.spice").read_text()
    found = re.search(r"(?ims)^\.subckt ldo .*?^\.ends ldo\b", text)
    if not found:
        raise MeasureError("no .subckt ldo in circuits/ldo.spice")
    return found[0]


def read_wrdata(path):
    """Header and numeric rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no data file {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds fewer than two rows")
    header = [name.lower() for name in lines[0]]
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"garbled row in {path.name}: {' '.join(fields)!r}")
        rows.append([number(field) for field in fields])
    return header, rows


def check_run(returncode, text, name, fallback_after=None):
    """Fail on a non-zero exit, an error line, a stopped analysis, a failed measure, a
    co-simulation whose ports did not match, or an operating point that only the transient
    fallback reached. The fallback is allowed only after the line fallback_after, and
    everywhere with FROM_START."""
    stopped = FAILURES.search(text)
    if not stopped:
        checked = text
        if fallback_after is not None and fallback_after in text:
            checked = text[:text.index(fallback_after)]
        stopped = FALLBACK.search(checked)
    if returncode != 0 or stopped:
        reason = f": {stopped[0].strip()}" if stopped else ""
        raise MeasureError(f"ngspice failed (exit {returncode}){reason}, see {name}")


def run_ngspice(path):
    """Run one deck, returning its exit code, output and log text."""
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stdout + done.stderr


def run_deck(text, path, runner=run_ngspice, fallback_after=None):
    """Write and run one deck once, keeping its log beside it, and return its output."""
    path.write_text(text)
    started = time.monotonic()
    returncode, output, log_text = runner(path)
    print(f"ngspice: {path.name} ran in {time.monotonic() - started:.0f} s", flush=True)
    log = path.with_suffix(".log")
    log.write_text(log_text)
    check_run(returncode, log_text, log.name, fallback_after)
    return output
