# trim bench measurement tests

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice_run  # noqa: E402
import trim  # noqa: E402

VDD_DIG = 1.2
STEP = 3.5e-3

# An ideal regulator for the d_cosim runs: VOUT moves one step a code, half a step down with
# TRIM_HALF high, and CMP follows VOUT against VTRIM at once. The comparator's offset of 0.1 mV
# keeps CMP from chattering when a held code puts VOUT exactly on VTRIM.
STAND_IN = """.subckt ldo VIN VSS VOUT VREF VDD_DIG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF CLK VTRIM CMP PD
bout VOUT VSS v = {untrimmed} + {step} * (16 * (v(TRIM4) > v(VDD_DIG) / 2) + 8 * (v(TRIM3) > v(VDD_DIG) / 2) +
+ 4 * (v(TRIM2) > v(VDD_DIG) / 2) + 2 * (v(TRIM1) > v(VDD_DIG) / 2) + (v(TRIM0) > v(VDD_DIG) / 2) -
+ 0.5 * (v(TRIM_HALF) > v(VDD_DIG) / 2) - 16)
bcmp CMP VSS v = v(VOUT) > v(VTRIM) + 0.1m ? v(VDD_DIG) : 0
.ends ldo
"""


def grid(vout_of, drift=0.0):
    return [(vin, temp, load, vout_of(vin, temp, load), drift)
            for vin in trim.HELD_VIN for temp in trim.HELD_TEMP for load in trim.HELD_LOAD]


def points_text(points):
    lines = ["some ngspice chatter"]
    lines += [f"point {vin} {temp} {load} {vout} {drift}" for vin, temp, load, vout, drift in points]
    return "\n".join(lines)


# Synthetic search waveforms

CODE_9 = [(4, 16, 1), (3, 8, 0), (2, 12, 1), (1, 10, 1), (0, 9, 0)]


def logic_state(t, decisions, final):
    """Code, TRIM_HALF, CLK, done and CMP of a search with the given decisions, at time t."""
    state = {"code": trim.NOMINAL_CODE, "half": 0, "clk": 0, "done": 0, "cmp": 0}
    for (bit, code_at, strobe_at, read_at), (_, tried, cmp) in zip(trim.search_schedule(), decisions):
        if t >= code_at:
            state.update(code=tried, half=1)
        if t >= strobe_at:
            state.update(cmp=cmp, clk=1 if t < read_at else 0)
    if t >= trim.search_end():
        state.update(code=final, half=0, done=1)
    return state


def search_wave(decisions, final, untrimmed=1.799, step=STEP, settle=0.0, overrides=None):
    """Pins and VOUT on a 10 ns grid; VOUT settles with time constant settle after each code edge."""
    overrides = overrides or {}
    wave = {name: [] for name in ["time", "VOUT", "CMP"] + trim.PINS}
    count = round(trim.search_run() / 10e-9)
    edges = [0.0] + [code_at for _, code_at, _, _ in trim.search_schedule()]
    for index in range(count + 1):
        t = index * 10e-9
        state = logic_state(t, decisions, final)
        target = untrimmed + step * (state["code"] - 0.5 * state["half"] - trim.NOMINAL_CODE)
        since = t - max(edge for edge in edges if edge <= t)
        vout = target - (5e-3 * math.exp(-since / settle) if settle else 0.0)
        wave["time"].append(t)
        wave["VOUT"].append(vout)
        wave["CMP"].append(VDD_DIG * state["cmp"])
        for bit in range(trim.BITS):
            wave[f"TRIM{bit}"].append(VDD_DIG * ((state["code"] >> bit) & 1))
        wave["TRIM_HALF"].append(VDD_DIG * state["half"])
        wave["CLK"].append(VDD_DIG * state["clk"])
        wave["DONE"].append(VDD_DIG * state["done"])
        for name, change in overrides.items():
            wave[name][-1] = change(t, wave[name][-1])
    return wave


def test_schedule_of_the_search():
    print("checking the edges of trim_sar's search: 6 cycles a bit from 5.5 us")
    schedule = trim.search_schedule()
    assert trim.first_edge() == pytest.approx(5.5e-6)
    assert [bit for bit, *_ in schedule] == [4, 3, 2, 1, 0]
    assert [code_at for _, code_at, _, _ in schedule] == pytest.approx([5.5e-6, 11.5e-6, 17.5e-6, 23.5e-6, 29.5e-6])
    assert [strobe_at for _, _, strobe_at, _ in schedule] == pytest.approx([10.5e-6, 16.5e-6, 22.5e-6, 28.5e-6, 34.5e-6])
    assert [read_at for *_, read_at in schedule] == pytest.approx([11.5e-6, 17.5e-6, 23.5e-6, 29.5e-6, 35.5e-6])
    assert trim.search_end() == pytest.approx(35.5e-6)
    assert trim.search_run() == pytest.approx(36.5e-6)
    assert trim.UNTRIMMED_RUN < trim.first_edge()


def test_read_search_known_decisions():
    print("checking the reads of a search that ends on code 9, 3.5 mV a step")
    untrimmed, decisions, final = trim.read_search(search_wave(CODE_9, 9), VDD_DIG)
    assert untrimmed[0] == pytest.approx(1.799)
    assert untrimmed[1] == pytest.approx(0.0, abs=1e-9)
    assert [decision[:3] for decision in decisions] == CODE_9
    assert decisions[1][3] == pytest.approx(1.799 + STEP * (8 - 0.5 - 16))
    assert final == 9
    assert trim.search_code(decisions) == 9
    trim.check_final(final, 9)


def test_read_search_fails_on_the_reset_code_after_done():
    print("checking that trim_sar holding 10000 after a search for code 9 fails")
    _, decisions, final = trim.read_search(search_wave(CODE_9, 16), VDD_DIG)
    assert final == 16
    with pytest.raises(trim.MeasureError):
        trim.check_final(final, trim.search_code(decisions))


def test_read_search_fails_on_a_missing_or_late_strobe():
    print("checking that a missing comparator clock or one a cycle late fails")
    missing = search_wave(CODE_9, 9, overrides={"CLK": lambda t, v: 0.0 if 16e-6 < t < 18e-6 else v})
    with pytest.raises(trim.MeasureError):
        trim.read_search(missing, VDD_DIG)
    late = search_wave(CODE_9, 9, overrides={
        "CLK": lambda t, v: (VDD_DIG if 11.5e-6 <= t < 12.5e-6 else 0.0) if 10e-6 < t < 13e-6 else v})
    with pytest.raises(trim.MeasureError):
        trim.read_search(late, VDD_DIG)


def test_read_search_fails_without_done_or_with_half_left_high():
    print("checking that done missing or TRIM_HALF high after the search fails")
    no_done = search_wave(CODE_9, 9, overrides={"DONE": lambda t, v: 0.0})
    half_high = search_wave(CODE_9, 9, overrides={"TRIM_HALF": lambda t, v: VDD_DIG if t > 6e-6 else v})
    for wave in (no_done, half_high):
        with pytest.raises(trim.MeasureError):
            trim.read_search(wave, VDD_DIG)


def test_read_search_fails_on_cmp_between_levels():
    print("checking that CMP at mid-rail at a read fails")
    wave = search_wave(CODE_9, 9, overrides={"CMP": lambda t, v: 0.6 if 22.5e-6 < t < 23.5e-6 else v})
    with pytest.raises(trim.MeasureError):
        trim.read_search(wave, VDD_DIG)


def test_read_search_fails_on_a_code_between_levels():
    print("checking that a TRIM pin at mid-rail fails")
    wave = search_wave(CODE_9, 9, overrides={"TRIM2": lambda t, v: 0.6 if 20e-6 < t < 23e-6 else v})
    with pytest.raises(trim.MeasureError):
        trim.read_search(wave, VDD_DIG)


def test_unsettled_decision_fails_either_sign():
    print("checking that VOUT still moving before a decision fails, rising or falling")
    untrimmed, decisions, _ = trim.read_search(search_wave(CODE_9, 9, settle=0.2e-6), VDD_DIG)
    trim.check_search_settled(untrimmed, decisions)
    untrimmed, decisions, _ = trim.read_search(search_wave(CODE_9, 9, settle=2e-6), VDD_DIG)
    assert untrimmed[1] > trim.DECISION_DRIFT_V
    assert decisions[0][4] > trim.DECISION_DRIFT_V
    with pytest.raises(trim.MeasureError):
        trim.check_search_settled(untrimmed, decisions)
    for moved in (3e-4, -3e-4):
        shifted = [decisions[0][:4] + (0.0,), decisions[1][:4] + (moved,)] + [d[:4] + (0.0,) for d in decisions[2:]]
        with pytest.raises(trim.MeasureError):
            trim.check_search_settled((1.8, 0.0), shifted)
    for moved in (3e-4, -3e-4):
        with pytest.raises(trim.MeasureError):
            trim.check_search_settled((1.8, moved), [d[:4] + (0.0,) for d in decisions])


def test_trim_step_and_predicted_code():
    print("checking the fitted step of 3.5 mV and the codes it predicts")
    _, decisions, _ = trim.read_search(search_wave(CODE_9, 9), VDD_DIG)
    assert trim.trim_step(decisions) == pytest.approx(STEP, rel=1e-6)
    assert trim.predicted_code(1.8 + 7 * STEP, STEP, 1.8) == 9
    assert trim.predicted_code(1.8 - 2.4 * STEP, STEP, 1.8) == 18
    assert trim.predicted_code(1.8 - 2.6 * STEP, STEP, 1.8) == 19
    assert trim.predicted_code(1.8, 3.45e-3, 1.755) == 3
    assert trim.predicted_code(1.8, 3.45e-3, 1.845) == 29
    assert trim.predicted_code(1.8, STEP, 1.6) == 0
    assert trim.predicted_code(1.8, STEP, 2.0) == 31


def test_trim_step_fails_when_flat_or_falling():
    print("checking that a step that is zero or falls fails")
    falling = [(bit, tried, cmp, 1.8 - STEP * tried, 0.0) for bit, tried, cmp in CODE_9]
    with pytest.raises(trim.MeasureError):
        trim.trim_step(falling)
    same = [(bit, 16, cmp, 1.8, 0.0) for bit, _, cmp in CODE_9]
    with pytest.raises(trim.MeasureError):
        trim.trim_step(same)


def test_search_replay_rounds_and_keeps_bits():
    print("checking the replay of a search that ends on code 9")
    decisions = [decision + (1.8, 0.0) for decision in CODE_9]
    assert trim.search_code(decisions) == 9
    inverted = [(bit, tried, 1 - cmp, 1.8, 0.0) for bit, tried, cmp in CODE_9]
    with pytest.raises(trim.MeasureError):
        trim.search_code(inverted)


def test_search_replay_all_high_and_all_low():
    print("checking codes 0 and 31")
    low = [(4, 16, 1), (3, 8, 1), (2, 4, 1), (1, 2, 1), (0, 1, 1)]
    high = [(4, 16, 0), (3, 24, 0), (2, 28, 0), (1, 30, 0), (0, 31, 0)]
    assert trim.search_code(low) == 0
    assert trim.search_code(high) == 31


def test_missing_decision_fails():
    print("checking that a search with a missing step fails")
    with pytest.raises(trim.MeasureError):
        trim.search_code([(4, 16, 1), (3, 8, 0), (1, 10, 1), (0, 9, 0)])


# Waveform file and reads

def wave_text(rows):
    header = " time v(VOUT) v(CMP)"
    return header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


def test_waveform_round_trip_and_reads(tmp_path):
    print("checking a wrdata file with a ramp of VOUT from 1.7 to 1.9 V over 2 us")
    path = tmp_path / "trim_search.data"
    path.write_text(wave_text([(0.0, 1.7, 0.0), (1e-6, 1.8, 1.2), (2e-6, 1.9, 0.0)]))
    wave = trim.read_waveform(path, ["VOUT", "CMP"])
    assert wave["time"] == [0.0, 1e-6, 2e-6]
    assert trim.level_at(wave, "VOUT", 0.5e-6) == pytest.approx(1.75)
    assert trim.level_at(wave, "VOUT", 1e-6) == pytest.approx(1.8)
    assert trim.average(wave, "VOUT", 0.0, 2e-6) == pytest.approx(1.8)
    assert trim.average(wave, "VOUT", 1.5e-6, 2e-6) == pytest.approx(1.875)
    assert trim.crossings(wave, "CMP", 0.6) == [(pytest.approx(0.5e-6), True), (pytest.approx(1.5e-6), False)]
    with pytest.raises(trim.MeasureError):
        trim.level_at(wave, "VOUT", 2.1e-6)
    with pytest.raises(trim.MeasureError):
        trim.average(wave, "VOUT", 1e-6, 1e-6)


def test_waveform_missing_or_garbled_fails(tmp_path):
    print("checking that a missing, garbled or backward waveform fails")
    path = tmp_path / "trim_search.data"
    with pytest.raises(trim.MeasureError):
        trim.read_waveform(path, ["VOUT", "CMP"])
    good = [(0.0, 1.7, 0.0), (1e-6, 1.8, 1.2)]
    cases = [
        wave_text(good).replace("v(CMP)", "v(CLK)"),
        wave_text(good).replace("1.800000000e+00", "nan"),
        wave_text(good) + " 2e-6 1.8\n",
        wave_text([(0.0, 1.7, 0.0), (1e-6, 1.8, 1.2), (0.5e-6, 1.8, 1.2)]),
        wave_text(good[:1]),
        "",
    ]
    for text in cases:
        path.write_text(text)
        with pytest.raises(trim.MeasureError):
            trim.read_waveform(path, ["VOUT", "CMP"])


def test_logic_levels():
    print("checking the logic levels at VDD_DIG of 1.08 V")
    assert trim.logic_level(0.2, 1.08, "pin") == 0
    assert trim.logic_level(0.9, 1.08, "pin") == 1
    for value in (0.3, 0.54, 0.8):
        with pytest.raises(trim.MeasureError):
            trim.logic_level(value, 1.08, "pin")


# Held-code grid

def pins_line(temp, code, half=0, clk=0, done=0, level=VDD_DIG):
    bits = [level * ((code >> bit) & 1) for bit in range(trim.BITS - 1, -1, -1)]
    return "pins " + " ".join(str(value) for value in [temp] + bits + [level * half, level * clk, level * done])


def test_held_pins_known_code():
    print("checking that the held deck's pins read back code 9, and fail on 16 or a pin left high")
    trim.check_held_pins("chatter\n" + pins_line(27.0, 9), 9, VDD_DIG)
    with pytest.raises(trim.MeasureError):
        trim.check_held_pins(pins_line(27.0, 16), 9, VDD_DIG)
    for changed in ({"half": 1}, {"clk": 1}, {"done": 1}):
        with pytest.raises(trim.MeasureError):
            trim.check_held_pins(pins_line(27.0, 9, **changed), 9, VDD_DIG)


def test_held_pins_missing_or_garbled_fails():
    print("checking that a missing, doubled, garbled or mid-rail pins line fails")
    cases = [
        "no such line",
        pins_line(27.0, 9) + "\n" + pins_line(27.0, 9),
        pins_line(27.0, 9).replace(" 1.2", " $&pin_trim3", 1),
        pins_line(27.0, 9).rsplit(" ", 1)[0],
        "pins 27.0 0.6 0 0 0 1.2 0 0 0",
    ]
    for text in cases:
        with pytest.raises(trim.MeasureError):
            trim.check_held_pins(text, 9, VDD_DIG)


def test_error_of_known_output():
    print("checking the error of 1.818 V and 1.782 V")
    assert trim.error_pct(1.818) == pytest.approx(1.0)
    assert trim.error_pct(1.782) == pytest.approx(-1.0)


def test_worst_point_either_order_and_sign():
    print("checking that the worst point wins from either end of the list")
    points = grid(lambda vin, temp, load: 1.8)
    high = (2.1, -20.0, 2e-3, 1.809, 0.0)
    low = (3.6, 85.0, 10e-6, 1.7982, 0.0)
    for order in ([high, low], [low, high]):
        assert trim.worst_point(points[2:] + order) == high
    below = (3.6, 85.0, 10e-6, 1.785, 0.0)
    assert trim.worst_point([high, below]) == below
    assert trim.worst_point([below, high]) == below


def test_parse_points_round_trip():
    print("checking that printed held points read back")
    points = grid(lambda vin, temp, load: 1.8 + 0.001 * vin)
    got = trim.parse_points(points_text(points))
    assert got == points
    trim.check_grid(got)


def test_missing_point_fails():
    print("checking that a missing point fails")
    points = grid(lambda vin, temp, load: 1.8)[1:]
    with pytest.raises(trim.MeasureError):
        trim.check_grid(points)


def test_garbled_lines_fail():
    print("checking that garbled point lines fail")
    with pytest.raises(trim.MeasureError):
        trim.parse_points("point 3.3 27 2e-4 nan-ish 0")
    with pytest.raises(trim.MeasureError):
        trim.parse_points("point 3.3 27 2e-4 1.8")
    with pytest.raises(trim.MeasureError):
        trim.worst_point([])


def test_unsettled_point_fails_either_sign():
    print("checking that a held point still moving fails, rising or falling")
    trim.check_settled(grid(lambda vin, temp, load: 1.8, drift=0.2e-3))
    for drift in (2e-3, -2e-3):
        points = grid(lambda vin, temp, load: 1.8)
        points[5] = points[5][:4] + (drift,)
        with pytest.raises(trim.MeasureError):
            trim.check_settled(points)


def test_schedule_visits_each_supply_and_load_once():
    print("checking the order and timing of the held-code transient")
    schedule = trim.held_schedule()
    pairs = [(vin, load) for vin, load, _ in schedule]
    assert sorted(pairs) == sorted((vin, load) for vin in trim.HELD_VIN for load in trim.HELD_LOAD)
    assert pairs[:4] == [(2.1, 10e-6), (2.1, 200e-6), (2.1, 2e-3), (2.4, 2e-3)]
    ends = [end for _, _, end in schedule]
    assert ends[0] == pytest.approx(70e-6)
    assert ends[-1] == pytest.approx(510e-6)
    assert all(later - earlier == pytest.approx(40e-6) for earlier, later in zip(ends, ends[1:]))


def test_stepped_pwl_known_text():
    print("checking the PWL of a two-step schedule")
    schedule = [(2.1, 10e-6, 70e-6), (2.4, 10e-6, 110e-6)]
    assert trim.stepped_pwl(schedule, 0, 10e-6) == "pwl(0 0 1e-05 2.1 7e-05 2.1 8e-05 2.4)"
    assert trim.stepped_pwl(schedule, 1, 10e-6) == "pwl(0 0 1e-05 1e-05 7e-05 1e-05 8e-05 1e-05)"


# Deck text

def test_held_deck_loads_the_code():
    print("checking that the held deck loads code 9 into trim_sar, with no clock")
    text = trim.held_deck("header.spice", "cells.spice", "* ldo", "sar.vvp", 1.2, 9, -20.0, trim.HELD_STEP)
    assert "vload LOADSRC 0 1.2" in text
    assert "vpd PDSRC 0 0\n" in text
    assert [f"vcode{bit} CODESRC{bit} 0 {level}" in text for bit, level in enumerate([1.2, 0, 0, 1.2, 0])] == [True] * 5
    assert "vclock CLKSRC 0 0" in text
    assert "vreset RSTSRC 0 pwl(0 0 1e-06 0 1.005e-06 1.2)" in text
    assert "option temp=-20.0" in text
    assert text.count("echo point ") == len(trim.HELD_VIN) * len(trim.HELD_LOAD)
    assert text.count("echo pins -20.0 ") == 1
    assert "tran 100n 0.00051 0 1e-06" in text
    assert "xtrtol" not in text
    assert "vcode0 CODE0" not in text and "rhalf" not in text


def test_logic_block_bridges():
    print("checking the bridges, the d_cosim model and the pins' source resistance")
    text = trim.logic_block("/run/sar.vvp", 1.08)
    assert ("ainputs [CLKSRC RSTSRC STARTSRC CMP LOADSRC PDSRC CODESRC4 CODESRC3 CODESRC2 CODESRC1 CODESRC0]"
            in text)
    assert ".model logic_in adc_bridge in_low=0.54 in_high=0.54 rise_delay=1e-10 fall_delay=1e-10" in text
    assert "[~d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_clk d_done] trim_sar" in text
    assert '.model trim_sar d_cosim simulation="ivlng" sim_args=["/run/sar.vvp"] delay=5e-10' in text
    assert "dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2e-09 t_fall=2e-09" in text
    for pin in trim.PINS:
        assert f"bdrive_{pin.lower()} DRIVE_{pin} 0 v = v(LOGIC_{pin}) * v(VDD_DIG)" in text
        assert f"rdrive_{pin.lower()} DRIVE_{pin} {pin} 1k" in text


def test_search_deck_runs_one_transient_from_reset():
    print("checking that the search deck runs one bounded transient from a supply ramp, with the clock, reset and start")
    text = trim.deck("header.spice", "cells.spice", "* ldo", "sar.vvp", 1.2, 1.755, trim.SEARCH_STEP, "w.data")
    assert sum(line.startswith("tran ") for line in text.splitlines()) == 1
    assert "tran 10n 3.65e-05 0 1e-07" in text
    assert "optran 0 0 0 200n 150u 50u\n" in text
    assert "vclock CLKSRC 0 pulse(0 1.2 5e-07 5e-09 5e-09 4.95e-07 1e-06)" in text
    assert "vstart STARTSRC 0 pwl(0 0 5.2e-06 0 5.205e-06 1.2)" in text
    assert "vload LOADSRC 0 0" in text
    assert "vpd PDSRC 0 0\n" in text
    assert "vtrim TRIMSRC 0 1.755" in text
    assert "wrdata w.data v(VOUT) v(CMP) v(TRIM4)" in text
    commands = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert "reset" not in commands and "alter" not in commands
    assert "option noopalter\n" in text
    assert "option trtol=1" in text and "xtrtol" not in text


# Runs

def fake_runner(results):
    """Return the given (exit code, log) pairs in turn and keep each deck that was run."""
    calls = []

    def runner(path):
        returncode, text = results[len(calls)]
        calls.append(path.read_text())
        return returncode, text, text
    return runner, calls


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 5.2e-06\ntran simulation(s) aborted"
FALLBACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
ENDED = "point 2.1 27.0 1e-05 1.8 0"


def test_ended_run_is_read_once(tmp_path):
    print("checking that a deck runs once and its log is kept")
    runner, calls = fake_runner([(0, ENDED)])
    assert trim.run_deck("tran 1n 1u 0 5e-07", tmp_path / "held.spice", runner) == ENDED
    assert calls == ["tran 1n 1u 0 5e-07"]
    assert (tmp_path / "held.log").read_text() == ENDED


def test_stopped_run_fails_without_retry(tmp_path):
    print("checking that a stopped timestep fails the bench at once")
    runner, calls = fake_runner([(0, STOPPED), (0, ENDED)])
    with pytest.raises(trim.MeasureError):
        trim.run_deck("deck", tmp_path / "held.spice", runner)
    assert len(calls) == 1
    assert (tmp_path / "held.log").read_text() == STOPPED


def test_other_failure_fails(tmp_path):
    print("checking that an ngspice error fails at once")
    runner, calls = fake_runner([(1, "Error: unknown subckt: ldo"), (0, ENDED)])
    with pytest.raises(trim.MeasureError):
        trim.run_deck("deck", tmp_path / "held.spice", runner)
    assert len(calls) == 1


def test_transient_fallback_fails(tmp_path):
    print("checking that an operating point reached only by the transient fallback fails")
    runner, _ = fake_runner([(0, FALLBACK + "\n" + ENDED)])
    with pytest.raises(trim.MeasureError):
        trim.run_deck("deck", tmp_path / "search.spice", runner)
    ngspice_run.check_run(0, "Note: Starting source stepping\nNote: Source stepping completed\n" + ENDED, "search.log")


def test_stopped_analysis_fails():
    print("checking that an aborted or failed ngspice run fails the bench")
    ngspice_run.check_run(0, "Note: Starting dynamic gmin stepping\npoint 2.1 27.0 1e-05 1.8 0", "held.log")
    stopped = [
        (0, "doAnalyses: TRAN:  Timestep too small; time = 6.4e-06: trouble with node \"vref\""),
        (0, "tran simulation(s) aborted"),
        (0, "Error: RHS \"v(vout)\" invalid"),
        (0, "Instance: asar   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0."),
        (1, "point 2.1 27.0 1e-05 1.8 0"),
    ]
    for returncode, text in stopped:
        with pytest.raises(trim.MeasureError):
            ngspice_run.check_run(returncode, text, "held.log")


def test_search_accepts_fallback_only_when_asked(tmp_path):
    print("checking that the search deck may start from the transient fallback, the held decks not")
    runner, _ = fake_runner([(0, FALLBACK + "\n" + ENDED)])
    trim.run_deck("deck", tmp_path / "search.spice", runner, fallback_after=ngspice_run.FROM_START)
    stopped, _ = fake_runner([(0, FALLBACK + "\ndoAnalyses: TRAN:  Timestep too small")])
    with pytest.raises(trim.MeasureError):
        trim.run_deck("deck", tmp_path / "search.spice", stopped, fallback_after=ngspice_run.FROM_START)


def test_compile_fails_on_a_bad_source(tmp_path):
    print("checking that a logic that does not compile fails the bench")
    root = tmp_path / "root"
    (root / "rtl").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "rtl" / "trim_sar.sv").write_text("module trim_sar(; endmodule\n")
    shutil.copy(ROOT / "benches" / "trim_sar_cosim.sv", root / "benches")
    with pytest.raises(trim.MeasureError):
        trim.compile_logic(root, tmp_path)


# trim_sar in d_cosim against the ideal regulator

def cosim_bench(folder, untrimmed, vtrim):
    folder.mkdir()
    (folder / "empty.spice").write_text("* no models\n")
    ldo = STAND_IN.format(untrimmed=untrimmed, step=STEP)
    return trim.run_bench(ROOT, folder, "empty.spice", "empty.spice", ldo, VDD_DIG, vtrim)


def test_cosim_search_and_held_code(tmp_path):
    print("checking trim_sar against an ideal regulator 7 steps high: code 9, held over the grid")
    figures = cosim_bench(tmp_path / "high", 1.8 + 7 * STEP, 1.8)
    assert figures == {"trim_code": "9", "predicted_code": "9", "code_miss_steps": "0",
                       "untrimmed_pct": f"{trim.error_pct(1.8 + 7 * STEP):.4f}", "error_pct": "0.0000"}
    print("checking an ideal regulator 2.4 steps low: code 18")
    figures = cosim_bench(tmp_path / "low", 1.8 - 2.4 * STEP, 1.8)
    assert figures["trim_code"] == "18"
    assert float(figures["error_pct"]) == pytest.approx(100 * 0.4 * STEP / 1.8, abs=1e-4)


def test_cosim_runs_in_a_folder_named_with_a_dot(tmp_path):
    print("checking trim_sar in d_cosim from a folder named ci-clone.7Kz2: code 9")
    figures = cosim_bench(tmp_path / "ci-clone.7Kz2", 1.8 + 7 * STEP, 1.8)
    assert figures["trim_code"] == "9"


def test_cosim_offset_vtrim_skips_the_grid(tmp_path):
    print("checking VTRIM 2.5% low and high: codes 3 and 29, no held grid")
    low = cosim_bench(tmp_path / "low", 1.8, 1.755)
    high = cosim_bench(tmp_path / "high", 1.8, 1.845)
    assert (low["trim_code"], low["predicted_code"]) == ("3", "3")
    assert (high["trim_code"], high["predicted_code"]) == ("29", "29")
    assert "error_pct" not in low and "error_pct" not in high
    assert not list((tmp_path / "low").glob("trim_held_*"))


def test_cosim_held_deck_without_load_reads_the_reset_code(tmp_path):
    print("checking that a held deck whose load stays low shows code 16 and fails the read-back of 9")
    program = trim.compile_logic(ROOT, tmp_path)
    (tmp_path / "empty.spice").write_text("* no models\n")
    ldo = STAND_IN.format(untrimmed=1.8, step=STEP)
    text = trim.held_deck("empty.spice", "empty.spice", ldo, program, VDD_DIG, 9, 27.0, trim.HELD_STEP)
    assert "vload LOADSRC 0 1.2" in text
    path = tmp_path / "held.spice"
    output = trim.run_deck(text.replace("vload LOADSRC 0 1.2", "vload LOADSRC 0 0"), path)
    with pytest.raises(trim.MeasureError, match="code 16"):
        trim.check_held_pins(output, 9, VDD_DIG)
    trim.check_held_pins(trim.run_deck(text, path), 9, VDD_DIG)



def test_cosim_search_with_pd_high_fails(tmp_path):
    print("checking that trim_sar ignores the start with PD high, so the search read fails on CLK")
    program = trim.compile_logic(ROOT, tmp_path)
    (tmp_path / "empty.spice").write_text("* no models\n")
    ldo = STAND_IN.format(untrimmed=1.8 + 7 * STEP, step=STEP)
    text = trim.deck("empty.spice", "empty.spice", ldo, program.name, VDD_DIG, 1.8, trim.SEARCH_STEP, "w.data")
    assert "vpd PDSRC 0 0\n" in text
    trim.run_deck(text.replace("vpd PDSRC 0 0", f"vpd PDSRC 0 {VDD_DIG}"), tmp_path / "search.spice",
                  fallback_after=ngspice_run.FROM_START)
    wave = trim.read_waveform(tmp_path / "w.data", ["VOUT", "CMP"] + trim.PINS)
    with pytest.raises(trim.MeasureError, match="CLK edges at \\[\\]"):
        trim.read_search(wave, VDD_DIG)
