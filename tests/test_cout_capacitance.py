# output capacitance measure tests

import pytest

from test_benches import simulate


@pytest.mark.parametrize("farads, picofarads", [("200p", 200), ("100p", 100), ("181p", 181)])
def test_cout_of_known_capacitor(tmp_path, farads, picofarads):
    print(f"checking a {farads} capacitor from VOUT to VSS")
    figures, errors = simulate(tmp_path, "cout_capacitance", f"vdrive VOUT 0 dc 1.8 ac 1\ncout VOUT 0 {farads}")
    assert not errors
    assert figures["cout_pf"] == pytest.approx(picofarads, rel=1e-3)


def test_cout_with_series_resistance(tmp_path):
    print("checking that 100 ohm in series with 200 pF still reads 200 pF at 100 kHz")
    circuit = "vdrive VOUT 0 dc 1.8 ac 1\nresr VOUT PLATE 100\ncout PLATE 0 200p"
    figures, errors = simulate(tmp_path, "cout_capacitance", circuit)
    assert not errors
    assert figures["cout_pf"] == pytest.approx(200, rel=1e-3)


def test_cout_of_an_inductor_reads_negative(tmp_path):
    print("checking that an inductive load reads below zero, so the sign is kept")
    figures, errors = simulate(tmp_path, "cout_capacitance", "vdrive VOUT 0 dc 1.8 ac 1\nlout VOUT 0 10m")
    assert not errors
    assert figures["cout_pf"] < 0


def test_cout_without_drive_fails(tmp_path):
    print("checking that a capacitor with no drive source prints no capacitance")
    figures, errors = simulate(tmp_path, "cout_capacitance", "vother VOUT 0 dc 1.8 ac 1\ncout VOUT 0 200p")
    assert errors
    assert "cout_pf" not in figures
