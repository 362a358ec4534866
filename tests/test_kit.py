# ============================================================================
# test_kit.py    layer table read from the kit
# ============================================================================

import re

import pytest

from overtrim.layout import kit
from overtrim.layout.kit import KitError

# The kit's stream map names each routing layer's drawing, pin and label
# numbers apart from its layer properties file, so it reads them again.
MAP = kit.layer_table().parent / "sg13g2.map"


def stream_map():
    found = {}
    for line in MAP.read_text().splitlines():
        words = line.split()
        if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
            continue
        name, purpose, layer, datatype = words
        if name == "NAME":
            found[f"{purpose.split('/')[0]}.text"] = (int(layer), int(datatype))
        elif purpose.startswith("NET,"):
            found[name] = (int(layer), int(datatype))
        elif purpose == "PIN,LEFPIN":
            found[f"{name}.pin"] = (int(layer), int(datatype))
    return found


def test_routing_layers_agree_with_the_stream_map():
    mapped = stream_map()
    names = [name for name in kit.LAYERS if re.match(r"(Top)?Metal\d", name)]
    assert len(names) == 7 + 2 * len(kit.LABELLED)
    for name in names:
        assert kit.LAYERS[name] == mapped[name], name


def test_front_end_layers():
    assert kit.LAYERS["Activ"] == (1, 0)
    assert kit.LAYERS["pSD"] == (14, 0)
    assert kit.LAYERS["NWell"] == (31, 0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(KitError, match="not a readable layer table"):
        kit.read_layers(tmp_path / "none.lyp")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_bytes(b"\x00\x17<layer-properties><properties><name>Activ")
    with pytest.raises(KitError, match="not a readable layer table"):
        kit.read_layers(path)


def test_table_without_a_layer_fails(tmp_path):
    text = kit.layer_table().read_text()
    path = tmp_path / "short.lyp"
    path.write_text(text.replace("<name>pSD.drawing</name>", "<name>pSD.other</name>"))
    with pytest.raises(KitError, match="pSD.drawing"):
        kit.read_layers(path)


def test_table_found_under_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("KLAYOUT_PATH", raising=False)
    assert kit.layer_table().name == "sg13g2.lyp"
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no layer properties file"):
        kit.layer_table()
