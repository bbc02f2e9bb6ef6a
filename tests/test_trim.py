# trim bench measurement tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def grid(vout_of):
    return [(vin, temp, load, vout_of(vin, temp, load))
            for vin in trim.HELD_VIN for temp in trim.HELD_TEMP for load in trim.HELD_LOAD]


def log_text(decisions, points):
    lines = ["some ngspice chatter"]
    lines += [f"decision {bit} {tried} {level}" for bit, tried, level in decisions]
    lines += [f"point {vin} {temp} {load} {vout}" for vin, temp, load, vout in points]
    return "\n".join(lines)


def test_error_of_known_output():
    print("checking the error of 1.818 V and 1.782 V")
    assert trim.error_pct(1.818) == pytest.approx(1.0)
    assert trim.error_pct(1.782) == pytest.approx(-1.0)


def test_worst_point_either_order_and_sign():
    print("checking that the worst point wins from either end of the list")
    points = grid(lambda vin, temp, load: 1.8)
    high = (2.1, -20.0, 2e-3, 1.809)
    low = (3.6, 85.0, 10e-6, 1.7982)
    for order in ([high, low], [low, high]):
        assert trim.worst_point(points[2:] + order) == high
    below = (3.6, 85.0, 10e-6, 1.785)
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
        trim.parse_log("point 3.3 27 2e-4 nan-ish")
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
