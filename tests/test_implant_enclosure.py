import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from implant_enclosure import LayoutError, enclosure_errors, main  # noqa: E402

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def um(value):
    return round(value * 1000)


def write(path, shapes, top="top", child_shapes=()):
    """shapes: [(layer, x1, y1, x2, y2)] in um in the top cell; child_shapes in a cell placed at (10, 0) um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, x1, y1, x2, y2 in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(10), 0)))
    layout.write(str(path))
    return path


def enclosed(layer, implant, x1, y1, x2, y2, left, bottom, right, top):
    """a diffusion box and its implant with the given enclosure on each side"""
    return [(layer, x1, y1, x2, y2), (implant, x1 - left, y1 - bottom, x2 + right, y2 + top)]


def test_full_enclosure_passes_and_a_flush_side_is_one_edge(tmp_path):
    good = write(tmp_path / "good.gds", enclosed(DIFF, NSDM, 0, 0, 1, 1, 0.125, 0.125, 0.125, 0.125))
    assert enclosure_errors(good, "top") == {"nsd.5a": [], "psd.5a": []}
    flush = write(tmp_path / "flush.gds", enclosed(DIFF, NSDM, 0, 0, 1, 1, 0.125, 0.125, 0.0, 0.125))
    errors = enclosure_errors(flush, "top")
    assert errors["psd.5a"] == []
    assert len(errors["nsd.5a"]) == 1
    x1, y1, x2, y2 = errors["nsd.5a"][0]
    assert x1 == x2 == pytest.approx(1.0) and sorted((y1, y2)) == pytest.approx([0.0, 1.0])


def test_half_the_enclosure_fails_and_twice_passes(tmp_path):
    half = write(tmp_path / "half.gds", enclosed(TAP, PSDM, 0, 0, 1, 0.3, 0.06, 0.25, 0.25, 0.06))
    errors = enclosure_errors(half, "top")
    assert errors["nsd.5a"] == []
    assert len(errors["psd.5a"]) == 2
    one_short = write(tmp_path / "short.gds", enclosed(TAP, PSDM, 0, 0, 1, 0.3, 0.12, 0.125, 0.125, 0.125))
    assert len(enclosure_errors(one_short, "top")["psd.5a"]) == 1
    twice = write(tmp_path / "twice.gds", enclosed(TAP, PSDM, 0, 0, 1, 0.3, 0.25, 0.25, 0.25, 0.25))
    assert enclosure_errors(twice, "top")["psd.5a"] == []


def test_each_implant_judged_against_its_own_rule(tmp_path):
    # an n diffusion short on the right and a p tap short on top, in either order of drawing
    n_short = enclosed(DIFF, NSDM, 0, 0, 1, 1, 0.125, 0.125, 0.05, 0.125)
    p_short = enclosed(TAP, PSDM, 3, 0, 4, 0.3, 0.125, 0.125, 0.125, 0.05)
    for shapes in (n_short + p_short, p_short + n_short):
        errors = enclosure_errors(write(tmp_path / "both.gds", shapes), "top")
        assert [edge[0] for edge in errors["nsd.5a"]] == [pytest.approx(1.0)]
        assert [edge[1] for edge in errors["psd.5a"]] == [pytest.approx(0.3)]


def test_shapes_of_placed_cells_are_counted(tmp_path):
    gds = write(tmp_path / "child.gds", [(NSDM, 9.9, -0.125, 11.125, 1.125)], child_shapes=[(DIFF, 0, 0, 1, 1)])
    errors = enclosure_errors(gds, "top")
    assert len(errors["nsd.5a"]) == 1
    assert errors["nsd.5a"][0][0] == pytest.approx(10.0)


def test_missing_or_empty_inputs_fail(tmp_path, capsys):
    with pytest.raises(LayoutError):
        enclosure_errors(tmp_path / "absent.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 20)
    with pytest.raises(LayoutError):
        enclosure_errors(garbled, "top")
    gds = write(tmp_path / "good.gds", enclosed(DIFF, NSDM, 0, 0, 1, 1, 0.2, 0.2, 0.2, 0.2))
    with pytest.raises(LayoutError):
        enclosure_errors(gds, "nokit")
    no_diffusion = write(tmp_path / "metal.gds", [((68, 20), 0, 0, 1, 1)])
    with pytest.raises(LayoutError):
        enclosure_errors(no_diffusion, "top")
    assert main([str(tmp_path / "absent.gds"), "--top", "top"]) == 2
    assert main([str(gds), "--top", "top"]) == 0
    flush = write(tmp_path / "flush.gds", enclosed(DIFF, NSDM, 0, 0, 1, 1, 0.0, 0.2, 0.2, 0.2))
    assert main([str(flush), "--top", "top"]) == 1
    out = capsys.readouterr().out
    assert "top: nsd.5a: 1 of 'min. enclosure of diffusion or tap by nsdm: 0.125 um' at (0, " in out
    assert "top: psd.5a: 0 of" in out


def draw(script, out):
    subprocess.run([sys.executable, str(script), "--out", str(out)], check=True, cwd=script.parents[1])
    return out


def test_dtc_layout_meets_both_rules_and_the_flush_patch_breaks_them(tmp_path):
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "dtc.py", copy / "layout" / "dtc.py")
    product = enclosure_errors(draw(copy / "layout" / "dtc.py", tmp_path / "dtc.gds"), "dtc")
    assert product == {"nsd.5a": [], "psd.5a": []}

    patch = ROOT / "tests" / "cases" / "dtc_implant_flush.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], check=True, cwd=copy)
    planted = enclosure_errors(draw(copy / "layout" / "dtc.py", tmp_path / "flush.gds"), "dtc")
    # the ends of the array's rows, where the units' strips stop, from the script that was drawn
    spec = importlib.util.spec_from_file_location("planted_dtc", copy / "layout" / "dtc.py")
    drawn = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drawn)
    width = round(drawn.COLUMNS * drawn.UNIT_W, 3)
    for rule in ("nsd.5a", "psd.5a"):
        xs = {round(edge[0], 3) for edge in planted[rule] if edge[0] == edge[2]}
        assert 0.0 in xs and width in xs, rule

