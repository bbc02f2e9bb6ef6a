# comparator decision bench measure tests

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_decision.spice"
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+(\S+)")
ERROR = re.compile(r"(?m)^Error.*$")


def control_block():
    """The deck's .control block, as the bench runs it."""
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", DECK.read_text())
    if not found:
        raise AssertionError("no .control block in benches/comparator_decision.spice")
    return found[0]


def simulate(folder, cmp_pwl, vdd_dig=1.2, cmp_node="cmp"):
    """Run the deck's measures on a CMP waveform with a known answer."""
    circuit = f"vdig vdd_dig 0 {vdd_dig}\nvcmp {cmp_node} 0 pwl({cmp_pwl})\nrcmp {cmp_node} 0 1meg"
    deck = folder / "comparator_decision.spice"
    deck.write_text(f"* comparator_decision measure test\n{circuit}\n{control_block()}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    errors = ERROR.findall(done.stdout + done.stderr)
    if done.returncode:
        errors.append(f"exit {done.returncode}")
    print(f"comparator_decision: {figures}, {len(errors)} errors")
    return figures, errors


# CMP rises after the first edge at 1 us and falls after the second at 3 us
RIGHT = "0 0 1.1u 0 1.12u {high} 3.1u {high} 3.12u {low} 3.5u {low}"


def test_right_decisions(tmp_path):
    print("checking that CMP high after the first clock and low after the second reads no wrong decision")
    figures, errors = simulate(tmp_path, RIGHT.format(high=1.2, low=0))
    assert not errors
    assert figures["wrong_decisions"] == 0
    assert figures["cmp_below_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["cmp_above_v"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("cmp_pwl, wrong", [
    ("0 1.2 3.5u 1.2", 1),                        # stuck high: the second decision is wrong
    ("0 0 3.5u 0", 1),                            # stuck low, as CMP powers up: the first is wrong
    ("0 0 3.1u 0 3.12u 1.2 3.5u 1.2", 2),         # both decisions swapped
    ("0 0 1.1u 0 1.12u 0.6 3.5u 0.6", 2),         # undecided at half the rail, twice
    ("0 0 1.1u 0 1.12u 1.2 3.47u 1.2 3.49u 0", 1),  # the second decision after the read at 3.45 us
])
def test_wrong_decisions_counted(tmp_path, cmp_pwl, wrong):
    print(f"checking that CMP as pwl({cmp_pwl}) reads {wrong} wrong decisions")
    figures, errors = simulate(tmp_path, cmp_pwl)
    assert not errors
    assert figures["wrong_decisions"] == wrong


@pytest.mark.parametrize("high, low, wrong", [(0.9, 0.2, 0), (0.85, 0.2, 1), (0.9, 0.23, 1)])
def test_thresholds_follow_vdd_dig(tmp_path, high, low, wrong):
    print(f"checking at VDD_DIG 1.08 V that {high} V reads high and {low} V low only within 20% of the rails")
    figures, errors = simulate(tmp_path, RIGHT.format(high=high, low=low), vdd_dig=1.08)
    assert not errors
    assert figures["wrong_decisions"] == wrong


def test_missing_output_fails(tmp_path):
    print("checking that a deck without a CMP node fails and reads both decisions wrong")
    figures, errors = simulate(tmp_path, RIGHT.format(high=1.2, low=0), cmp_node="other")
    assert errors
    assert "cmp_below_v" not in figures and "cmp_above_v" not in figures
    assert figures["wrong_decisions"] == 2
