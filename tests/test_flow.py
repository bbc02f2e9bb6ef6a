# flow report reader tests

import importlib.util
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    return (CASES / name).read_text()


def make_run(tmp_path, drc="clean_drc.rpt", metrics="clean_metrics.json", timing="met_timing.rpt",
             kit_drc="clean_kit_drc.lyrdb"):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "trim_sar" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "trim_sar" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    shutil.copy(CASES / timing, reports / "5_route_timing.rpt")
    if kit_drc:
        (tmp_path / run.DRC_FOLDER).mkdir()
        shutil.copy(CASES / kit_drc, tmp_path / run.DRC_FOLDER / "trim_sar_trim_sar_full.lyrdb")
    return reports, logs


def path_blocks(text):
    return re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]


def test_clean_run_figures(tmp_path):
    print("reading the clean routed run")
    make_run(tmp_path)
    figures = run.read_figures(tmp_path)
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(398.1154, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1059, abs=1e-4)
    assert figures["slacks"][("fast", "max")] == pytest.approx(399.1107, abs=1e-4)
    assert figures["slacks"][("slow", "min")] == pytest.approx(0.3267, abs=1e-4)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    print("running the script on the clean run without the flow")
    make_run(tmp_path)
    monkeypatch.setattr("sys.argv", ["run.py", "--reports-only", str(tmp_path)])
    assert run.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 398.1154" in lines
    assert "hold_slack_ns = 0.1059" in lines


def test_drc_violations_counted(tmp_path):
    print("counting the router's eight violations after one iteration")
    assert run.count_drc(case("short_drc.rpt")) == 8
    assert run.count_drc(case("clean_drc.rpt")) == 0
    make_run(tmp_path, drc="short_drc.rpt", metrics="short_metrics.json")
    assert run.read_figures(tmp_path)["violations"] == 8


def test_electrical_violations_added():
    print("adding slew, capacitance, fanout and antenna counts to the routing count")
    metrics = json.loads(case("short_metrics.json"))
    metrics["detailedroute__timing__drv__max_slew"] = 3
    metrics["detailedroute__timing__drv__max_cap"] = 5
    metrics["detailedroute__timing__drv__max_fanout"] = 7
    metrics["detailedroute__antenna__violating__nets"] = 11
    counts = run.read_metrics(json.dumps(metrics))
    assert counts == {"routing DRC": 8, "antenna": 11, "max slew": 3,
                      "max capacitance": 5, "max fanout": 7}
    assert sum(counts.values()) == 34


def test_negative_slack_stays_negative():
    print("reading a run whose clock was cut to 300 ns and hold uncertainty raised to 1 ns")
    slacks = run.read_slacks(case("violated_timing.rpt"))
    assert run.worst(slacks, "max") == pytest.approx(-301.8846, abs=1e-4)
    assert run.worst(slacks, "min") == pytest.approx(-0.8441, abs=1e-4)
    assert slacks[("slow", "min")] == pytest.approx(-0.6233, abs=1e-4)


def test_violated_zero_stays_negative():
    print("reading a miss smaller than the report's last digit")
    text = case("met_timing.rpt").replace("0.1059   slack (MET)", "-0.0000   slack (VIOLATED)")
    slacks = run.read_slacks(text)
    assert slacks[("fast", "min")] == pytest.approx(-1e-4)
    assert run.worst(slacks, "min") < 0


def test_worst_corner_either_order():
    print("picking the worst corner with slow first and with fast first")
    blocks = path_blocks(case("met_timing.rpt"))
    slow = [block for block in blocks if "\nCorner: slow\n" in block]
    fast = [block for block in blocks if "\nCorner: fast\n" in block]
    assert len(slow) == len(fast) == 4
    for order in (slow + fast, fast + slow, list(reversed(blocks))):
        slacks = run.read_slacks("".join(order))
        assert run.worst(slacks, "max") == pytest.approx(398.1154, abs=1e-4)
        assert run.worst(slacks, "min") == pytest.approx(0.1059, abs=1e-4)


def test_worst_path_within_a_corner():
    print("keeping the lower of two setup paths at one corner in either order")
    blocks = path_blocks(case("violated_timing.rpt"))
    slow_setup = [block for block in blocks
                  if "\nCorner: slow\n" in block and "\nPath Type: max\n" in block]
    rest = [block for block in blocks if block not in slow_setup]
    assert len(slow_setup) == 2
    for order in (slow_setup, list(reversed(slow_setup))):
        slacks = run.read_slacks("".join(order + rest))
        assert slacks[("slow", "max")] == pytest.approx(-301.8846, abs=1e-4)


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "5_route_timing.rpt", "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    print(f"removing {name}")
    reports, logs = make_run(tmp_path)
    for folder in (reports, logs):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(run.ReportError):
        run.read_figures(tmp_path)


def test_missing_run_exits_nonzero(tmp_path, monkeypatch):
    print("running the script on an empty folder")
    monkeypatch.setattr("sys.argv", ["run.py", "--reports-only", str(tmp_path)])
    assert run.main() == 1


@pytest.mark.parametrize("garble", [
    ("398.1154   slack (MET)", "398.1l54   slack (MET)"),
    ("398.1154   slack (MET)", "-398.1154   slack (MET)"),
    ("0.1059   slack (MET)", "0.1059   slack (VIOLATED)"),
    ("0.1059   slack (MET)", "0.1059"),
    ("Corner: fast\n", "\n"),
    ("Path Type: min\n", "Path Type: typ\n"),
    ("Corner: slow\n", "Corner: nokit\n"),
])
def test_garbled_timing_fails(garble):
    print(f"garbling {garble[0].strip()!r}")
    text = case("met_timing.rpt")
    assert garble[0] in text
    with pytest.raises(run.ReportError):
        run.read_slacks(text.replace(garble[0], garble[1], 1))


def test_truncated_timing_fails():
    print("cutting the fast corner's hold path")
    blocks = path_blocks(case("met_timing.rpt"))
    assert "\nCorner: fast\n" in blocks[-1] and "\nPath Type: min\n" in blocks[-1]
    kept = [block for block in blocks
            if not ("\nCorner: fast\n" in block and "\nPath Type: min\n" in block)]
    with pytest.raises(run.ReportError, match="no min path at corner fast"):
        run.read_slacks("".join(kept))
    with pytest.raises(run.ReportError):
        run.read_slacks("")
    with pytest.raises(run.ReportError):
        run.read_slacks("No paths found.\n" + case("met_timing.rpt"))


def test_garbled_drc_fails():
    print("adding an unknown line to the DRC report")
    with pytest.raises(run.ReportError):
        run.count_drc(case("short_drc.rpt") + "Completing 100% with 8 violations.\n")
    with pytest.raises(run.ReportError):
        run.count_drc("\tsrcs: net:clk\n")


@pytest.mark.parametrize("edit", [
    lambda metrics: metrics.pop("detailedroute__timing__drv__max_slew"),
    lambda metrics: metrics.update({"detailedroute__route__drc_errors": "0"}),
    lambda metrics: metrics.update({"detailedroute__timing__drv__max_cap": -1}),
    lambda metrics: metrics.update({"detailedroute__timing__drv__max_fanout": 0.5}),
])
def test_garbled_metrics_fail(edit):
    print("editing one routing metric")
    metrics = json.loads(case("clean_metrics.json"))
    edit(metrics)
    with pytest.raises(run.ReportError):
        run.read_metrics(json.dumps(metrics))


def test_unreadable_metrics_fail():
    print("reading metrics that are not JSON")
    with pytest.raises(run.ReportError):
        run.read_metrics(case("clean_metrics.json")[:-40])
    with pytest.raises(run.ReportError):
        run.read_metrics("[]")


def test_drc_report_and_metrics_must_agree(tmp_path):
    print("pairing the clean DRC report with the metrics of eight violations")
    make_run(tmp_path, metrics="short_metrics.json")
    with pytest.raises(run.ReportError, match="lists 0 violations"):
        run.read_figures(tmp_path)


def test_failed_step_exits_nonzero(tmp_path, monkeypatch, capsys):
    print("letting the placement step fail without running the flow")
    calls = []

    def fake_make(command, **options):
        calls.append(command[-1])
        return subprocess.CompletedProcess(command, 2 if command[-1] == "place" else 0)

    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setattr(run.subprocess, "run", fake_make)
    monkeypatch.setattr("sys.argv", ["run.py", str(tmp_path / "run")])
    assert run.main() == 1
    assert calls == ["synth", "floorplan", "place"]
    assert "make place failed with exit code 2" in capsys.readouterr().err


def test_missing_flow_home_exits_nonzero(tmp_path, monkeypatch):
    print("running without FLOW_HOME")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr("sys.argv", ["run.py", str(tmp_path)])
    assert run.main() == 1


# Final GDS: kit DRC report and minimum-area patches
def test_kit_drc_violations_counted(tmp_path):
    print("reading a kit DRC report with two M2.d and one M3.d violations")
    make_run(tmp_path, kit_drc="min_area_kit_drc.lyrdb")
    figures = run.read_figures(tmp_path)
    assert figures["counts"]["kit DRC"] == 3
    assert figures["violations"] == 3
    assert run.count_kit_drc(case("min_area_kit_drc.lyrdb")) == {"M2.d": 2, "M3.d": 1}


def test_clean_kit_drc_counts_nothing():
    print("reading a clean kit DRC report")
    assert run.count_kit_drc(case("clean_kit_drc.lyrdb")) == {}


def test_missing_kit_drc_fails(tmp_path):
    print("checking that a run without a kit DRC report fails")
    make_run(tmp_path, kit_drc=None)
    with pytest.raises(run.ReportError, match="0 kit DRC reports"):
        run.read_figures(tmp_path)


@pytest.mark.parametrize("edit", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("<items>", "<entries>").replace("</items>", "</entries>"),
    lambda text: text.replace("<category>'M3.d'</category>", "<category></category>"),
])
def test_garbled_kit_drc_fails(edit):
    print("checking that a truncated or garbled kit DRC report fails")
    with pytest.raises(run.ReportError):
        run.count_kit_drc(edit(case("min_area_kit_drc.lyrdb")))


def landing_layout(path, shapes):
    """A trim_sar cell of boxes in um, each (layer, datatype, left, bottom, right, top)"""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trim_sar")
    for number, datatype, *corners in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(*corners))
    layout.write(str(path))


def read_metal(path, number):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.find_layer(number, 0))).merged(), layout.dbu


def test_min_area_patches(tmp_path):
    print("patching four landings: free, blocked on the right, boxed in, and one on Metal3")
    shapes = [
        (10, 0, 0.0, 0.0, 0.21, 0.29),
        (10, 0, 5.0, 0.0, 5.21, 0.29), (10, 0, 5.51, 0.0, 7.0, 0.2),
        (10, 0, 10.0, 0.0, 10.21, 0.29), (10, 0, 9.0, 0.0, 9.79, 0.29), (10, 0, 10.42, 0.0, 11.2, 0.29),
        (10, 0, 9.0, 0.5, 11.2, 0.71), (10, 0, 9.0, -0.42, 11.2, -0.21),
        (30, 0, 20.0, 0.0, 20.29, 0.21),
    ]
    landing_layout(tmp_path / "in.gds", shapes)
    patched, unpatched = run.patch_min_area(tmp_path / "in.gds", tmp_path / "out.gds")
    assert (patched, unpatched) == (3, 1)

    metal2, dbu = read_metal(tmp_path / "out.gds", 10)
    boxes = sorted((round(p.bbox().left * dbu, 3), round(p.bbox().right * dbu, 3), round(p.bbox().bottom * dbu, 3),
                    round(p.bbox().top * dbu, 3)) for p in metal2.each())
    assert (-0.145, 0.355, 0.0, 0.29) in boxes
    assert (4.71, 5.21, 0.0, 0.29) in boxes
    assert (10.0, 10.21, 0.0, 0.29) in boxes
    assert metal2.space_check(round(0.21 / dbu)).is_empty()

    metal3, _ = read_metal(tmp_path / "out.gds", 30)
    box = next(metal3.each()).bbox()
    assert (box.width() * dbu, box.height() * dbu) == pytest.approx((0.29, 0.5))
    assert box.bottom * dbu == pytest.approx(-0.145)


def test_min_area_wrong_cell_fails(tmp_path):
    print("checking that a GDS without a trim_sar cell fails")
    landing_layout(tmp_path / "in.gds", [(10, 0, 0.0, 0.0, 0.21, 0.29)])
    with pytest.raises(run.FlowError, match="0 cells named other"):
        run.patch_min_area(tmp_path / "in.gds", tmp_path / "out.gds", cell_name="other")
