# Shared pieces of the command benches

import re
import subprocess

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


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


def run_ngspice(path):
    """Run one deck, returning its exit code, output and log text."""
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stdout + done.stderr
