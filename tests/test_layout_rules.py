# layout rule script tests

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

NUMBERS = rules.layer_numbers()


def draw(path, boxes, cell_name="test"):
    # Write a layout of boxes (layer, x1, y1, x2, y2) in um, beside a small tied NMOS area
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    background = [("Activ", -60, -60, -58, -58), ("Activ", -56, -60, -55, -59),
                  ("pSD", -56.1, -60.1, -54.9, -58.9), ("Metal1", -60, -60, -59.8, -59.8)]
    for name, x1, y1, x2, y2 in background + boxes:
        cell.shapes(layout.layer(*NUMBERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def pair(name, width, space, run, vertical=False, wide_first=True, narrow=0.2):
    # Two parallel lines: one of the given width, one narrow, a space apart over a common run
    first = (0, width) if wide_first else (0, narrow)
    second_width = narrow if wide_first else width
    second = (first[1] + space, first[1] + space + second_width)
    lines = [(first[0], 0, first[1], run), (second[0], 0, second[1], run)]
    if vertical:
        return [(name, x1, y1, x2, y2) for x1, y1, x2, y2 in lines]
    return [(name, y1, x1, y2, x2) for x1, y1, x2, y2 in lines]


def violations(tmp_path, boxes):
    return rules.check(draw(tmp_path / "test.gds", boxes), "test")


def test_tie_reach_known_distance(tmp_path):
    print("LU.b: N+ reaching 19 um from a tie passes, reaching 21 um fails beyond 20 um")
    tie = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]
    assert violations(tmp_path, tie + [("Activ", 18, 0, 20, 1)]) == []
    found = violations(tmp_path, tie + [("Activ", 20, 0, 22, 1)])
    assert found == ["LU.b: N+ at (21,0;22,1) lies more than 20.0 um from a substrate tie"]


def test_tie_reach_far_end_of_long_area(tmp_path):
    print("LU.b: a 40 um N+ strip tied at one end fails at its far end only")
    tie = [("Activ", -3, 0, -2, 1), ("pSD", -3.1, -0.1, -1.9, 1.1)]
    found = violations(tmp_path, tie + [("Activ", 0, 0, 40, 1)])
    assert found == ["LU.b: N+ at (18,0;40,1) lies more than 20.0 um from a substrate tie"]


def test_tie_reach_diagonal(tmp_path):
    print("LU.b: N+ 15 um across and 15 um up from a tie is 21.2 um away and fails")
    tie = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]
    assert len(violations(tmp_path, tie + [("Activ", 16, 16, 17, 17)])) == 1
    assert violations(tmp_path, tie + [("Activ", 14, 14, 15, 15)]) == []


def test_tie_reach_ignores_n_plus_in_well_and_untied_p_plus(tmp_path):
    print("LU.b: N+ inside NWell needs no substrate tie, and P+ in NWell is no tie")
    well = [("NWell", 29, -1, 33, 2), ("Activ", 30, 0, 32, 1)]
    assert violations(tmp_path, well) == []
    false_tie = [("NWell", -1, -1, 2, 2), ("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]
    found = violations(tmp_path, false_tie + [("Activ", 5, 0, 6, 1)])
    assert len(found) == 1


@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("wide_first", [True, False])
def test_metal1_wide_line_space(tmp_path, vertical, wide_first):
    print(f"Metal1: 0.5 um line, 0.20 um space fails, 0.23 um passes (vertical {vertical}, wide first {wide_first})")
    found = violations(tmp_path, pair("Metal1", 0.5, 0.20, 2.0, vertical, wide_first))
    assert len(found) == 1 and found[0].startswith("Metal1: 0.200 um")
    assert violations(tmp_path, pair("Metal1", 0.5, 0.23, 2.0, vertical, wide_first)) == []


def test_metal1_narrow_or_short_run_is_not_judged(tmp_path):
    print("Metal1: 0.20 um space between 0.3 um lines, or over a 0.9 um run, passes")
    assert violations(tmp_path, pair("Metal1", 0.3, 0.20, 2.0)) == []
    assert violations(tmp_path, pair("Metal1", 0.5, 0.20, 0.9)) == []


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metal_wide_line_space(tmp_path, name):
    print(f"{name}: 0.4 um line, 0.23 um space fails, 0.25 um passes, 0.39 um line is narrow")
    found = violations(tmp_path, pair(name, 0.4, 0.23, 2.0))
    assert len(found) == 1 and found[0].startswith(f"{name}: 0.230 um")
    assert violations(tmp_path, pair(name, 0.4, 0.25, 2.0)) == []
    assert violations(tmp_path, pair(name, 0.39, 0.23, 2.0)) == []


@pytest.mark.parametrize("name", ["Metal1", "Metal3"])
def test_very_wide_line_space(tmp_path, name):
    print(f"{name}: 12 um line over a 12 um run, 0.5 um space fails, 0.65 um passes, 8 um run passes")
    found = violations(tmp_path, pair(name, 12, 0.5, 12))
    assert len(found) == 1 and "wider than 10.0 um" in found[0]
    assert violations(tmp_path, pair(name, 12, 0.65, 12)) == []
    assert violations(tmp_path, pair(name, 12, 0.5, 8)) == []
    assert violations(tmp_path, pair(name, 9, 0.5, 12)) == []


def test_top_metal2_wide_line_space(tmp_path):
    print("TopMetal2: 6 um lines over a 60 um run, 4 um space fails, 5.5 um passes, 40 um run passes")
    found = violations(tmp_path, pair("TopMetal2", 6, 4, 60, narrow=2))
    assert len(found) == 1 and found[0].startswith("TopMetal2: 4.000 um")
    assert violations(tmp_path, pair("TopMetal2", 6, 5.5, 60, narrow=2)) == []
    assert violations(tmp_path, pair("TopMetal2", 6, 4, 40, narrow=2)) == []


def test_unreadable_file_fails(tmp_path):
    print("a file that is no GDS, a missing file and a missing cell fail")
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02 this is not a layout" * 8)
    assert rules.main([str(garbage)]) == 2
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert rules.main([draw(tmp_path / "other.gds", []), "--cell", "ldo_core"]) == 2


def test_missing_layer_fails(tmp_path):
    print("a layout without Activ and a layer map without Metal3 fail")
    layout = db.Layout()
    cell = layout.create_cell("test")
    cell.shapes(layout.layer(*NUMBERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    assert rules.main([str(tmp_path / "bare.gds"), "--cell", "test"]) == 2
    source = Path(rules.LAYER_PROPERTIES).read_text()
    (tmp_path / "partial.lyp").write_text(source.replace("<name>Metal3.drawing</name>", "<name>Gone</name>"))
    with pytest.raises(rules.RuleError, match="Metal3"):
        rules.layer_numbers(str(tmp_path / "partial.lyp"))


def test_exit_status_on_violation(tmp_path):
    print("a violation makes the script exit 1, a clean layout 0")
    assert rules.main([draw(tmp_path / "bad.gds", pair("Metal2", 0.5, 0.2, 2.0)), "--cell", "test"]) == 1
    assert rules.main([draw(tmp_path / "good.gds", pair("Metal2", 0.5, 0.3, 2.0)), "--cell", "test"]) == 0
