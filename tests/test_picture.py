# ============================================================================
# test_picture.py    layout picture and outline
# ============================================================================

import struct

import klayout.db as db
import pytest

from overtrim import picture
from overtrim.picture import PictureError


def gds(path, cells=("opamp",), shapes=True):
    """A layout whose first cell holds two boxes and an instance of a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(8, 0)
    made = [layout.create_cell(name) for name in cells]
    if made and shapes:
        made[0].shapes(metal).insert(db.Box(-1500, -500, 40000, 20000))
        made[0].shapes(layout.layer(126, 0)).insert(db.Box(0, 0, 12345, 30250))
        child = layout.create_cell("unit")
        child.shapes(metal).insert(db.Box(0, 0, 5000, 5000))
        made[0].insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(60000, 1000))))
        for cell in made[1:]:
            cell.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------------------
# Outline
# ---------------------------------------------------------------------------
def test_outline_is_the_bounding_box(tmp_path):
    path = gds(tmp_path / "opamp.gds")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cells()[0].dbbox()
    found = picture.outline(path)
    assert (found["left"], found["bottom"], found["right"], found["top"]) == (box.left, box.bottom, box.right, box.top)
    assert (found["left"], found["bottom"], found["right"], found["top"]) == (-1.5, -0.5, 65.0, 30.25)
    assert found["width"] == pytest.approx(66.5) and found["height"] == pytest.approx(30.75)
    assert found["area"] == pytest.approx(66.5 * 30.75)
    assert found["cell"] == "opamp"


@pytest.mark.parametrize("make, message", [
    (lambda path: path,                                       "not found"),
    (lambda path: gds(path, cells=()),                        "no top cell"),
    (lambda path: gds(path, cells=("opamp", "spare")),        "2 top cells"),
    (lambda path: gds(path, shapes=False),                    "holds no shapes"),
    (lambda path: path.write_text("not a layout\n") and path, "not a readable layout"),
])
def test_bad_gds_fails(tmp_path, make, message):
    path = make(tmp_path / "opamp.gds")
    with pytest.raises(PictureError, match=message):
        picture.outline(path)


# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------
# A margin of 2 % of the longer side on every side; past twice as high as wide the box is widened
@pytest.mark.parametrize("width, height, expected", [
    (100.0, 50.0,  415),
    (50.0,  100.0, 1541),
    (10.0,  100.0, 1600),
])
def test_frame_keeps_aspect_up_to_the_tallest(width, height, expected):
    box, pixels = picture.frame(db.DBox(0, 0, width, height), 800)
    assert pixels == expected
    assert db.DBox(0, 0, width, height).inside(box)


def test_picture_is_written_at_width(tmp_path):
    path = gds(tmp_path / "opamp.gds")
    png = tmp_path / "doc" / "opamp_layout.png"
    found = picture.render(path, png)
    assert png_size(png) == found["pixels"]
    assert found["pixels"][0] == 800 and 370 <= found["pixels"][1] <= 390
    assert png.stat().st_size < 200 * 1024
    assert found["area"] == picture.outline(path)["area"]


def test_missing_layer_properties_fail(tmp_path, monkeypatch):
    with pytest.raises(PictureError, match="no layer properties"):
        picture.layer_properties(tmp_path / "none.lyp")
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PictureError, match="no layer properties"):
        picture.layer_properties()


def test_kit_layer_properties_are_found(monkeypatch):
    monkeypatch.delenv("KLAYOUT_PATH", raising=False)
    assert picture.layer_properties().name == "sg13g2.lyp"


@pytest.mark.parametrize("make", [lambda path: path, lambda path: gds(path, cells=())])
def test_main_fails_and_writes_nothing(tmp_path, capsys, make):
    path = make(tmp_path / "opamp.gds")
    png = tmp_path / "opamp_layout.png"
    assert picture.main([str(path), str(png)]) == 1
    assert "picture:" in capsys.readouterr().err
    assert not png.exists()
