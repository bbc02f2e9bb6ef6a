# trim bench measurement tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def grid(vout_of, drift=0.0):
    return [(vin, temp, load, vout_of(vin, temp, load), drift)
            for vin in trim.HELD_VIN for temp in trim.HELD_TEMP for load in trim.HELD_LOAD]


def log_text(decisions, points):
    lines = ["some ngspice chatter"]
    lines += [f"decision {bit} {tried} {level}" for bit, tried, level in decisions]
    lines += [f"point {vin} {temp} {load} {vout} {drift}" for vin, temp, load, vout, drift in points]
    return "\n".join(lines)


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


def test_search_replay_rounds_and_keeps_bits():
    print("checking the replay of a search that ends on code 9")
    decisions = [(4, 16, 1.0), (3, 8, 0.0), (2, 12, 1.0), (1, 10, 1.0), (0, 9, 0.0)]
    assert trim.search_code(decisions) == 9
    inverted = [(bit, tried, 1.0 - level) for bit, tried, level in decisions]
    with pytest.raises(trim.MeasureError):
        trim.search_code(inverted)


def test_search_replay_all_high_and_all_low():
    print("checking codes 0 and 31")
    low = [(4, 16, 1.0), (3, 8, 1.0), (2, 4, 1.0), (1, 2, 1.0), (0, 1, 1.0)]
    high = [(4, 16, 0.0), (3, 24, 0.0), (2, 28, 0.0), (1, 30, 0.0), (0, 31, 0.0)]
    assert trim.search_code(low) == 0
    assert trim.search_code(high) == 31


def test_parse_log_round_trip():
    print("checking that a printed log reads back")
    decisions = [(4, 16, 1.0), (3, 8, 0.0), (2, 12, 1.0), (1, 10, 1.0), (0, 9, 0.0)]
    points = grid(lambda vin, temp, load: 1.8 + 0.001 * vin)
    got_decisions, got_points = trim.parse_log(log_text(decisions, points))
    assert got_decisions == decisions
    assert got_points == points
    trim.check_grid(got_points)


def test_missing_point_fails():
    print("checking that a missing point fails")
    points = grid(lambda vin, temp, load: 1.8)[1:]
    with pytest.raises(trim.MeasureError):
        trim.check_grid(points)


def test_garbled_lines_fail():
    print("checking that garbled lines fail")
    with pytest.raises(trim.MeasureError):
        trim.parse_log("point 3.3 27 2e-4 nan-ish 0")
    with pytest.raises(trim.MeasureError):
        trim.parse_log("point 3.3 27 2e-4 1.8")
    with pytest.raises(trim.MeasureError):
        trim.parse_log("decision four 16 1.0")
    with pytest.raises(trim.MeasureError):
        trim.worst_point([])


def test_missing_decision_fails():
    print("checking that a search with a missing step fails")
    with pytest.raises(trim.MeasureError):
        trim.search_code([(4, 16, 1.0), (3, 8, 0.0), (1, 10, 1.0), (0, 9, 0.0)])


def test_final_code_must_agree():
    print("checking that the held code agrees with the decisions")
    trim.check_final("final 9", 9)
    with pytest.raises(trim.MeasureError):
        trim.check_final("final 16", 9)
    with pytest.raises(trim.MeasureError):
        trim.check_final("no such line", 9)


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
    assert trim.stepped_pwl(schedule, 0, 10e-6) == "pwl(0 0 1e-05 2.1 7e-05 2.1 7.1e-05 2.4)"
    assert trim.stepped_pwl(schedule, 1, 10e-6) == "pwl(0 0 1e-05 1e-05 7e-05 1e-05 7.1e-05 1e-05)"


def test_held_deck_holds_the_code():
    print("checking that the held-code deck drives code 9 with TRIM_HALF low")
    text = trim.held_deck("header.spice", "cells.spice", "* ldo", 1.2, 9, -20.0, trim.HELD_STEP)
    assert "vcode0 CODE0 0 pwl(0 0 1e-05 1.2)" in text
    assert "vcode1 CODE1 0 pwl(0 0 1e-05 0.0)" in text
    assert "vcode3 CODE3 0 pwl(0 0 1e-05 1.2)" in text
    assert "rhalf LOW TRIM_HALF 1k" in text
    assert "option temp=-20.0" in text
    assert text.count("echo point ") == len(trim.HELD_VIN) * len(trim.HELD_LOAD)
    assert "tran 100n 0.00051 0 5e-07" in text


def test_search_deck_bounds_the_step():
    print("checking that every decision transient carries the maximum step")
    text = trim.deck("header.spice", "cells.spice", "* ldo", 1.2, trim.SEARCH_STEP)
    assert text.count("tran 10n 6.2e-06 0 2e-08") == trim.BITS
    assert "reset" not in text


def test_search_deck_starts_at_the_nominal_code():
    print("checking that the code sources start at 10000 with TRIM_HALF low")
    text = trim.deck("header.spice", "cells.spice", "* ldo", 1.2, trim.SEARCH_STEP)
    assert "vcode4 CODE4 0 pwl(0 1.2 5e-07 1.2 5.05e-07 1.2)" in text
    for bit in range(4):
        assert f"vcode{bit} CODE{bit} 0 pwl(0 0 5e-07 0 5.05e-07 0)" in text
    assert "vhalf HALFSRC 0 pwl(0 0 5e-07 0 5.05e-07 0)" in text


def test_code_edges_known_text():
    print("checking the control lines that move bit 3 from the applied to the tried code")
    lines = trim.set_edges("applied", "tried", 1.2).splitlines()
    assert len(lines) == 3 * trim.BITS
    assert lines[9] == "let level_before = 1.2 * (floor($applied / 8) - 2 * floor($applied / 16))"
    assert lines[10] == "let level_after = 1.2 * (floor($tried / 8) - 2 * floor($tried / 16))"
    assert lines[11] == "alter @vcode3[pwl] = [ 0 $&level_before 5e-07 $&level_before 5.05e-07 $&level_after ]"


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
    trim.check_run(0, "Note: Starting source stepping\nNote: Source stepping completed\n" + ENDED, "search.log")


def test_stopped_analysis_fails():
    print("checking that an aborted or failed ngspice run fails the bench")
    trim.check_run(0, "Note: Starting dynamic gmin stepping\npoint 2.1 27.0 1e-05 1.8 0", "held.log")
    stopped = [
        (0, "doAnalyses: TRAN:  Timestep too small; time = 6.4e-06: trouble with node \"vref\""),
        (0, "tran simulation(s) aborted"),
        (0, "Error: RHS \"v(vout)\" invalid"),
        (1, "point 2.1 27.0 1e-05 1.8 0"),
    ]
    for returncode, text in stopped:
        with pytest.raises(trim.MeasureError):
            trim.check_run(returncode, text, "held.log")


def test_search_accepts_fallback_only_when_asked(tmp_path):
    print("checking that the search deck may start from the transient fallback, the held decks not")
    runner, _ = fake_runner([(0, FALLBACK + "\n" + ENDED)])
    trim.run_deck("deck", tmp_path / "search.spice", runner, allow_fallback=True)
    stopped, _ = fake_runner([(0, FALLBACK + "\ndoAnalyses: TRAN:  Timestep too small")])
    with pytest.raises(trim.MeasureError):
        trim.run_deck("deck", tmp_path / "search.spice", stopped, allow_fallback=True)


def settling_text(drifts):
    return "\n".join(f"settling {name} {drift}" for name, drift in drifts.items())


def test_search_settling_known_drifts():
    print("checking the settling lines of the untrimmed run and the five decisions")
    drifts = {"nominal": 1e-5, "4": -2e-5, "3": 0.0, "2": 2.4e-4, "1": -2.4e-4, "0": 1e-6}
    trim.check_search_settled(settling_text(drifts))
    for name, drift in (("2", 5e-4), ("nominal", -5e-4), ("0", 3e-4)):
        print(f"checking that {drift * 1e3:g} mV at {name} fails")
        with pytest.raises(trim.MeasureError):
            trim.check_search_settled(settling_text({**drifts, name: drift}))


def test_search_settling_missing_or_garbled_fails():
    print("checking that a missing or garbled settling line fails")
    drifts = {"nominal": 1e-5, "4": 0.0, "3": 0.0, "2": 0.0, "1": 0.0, "0": 0.0}
    del drifts["3"]
    with pytest.raises(trim.MeasureError):
        trim.check_search_settled(settling_text(drifts))
    with pytest.raises(trim.MeasureError):
        trim.check_search_settled(settling_text({**drifts, "3": "nan(x)"}))
