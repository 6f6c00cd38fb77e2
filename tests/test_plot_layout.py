import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_layout  # noqa: E402
from plot_layout import LayoutError, load, scale_bar  # noqa: E402


def write_gds(path, with_layers=True):
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    if with_layers:
        unit.shapes(layout.layer(89, 44)).insert(db.Box(0, 0, 1000, 1000))
        unit.shapes(layout.layer(70, 20)).insert(db.Box(-140, -140, 1140, 1140))
    else:
        unit.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 1000, 1000))
    top = layout.create_cell("tiny")
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0), db.Vector(2000, 0), db.Vector(0, 2000), 3, 2))
    if with_layers:
        top.shapes(layout.layer(68, 20)).insert(db.Box(-500, -500, 5500, -200))
        ring = db.Region(db.Box(6000, 0, 9000, 3000)) - db.Region(db.Box(7000, 1000, 8000, 2000))
        top.shapes(layout.layer(69, 20)).insert(ring)
    top.shapes(layout.layer(68, 5)).insert(db.Text("vss", db.Trans(2500, -350)))
    top.shapes(layout.layer(71, 5)).insert(db.Text("x", db.Trans(500, 500)))
    unit.shapes(layout.layer(68, 5)).insert(db.Text("inner", db.Trans(0, 0)))
    layout.write(str(path))


def test_arrayed_cell_flattened_with_top_labels(tmp_path):
    gds = tmp_path / "tiny.gds"
    write_gds(gds)
    shapes, labels, box = load(gds)
    assert len(shapes["capm"]) == 6
    assert len(shapes["met1"]) == 1
    assert len(shapes["met2"]) == 1 and len(shapes["met2"][0]) > 4
    assert sorted(text for text, *_ in labels) == ["vss", "x"]
    assert box == pytest.approx((-0.5, -0.5, 9.0, 3.14))


def test_picture_written_small(tmp_path):
    gds, png = tmp_path / "tiny.gds", tmp_path / "tiny.png"
    write_gds(gds)
    assert plot_layout.main([str(gds), "-o", str(png)]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 300_000


def test_scale_bar_is_a_round_fifth_or_less():
    assert scale_bar(100) == 20
    assert scale_bar(24) == 2
    assert scale_bar(260) == 50


def test_missing_or_empty_layout_fails(tmp_path):
    with pytest.raises(LayoutError):
        load(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(LayoutError):
        load(garbled)
    bare = tmp_path / "bare.gds"
    write_gds(bare, with_layers=False)
    with pytest.raises(LayoutError):
        load(bare)
    write_gds(bare)
    with pytest.raises(LayoutError):
        load(bare, "dtc")
    assert plot_layout.main([str(tmp_path / "absent.gds"), "-o", str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()
