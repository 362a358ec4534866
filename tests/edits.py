# ============================================================================
# edits.py    small layout, netlist and record edits shared by the tests
# ============================================================================

import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from overtrim.layout.kit import LAYERS

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def listed_miss(key):
    """Marker of a failing case kept as a listed miss; its row must stand on signoff/pending."""
    rows = {line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    if key not in rows:
        raise ValueError(f"{key} is not a row of {PENDING}")
    return pytest.mark.xfail(reason=f"listed miss {key} (signoff/pending)", strict=False)


class Drawing:
    """A top cell drawn shape by shape in dbu, on the kit's layers."""

    def __init__(self, cell):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[f"{layer}.text"])).insert(db.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def resize(text, name, **sizes):
    """Netlist with new w or l (in um) on one instance line."""
    lines = []
    for line in text.splitlines():
        if line.split()[:1] == [name]:
            for key, value in sizes.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value:.6g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def without(text, name):
    return "\n".join(line for line in text.splitlines() if line.split()[:1] != [name]) + "\n"


def adding(text, line, cell):
    return text.replace(f".ends {cell}", f"{line}\n.ends {cell}")


# ---------------------------------------------------------------------------
# Op-amp netlist and record
# ---------------------------------------------------------------------------
def block_nets(path, cell, ports):
    """Ports and inner nets of the subcircuit cell, read from its element lines.

    The ports must be the ones given; every element of the subcircuit must
    be an instance with at least two nets.
    """
    lines, inside, found, nets = [], False, None, set()
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, found = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            nodes = [word for word in words[1:] if "=" not in word]
            assert words[0][0].upper() == "X" and len(nodes) >= 3, f"{path}: {line}"
            nets.update(nodes[:-1])
    else:
        raise AssertionError(f"{path}: no subcircuit {cell} ending in .ends")
    assert found == list(ports), found
    return found, sorted(nets - set(found))


def edited_record(record, folder, old, new, count=1):
    """A copy of the record in folder with old replaced by new."""
    text = Path(record).read_text()
    assert old in text, old
    path = Path(folder) / Path(record).name
    path.write_text(text.replace(old, new, count))
    copy_named_records(record, folder)
    return path


def copy_named_records(record, folder):
    """Copies into folder of the records that a TIA record names beside itself."""
    with Path(record).open("rb") as handle:
        tables = tomllib.load(handle)
    for entry in tables.values():
        name = entry.get("opamp") if isinstance(entry, dict) else None
        if isinstance(name, str) and not (Path(folder) / name).exists():
            shutil.copy(Path(record).parent / name, Path(folder) / name)


def record_table(record, header):
    """The text of the record's table under the line [header]."""
    text = Path(record).read_text()
    start = text.index(f"[{header}]\n")
    end = text.find("\n\n", start)
    return text[start:] if end < 0 else text[start:end]
