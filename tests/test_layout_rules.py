import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "layout_rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)


def draw(folder, boxes, name="case.gds"):
    """Writes one top cell with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layout_rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def figures(path, capsys):
    assert layout_rules.main([path]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            printed[key] = float(value)
    return printed


# LU.b

def test_nplus_near_a_tie_holds(tmp_path, capsys):
    # the far end of the N+ area is 19 um from the tie
    path = draw(tmp_path, [("activ", 0, 0, 2, 1)] + tie(19, 0))
    assert figures(path, capsys)["lu_b_violations"] == 0


def test_nplus_far_from_a_tie_breaks(tmp_path, capsys):
    path = draw(tmp_path, [("activ", 0, 0, 2, 1)] + tie(21, 0))
    assert figures(path, capsys)["lu_b_violations"] == 1


def test_every_part_of_a_long_nplus_strip_counts(tmp_path, capsys):
    # the strip touches the reach of the tie but runs 10 um past it
    path = draw(tmp_path, [("activ", 0, 0, 40, 1)] + tie(-10, 0))
    assert figures(path, capsys)["lu_b_violations"] == 1


def test_reach_is_a_distance_not_a_box(tmp_path, capsys):
    # 15 um away in x and y is 21.2 um away
    path = draw(tmp_path, [("activ", 0, 0, 1, 1)] + tie(16, 16))
    assert figures(path, capsys)["lu_b_violations"] == 1


def test_a_tie_without_contact_is_no_tie(tmp_path, capsys):
    boxes = [("activ", 0, 0, 2, 2)] + [box for box in tie(10, 0) if box[0] != "cont"]
    assert figures(draw(tmp_path, boxes), capsys)["lu_b_violations"] == 1


def test_nplus_inside_a_well_is_left_out(tmp_path, capsys):
    path = draw(tmp_path, [("activ", 0, 0, 2, 2), ("nwell", -1, -1, 3, 3), ("metal1", 0, 0, 1, 1)])
    printed = figures(path, capsys)
    assert printed["lu_b_violations"] == 0
    assert printed["nplus_area_um2"] == 0


def test_nplus_area_is_measured(tmp_path, capsys):
    path = draw(tmp_path, [("activ", 0, 0, 2, 3)] + tie(5, 0))
    assert figures(path, capsys)["nplus_area_um2"] == pytest.approx(6.0)


# wide-line space

@pytest.mark.parametrize("layer, width, space, run, expected", [
    ("metal1", 0.5, 0.20, 5, 1),      # wide, too close
    ("metal1", 0.5, 0.25, 5, 0),
    ("metal1", 0.25, 0.20, 5, 0),     # neither line is wide
    ("metal1", 0.5, 0.20, 0.8, 0),    # run too short
    ("metal3", 0.5, 0.23, 5, 1),
    ("metal3", 0.5, 0.25, 5, 0),
    ("metal5", 0.35, 0.23, 5, 0),     # 0.35 um is wide on Metal1 only
    ("metal2", 12, 0.5, 12, 1),       # width and run past 10 um
    ("metal2", 12, 0.65, 12, 0),
    ("metal2", 12, 0.5, 8, 0),        # run under 10 um
    ("topmetal2", 6, 4, 60, 1),
    ("topmetal2", 6, 5.5, 60, 0),
    ("topmetal2", 6, 4, 40, 0),       # run under 50 um
])
def test_space_beside_a_wide_line(tmp_path, capsys, layer, width, space, run, expected):
    boxes = [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + 0.3, run)]
    assert figures(draw(tmp_path, boxes), capsys)["wide_space_violations"] == expected


def test_a_wide_line_on_either_side_counts(tmp_path, capsys):
    boxes = [("metal2", 0, 0, 0.3, 5), ("metal2", 0.5, 0, 1.0, 5)]
    assert figures(draw(tmp_path, boxes), capsys)["wide_space_violations"] == 1


def test_violations_add_up(tmp_path, capsys):
    boxes = [("activ", 0, 0, 2, 2), ("metal1", 0, 0, 0.5, 5), ("metal1", 0.7, 0, 1.0, 5)]
    printed = figures(draw(tmp_path, boxes), capsys)
    assert (printed["lu_b_violations"], printed["wide_space_violations"], printed["violations"]) == (1, 1, 2)


# inputs that must fail

def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_missing_layout_fails(tmp_path):
    result = run_script(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a stream file")
    result = run_script(str(path))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_layout_with_nothing_to_check_fails(tmp_path):
    result = run_script(draw(tmp_path, []))
    assert result.returncode != 0


def test_strict_exit_on_violation(tmp_path):
    result = run_script(draw(tmp_path, [("activ", 0, 0, 2, 2)]), "--strict")
    assert result.returncode == 2
    assert "lu_b_violations = 1" in result.stdout


# the drawn dac_core, built from its script

def test_drawn_dac_core_meets_both_rules():
    root = SCRIPT.parents[1]
    build = subprocess.run(["make", "-s", "-C", str(root), "layout"], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run_script(str(root / "build" / "layout" / "dac_core.gds"), "--strict")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "nplus_area_um2 = 0.0" not in result.stdout
