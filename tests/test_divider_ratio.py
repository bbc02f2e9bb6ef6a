# divider ratio bench measure tests

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "divider_ratio.spice"
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+(\S+)")
ERROR = re.compile(r"(?m)^Error.*$")

# A plain resistor pair whose tap follows the bench's code parameters as the tree does,
# two string steps per code from STR1062 at code 0, out of 1545
KNOWN_DIVIDER = """.param vdd_dig=1.2
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1 half=0
.param below = {1062 - 2 * (bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4)}
vout VOUT 0 1.8
rtop VOUT VFB {1545 - below}
rbottom VFB 0 {below}
"""


def run(folder, circuit):
    """Run the bench's own .control block on a circuit of known answer."""
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())
    assert found, "no .control block in benches/divider_ratio.spice"
    deck = folder / "divider_ratio.spice"
    deck.write_text(f"* divider_ratio measure test\n{circuit}\n{found[0]}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode:
        errors.append(f"exit {done.returncode}")
    print(f"divider_ratio: {figures}, {len(errors)} errors")
    return figures, errors


def test_ratio_at_each_code(tmp_path):
    print("checking ratios of 1062, 1030 and 1000 in 1545 at codes 0, 16 and 31")
    figures, errors = run(tmp_path, KNOWN_DIVIDER)
    assert not errors
    assert figures["ratio_code0"] == pytest.approx(1062 / 1545, abs=1e-6)
    assert figures["ratio_code16"] == pytest.approx(1030 / 1545, abs=1e-6)
    assert figures["ratio_code31"] == pytest.approx(1000 / 1545, abs=1e-6)


def test_ratio_independent_of_vout(tmp_path):
    print("checking that VOUT at 0.9 V reads the same ratio, so the figure is VFB over VOUT")
    figures, errors = run(tmp_path, KNOWN_DIVIDER.replace("vout VOUT 0 1.8", "vout VOUT 0 0.9"))
    assert not errors
    assert figures["ratio_code16"] == pytest.approx(1030 / 1545, abs=1e-6)


def test_missing_tap_fails(tmp_path):
    print("checking that a circuit without VFB prints errors and no ratio")
    figures, errors = run(tmp_path, KNOWN_DIVIDER.replace("VFB", "TAP"))
    assert errors
    assert not figures


def test_dead_output_fails(tmp_path):
    print("checking that VOUT at 0 V prints errors and no ratio")
    figures, errors = run(tmp_path, KNOWN_DIVIDER.replace("vout VOUT 0 1.8", "vout VOUT 0 0"))
    assert errors
    assert not figures
