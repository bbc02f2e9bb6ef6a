# bias current measure tests

import pytest

from test_benches import simulate

CASCODES = "vncasc NCASC 0 1.2\nvpcasc PCASC 0 1.9"


def sink_circuit(volts, ohms):
    return f"""vsource MDRAIN 0 {volts}
vmeas MDRAIN MSINK 0
rsink MSINK 0 {ohms}
{CASCODES}"""


@pytest.mark.parametrize("volts, ohms, current", [(1, "2meg", 0.5), (1, "4meg", 0.25), (0.6, "1meg", 0.6)])
def test_bias_current_of_known_sink(tmp_path, volts, ohms, current):
    print(f"checking {volts} V across {ohms} ohm, {current} uA into the sink")
    figures, errors = simulate(tmp_path, "bias_current", sink_circuit(volts, ohms))
    assert not errors
    assert figures["nbias_ua"] == pytest.approx(current, rel=1e-3)
    assert figures["ncasc_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["pcasc_v"] == pytest.approx(1.9, abs=1e-6)


def test_bias_current_out_of_the_sink_reads_negative(tmp_path):
    print("checking that 0.5 uA out of the sink reads -0.5 uA")
    figures, errors = simulate(tmp_path, "bias_current", sink_circuit(-1, "2meg"))
    assert not errors
    assert figures["nbias_ua"] == pytest.approx(-0.5, rel=1e-3)


def test_bias_current_without_meter_fails(tmp_path):
    print("checking that a sink with no meter prints no current")
    circuit = f"vsource MSINK 0 1\nrsink MSINK 0 2meg\n{CASCODES}"
    figures, errors = simulate(tmp_path, "bias_current", circuit)
    assert errors
    assert "nbias_ua" not in figures
