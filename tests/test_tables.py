# ============================================================================
# test_tables.py    gm/ID tables against direct runs and their limits
# ============================================================================

import gzip
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from overtrim import spice, tables
from overtrim.tables import TableError

ROOT    = Path(__file__).resolve().parents[1]
FOLDER  = ROOT / "tables"
DEVICES = tuple(tables.LENGTHS)
NMOS    = "sg13_hv_nmos"
PMOS    = "sg13_hv_pmos"

TOLERANCE = 0.02


def table(device=NMOS):
    return tables.load(device, FOLDER)


# ---------------------------------------------------------------------------
# Against a direct operating point
# ---------------------------------------------------------------------------
def operating_deck(device, vgs, vds, l_um):
    if device == NMOS:
        circuit = [f"VG g 0 dc {vgs:.9g}", f"VD d 0 dc {vds:g}",
                   f"XM1 d g 0 0 {device} w={tables.W_UM:g}u l={l_um:g}u ng={tables.NG}"]
    else:
        circuit = [f"VT top 0 dc {tables.TOP:g}", f"VG top g dc {vgs:.9g}", f"VD top d dc {vds:g}",
                   f"XM1 d g top top {device} w={tables.W_UM:g}u l={l_um:g}u ng={tables.NG}"]
    probe = f"@n.xm1.n{device}"
    control = [".control", "op", f"let gm = {probe}[gm]", f"let ids = abs({probe}[ids])",
               "print gm ids"]
    for name in ("cgg",) + tables.CHARGES + tables.OVERLAPS:
        control += [f"let {name} = {probe}[{name}]", f"print {name}"]
    control.append(".endc")
    corner = spice.CORNERS["tt"].at(temp=27, res="typ", cap="typ")
    return spice.deck(f"{device} operating point", "\n".join(circuit + control), corner)


@pytest.mark.parametrize("device", DEVICES)
def test_lookup_matches_operating_point(device, tmp_path):
    point = table(device).at("tt", 27, 1, 0.8, gm_id=12)
    result = spice.run(operating_deck(device, point["vgs"], 0.8, 1), tmp_path / "op")
    gm_id = result["gm"] / result["ids"]
    id_w = result["ids"] * 1e6 / tables.W_UM
    assert point["gm_id"] == pytest.approx(12)
    assert gm_id == pytest.approx(point["gm_id"], rel=TOLERANCE)
    assert id_w == pytest.approx(point["id_w"], rel=TOLERANCE)

    # cgd and cdd lie near zero in saturation, so each is held to a share of cgg
    whole = result["cgg"] * 1e15 / tables.W_UM
    for name in ("cgg",) + tables.CHARGES + tables.OVERLAPS:
        found = result[name] * 1e15 / tables.W_UM
        assert abs(found - point[f"{name}_w"]) <= TOLERANCE * whole, name


# ---------------------------------------------------------------------------
# Swept ranges
# ---------------------------------------------------------------------------
BASE = {"process": "tt", "temp": 27, "l_um": 1, "vds": 0.8}

OUTSIDE = [
    ({"temp": 125.5},       "temp 125.5 is outside the swept range -40..125 C"),
    ({"temp": -40.5},       "temp -40.5 is outside the swept range -40..125 C"),
    ({"l_um": 10.01},       "l_um 10.01 is outside the swept range"),
    ({"vds": 0.29},         "vds 0.29 is outside the swept range 0.3..1.65 V"),
    ({"vds": 1.66},         "vds 1.66 is outside the swept range 0.3..1.65 V"),
    ({"process": "sf"},     "process 'sf' is not swept"),
    ({"temp": "warm"},      "temp 'warm' is not a number"),
    ({"vds": float("nan")}, "vds nan is not a finite number"),
]


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("change, message", OUTSIDE)
def test_outside_a_swept_range_fails(device, change, message):
    with pytest.raises(TableError, match=re.escape(message)):
        table(device).at(**dict(BASE, **change), vgs=1.0)


@pytest.mark.parametrize("device", DEVICES)
def test_shortest_length_is_the_limit(device):
    shortest = tables.LENGTHS[device][0]
    with pytest.raises(TableError, match=f"l_um {shortest - 0.001:g} is outside"):
        table(device).at(**dict(BASE, l_um=shortest - 0.001), vgs=1.0)
    assert table(device).at(**dict(BASE, l_um=shortest), vgs=1.0)["id_w"] > 0


@pytest.mark.parametrize("vgs", [0.19, 2.21])
def test_vgs_outside_the_sweep_fails(vgs):
    with pytest.raises(TableError, match=f"vgs {vgs:g} is outside the swept range 0.2..2.2 V"):
        table().at(**BASE, vgs=vgs)


@pytest.mark.parametrize("device", DEVICES)
def test_gm_id_outside_the_falling_part_fails(device):
    least, peak = table(device).gm_id_range("tt", 27, 1, 0.8)
    assert least < 2 < 15 < peak
    with pytest.raises(TableError, match="outside the range .* from the least value to the peak"):
        table(device).at(**BASE, gm_id=peak + 0.01)
    with pytest.raises(TableError, match="outside the range .* from the least value to the peak"):
        table(device).at(**BASE, gm_id=least - 0.01)
    assert table(device).at(**BASE, gm_id=peak - 0.01)["gm_id"] == pytest.approx(peak - 0.01)
    assert table(device).at(**BASE, gm_id=least + 0.01)["gm_id"] == pytest.approx(least + 0.01)
    with pytest.raises(TableError, match="not a swept point"):
        table(device).gm_id_range("tt", 27, 1.5, 0.8)


@pytest.mark.parametrize("device", DEVICES)
def test_just_inside_every_range_passes(device):
    longest = tables.LENGTHS[device][-1]
    for change in ({"temp": 125}, {"temp": -40}, {"temp": 124.9}, {"l_um": longest},
                   {"vds": 0.3}, {"vds": 1.65}, {"process": "ss"}, {"process": "ff"}):
        point = table(device).at(**dict(BASE, **change), gm_id=10)
        assert point["gm_id"] == pytest.approx(10)
        assert point["id_w"] > 0 and point["ft_hz"] > 0
    for vgs in (0.2, 2.2):
        assert table(device).at(**BASE, vgs=vgs)["vgs"] == vgs


def test_exactly_one_of_gm_id_and_vgs():
    with pytest.raises(TableError, match="exactly one"):
        table().at(**BASE)
    with pytest.raises(TableError, match="exactly one"):
        table().at(**BASE, gm_id=10, vgs=1.0)


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
def test_temperature_is_linear_between_sweeps():
    warm, hot = (table().at("tt", temp, 1, 0.8, vgs=1.0) for temp in (27, 125))
    middle = table().at("tt", 76, 1, 0.8, vgs=1.0)
    for name in tables.FIGURES:
        assert middle[name] == pytest.approx((warm[name] + hot[name]) / 2, rel=1e-9)


def test_length_is_linear_in_log_length():
    short, long = (table().at("tt", 27, l_um, 0.8, vgs=1.0) for l_um in (1, 2))
    middle = table().at("tt", 27, 2 ** 0.5, 0.8, vgs=1.0)
    assert middle["id_w"] == pytest.approx((short["id_w"] + long["id_w"]) / 2, rel=1e-9)
    assert short["id_w"] > middle["id_w"] > long["id_w"]


def test_gm_id_lookup_falls_with_vgs():
    points = [table().at("tt", 100, 1.5, 1.0, gm_id=gm_id) for gm_id in (5, 10, 15, 20)]
    vgs = [point["vgs"] for point in points]
    assert vgs == sorted(vgs, reverse=True)
    assert [point["gm_id"] for point in points] == pytest.approx([5, 10, 15, 20])


def synthetic(gm_id_curves):
    lengths = tables.LENGTHS[NMOS]
    shape = (len(tables.PROCESSES), len(tables.TEMPS), len(lengths), len(tables.VDS),
             len(tables.VGS), len(tables.FIGURES))
    data = np.ones(shape)
    data[..., tables.FIGURES.index("id_w")] = np.linspace(1, 100, len(tables.VGS))
    for index, curve in gm_id_curves.items():
        data[index][:, tables.FIGURES.index("gm_id")] = curve
    settings = {"kit": tables.KIT, "w_um": "10", "ng": "1"}
    return tables.Table(NMOS, Path("synthetic"), settings, data)


def test_peak_in_either_order_and_tied():
    count = len(tables.VGS)
    falling = np.linspace(30, 1, count)
    rising_first = np.concatenate([np.linspace(20, 30, 11), np.linspace(29, 1, count - 11)])
    tied = falling.copy()
    tied[1] = tied[0]
    curves = {(0, 1, 3, 1): falling, (1, 1, 3, 1): rising_first, (2, 1, 3, 1): tied}
    subject = synthetic(curves)
    assert subject.gm_id_range("tt", 27, 1, 0.8) == (1, 30)
    assert subject.gm_id_range("ss", 27, 1, 0.8) == (1, 30)
    assert subject.gm_id_range("ff", 27, 1, 0.8) == (1, 30)
    assert subject.at("ss", 27, 1, 0.8, gm_id=25)["vgs"] > tables.VGS[10]
    assert subject.at("ff", 27, 1, 0.8, gm_id=29.9)["vgs"] > tables.VGS[1]


# ---------------------------------------------------------------------------
# Garbled files
# ---------------------------------------------------------------------------
def lines_of(device):
    return gzip.decompress((FOLDER / f"{device}.tsv.gz").read_bytes()).decode().splitlines()


def header_line(lines):
    return next(k for k, line in enumerate(lines) if not line.startswith("#"))


def field_removed(lines, row, field, columns):
    """Drops one field of the row-th data line; returns the line and the error it must raise."""
    first = header_line(lines) + row
    fields = lines[first].split("\t")
    del fields[field]
    lines[first] = "\t".join(fields)
    return first, f"{len(columns) - 1} columns, expected {len(columns)}"


def column_removed(lines):
    return field_removed(lines, 5, 7, tables.COLUMNS)


def column_removed_everywhere(lines):
    first = header_line(lines)
    for k in range(first, len(lines)):
        fields = lines[k].split("\t")
        del fields[7]
        lines[k] = "\t".join(fields)
    return first, "header"


def not_a_number(lines):
    row = header_line(lines) + 100
    fields = lines[row].split("\t")
    fields[6] = "1.2.3"
    lines[row] = "\t".join(fields)
    return row, "gm_id '1.2.3' is not a number"


def row_missing(lines):
    row = header_line(lines) + 500
    del lines[row]
    return row, "expected the row of process tt"


def rows_cut(lines):
    del lines[len(lines) // 2:]
    return len(lines) - 1, "the file ends after"


def other_kit(lines):
    row = lines.index(f"# kit {tables.KIT}")
    lines[row] = "# kit nokit"
    return row, "kit 'nokit', expected 'ihp-sg13g2'"


def kit_line_missing(lines):
    lines.remove(f"# kit {tables.KIT}")
    return header_line(lines), "no '# kit' line"


def other_device(lines):
    row = lines.index(f"# device {NMOS}")
    lines[row] = f"# device {PMOS}"
    return row, f"device '{PMOS}', expected '{NMOS}'"


GARBLES = [column_removed, column_removed_everywhere, not_a_number, row_missing, rows_cut,
           other_kit, kit_line_missing, other_device]


@pytest.mark.parametrize("garble", GARBLES, ids=[garble.__name__ for garble in GARBLES])
def test_garbled_table_fails(garble, tmp_path):
    lines = lines_of(NMOS)
    row, message = garble(lines)
    path = tmp_path / f"{NMOS}.tsv.gz"
    path.write_bytes(gzip.compress(("\n".join(lines) + "\n").encode(), mtime=0))
    with pytest.raises(TableError, match=message) as error:
        tables.load(NMOS, tmp_path)
    assert f"{path}:{row + 1}:" in str(error.value)


def test_truncated_gzip_fails(tmp_path):
    data = (FOLDER / f"{NMOS}.tsv.gz").read_bytes()
    (tmp_path / f"{NMOS}.tsv.gz").write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match="unreadable after line"):
        tables.load(NMOS, tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match=f"{NMOS}.tsv.gz: no table file"):
        tables.load(NMOS, tmp_path)


def test_load_is_cached():
    assert tables.load(PMOS, FOLDER) is tables.load(PMOS, f"{FOLDER}/.")


def test_other_kit_fails(tmp_path):
    with pytest.raises(TableError, match="kit 'nokit'"):
        tables.load(NMOS, FOLDER, kit="nokit")
    with pytest.raises(TableError, match="kit 'nokit'"):
        tables.build(tmp_path / "out", tmp_path / "work", kit="nokit")
    assert not (tmp_path / "out").exists()


def test_unknown_device_fails():
    with pytest.raises(TableError, match="device 'sg13_lv_nmos' has no table"):
        tables.load("sg13_lv_nmos", FOLDER)
    with pytest.raises(TableError, match="device 'sg13_lv_nmos' has no table"):
        tables.sweep_deck("sg13_lv_nmos", "tt", 27)


# ---------------------------------------------------------------------------
# Sweep files from ngspice
# ---------------------------------------------------------------------------
# gm, gds, cgg, vth, vdss, the intrinsic charges, overlaps and fringes
OTHER_VALUES = ("1e-4  1e-6  1e-14  0.6  0.1  " + "  ".join(["1e-15"] * len(tables.CHARGES))
                + "  2e-15  2e-15  1e-15  1e-15")


def sweep_rows(ids):
    return "\n".join(f" {vgs:.8e}  {current:.8e}  {OTHER_VALUES}"
                      for vgs, current in zip(tables.VGS, ids)) + "\n"


def test_sweep_file_reads(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_rows(np.geomspace(1e-11, 1e-3, len(tables.VGS))))
    ids, operating = tables._read_sweep(path)
    assert ids[-1] == pytest.approx(1e-3)


@pytest.mark.parametrize("case, message", [
    ("constant", "does not rise"),
    ("short", "is not the sweep"),
    ("garbled", "not a row of numbers"),
    ("value_missing", f"{len(tables.OPERATING)} columns, expected {1 + len(tables.OPERATING)}"),
    ("overlap_zero", "cgsol is not positive"),
    ("fringe_negative", "lp_cfr is negative"),
])
def test_bad_sweep_file_fails(case, message, tmp_path):
    rising = np.geomspace(1e-11, 1e-3, len(tables.VGS))
    text = {
        "constant":        sweep_rows(np.full(len(tables.VGS), 1e-3)),
        "short":           sweep_rows(rising[:-1]),
        "garbled":         sweep_rows(rising).replace("1e-4", "x", 1),
        "value_missing":   sweep_rows(rising).replace("  2e-15  2e-15", "  2e-15"),
        "overlap_zero":    sweep_rows(rising).replace("  2e-15  2e-15", "  0  2e-15", 1),
        "fringe_negative": sweep_rows(rising).replace("  1e-15  1e-15\n", "  -1e-15  1e-15\n", 1),
    }[case]
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        tables._read_sweep(path)


# ---------------------------------------------------------------------------
# Junctions
# ---------------------------------------------------------------------------
def junction_deck(device, w_um, ng, vr):
    """Drain reverse biased by vr, source and bulk together, gate off."""
    if device == NMOS:
        circuit = [f"VD d 0 dc {vr:g}", f"XM1 d 0 0 0 {device} w={w_um:g}u l=1u ng={ng}"]
    else:
        circuit = [f"VT top 0 dc {tables.VR_STOP:g}", f"VD top d dc {vr:g}",
                   f"XM1 d top top top {device} w={w_um:g}u l=1u ng={ng}"]
    probe = f"@n.xm1.n{device}"
    control = [".control", "op", f"let cjd = {probe}[cjd]", f"let cjs = {probe}[cjs]",
               "print cjd cjs", ".endc"]
    corner = spice.CORNERS["ss"].at(res="typ", cap="typ")
    return spice.deck(f"{device} junctions", "\n".join(circuit + control), corner)


# sizes of the op-amp's units, odd and even finger counts, and one of four fingers
@pytest.mark.parametrize("device, w_um, ng, vr", [
    (NMOS, 11.04, 2, 1.2), (NMOS, 6.25, 1, 0.95), (PMOS, 6.8, 1, 2.35), (PMOS, 26, 2, 2.1),
    (PMOS, 20, 4, 0.45),
])
def test_junction_lookup_matches_operating_point(device, w_um, ng, vr, tmp_path):
    result = spice.run(junction_deck(device, w_um, ng, vr), tmp_path / "op")
    junction = tables.load_junction(device, FOLDER)
    assert junction.capacitance("ss", 125, vr, w_um, ng, "drain") == pytest.approx(
        result["cjd"], rel=0.005)
    assert junction.capacitance("ss", 125, 0, w_um, ng, "source") == pytest.approx(
        result["cjs"], rel=0.005)


def test_drain_and_source_differ_on_even_fingers():
    # an even count shares the drain between fingers, so it is the smaller side
    junction = tables.load_junction(NMOS, FOLDER)
    drain = junction.capacitance("tt", 27, 1.0, 26, 2, "drain")
    source = junction.capacitance("tt", 27, 1.0, 26, 2, "source")
    assert drain < 0.7 * source
    assert junction.capacitance("tt", 27, 1.0, 26, 1, "drain") == pytest.approx(
        junction.capacitance("tt", 27, 1.0, 26, 1, "source"), rel=1e-12)


def test_diffusion_of_the_kit_subcircuit():
    assert tables.diffusion(10, 1) == pytest.approx((3.4, 20.68, 3.4, 20.68))
    assert tables.diffusion(10, 2) == pytest.approx((1.9, 10.76, 3.4, 21.36))
    assert tables.diffusion(15, 3) == pytest.approx((3.6, 21.44, 3.6, 21.44))
    assert tables.diffusion(20, 4) == pytest.approx((3.8, 21.52, 5.3, 32.12))


@pytest.mark.parametrize("w_um, ng", [(0, 1), (10, 0), (10, 1.5), (-2, 2)])
def test_diffusion_of_no_device_fails(w_um, ng):
    with pytest.raises(TableError, match="not a device's size"):
        tables.diffusion(w_um, ng)


@pytest.mark.parametrize("change, message", [
    ({"vr": 3.61},       "vr 3.61 is outside the swept range 0..3.6 V"),
    ({"vr": -0.01},      "vr -0.01 is outside the swept range 0..3.6 V"),
    ({"temp": 126},      "temp 126 is outside the swept range"),
    ({"process": "sf"},  "process 'sf' is not swept"),
    ({"terminal": "gate"}, "terminal 'gate' is neither drain nor source"),
])
def test_junction_outside_its_range_fails(change, message):
    point = dict({"process": "tt", "temp": 27, "vr": 1.0, "w_um": 10, "ng": 1,
                  "terminal": "drain"}, **change)
    with pytest.raises(TableError, match=re.escape(message)):
        tables.load_junction(NMOS, FOLDER).capacitance(**point)


def test_junction_at_the_sweep_ends_passes():
    junction = tables.load_junction(PMOS, FOLDER)
    ends = [junction.capacitance("ff", -40, vr, 10, 1, "drain") for vr in (0, 3.6)]
    assert ends[0] > ends[1] > 0


def junction_lines(device):
    return gzip.decompress((FOLDER / tables.junction_name(device)).read_bytes()).decode().splitlines()


def loss_negative(lines):
    row = next(k for k, line in enumerate(lines) if line.startswith("# dw_um"))
    lines[row] = "# dw_um -0.06"
    return row, "dw_um '-0.06' is not a number of zero or more"


def loss_missing(lines):
    lines[:] = [line for line in lines if not line.startswith("# dw_um")]
    return header_line(lines), "no '# dw_um' line"


def junction_column_removed(lines):
    return field_removed(lines, 3, 4, tables.JUNCTION_COLUMNS)


def junction_row_missing(lines):
    row = header_line(lines) + 50
    del lines[row]
    return row, "expected the row of process tt"


JUNCTION_GARBLES = [loss_negative, loss_missing, junction_column_removed, junction_row_missing,
                    other_kit, rows_cut]


@pytest.mark.parametrize("garble", JUNCTION_GARBLES, ids=[garble.__name__ for garble in JUNCTION_GARBLES])
def test_garbled_junction_table_fails(garble, tmp_path):
    lines = junction_lines(NMOS)
    row, message = garble(lines)
    path = tmp_path / tables.junction_name(NMOS)
    path.write_bytes(gzip.compress(("\n".join(lines) + "\n").encode(), mtime=0))
    with pytest.raises(TableError, match=message) as error:
        tables.load_junction(NMOS, tmp_path)
    assert f"{path}:{row + 1}:" in str(error.value)


def test_missing_junction_file_fails(tmp_path):
    with pytest.raises(TableError, match=f"{tables.junction_name(NMOS)}: no table file"):
        tables.load_junction(NMOS, tmp_path)


def junction_sweep(bottom, weff=9.94e-6):
    return "\n".join(f" {vr:.8e}  {value:.8e}  2e-16  1e-16  {width:.8e}"
                      for vr, value, width in zip(tables.VR, bottom, weff)) + "\n"


@pytest.mark.parametrize("case, message", [
    ("rising", "does not fall along the reverse voltage sweep"),
    ("width", "weff changes along the sweep"),
    ("short", "is not the sweep 0..3.6 step 0.1 V"),
    ("zero", "cjdbot is not positive"),
    ("garbled", "not a row of numbers"),
])
def test_bad_junction_sweep_fails(case, message, tmp_path):
    count = len(tables.VR)
    falling = np.linspace(3e-15, 1e-15, count)
    width = np.full(count, 9.94e-6)
    text = {
        "rising":  junction_sweep(falling[::-1], width),
        "width":   junction_sweep(falling, np.linspace(9.94e-6, 9.95e-6, count)),
        "short":   junction_sweep(falling[:-1], width),
        "zero":    junction_sweep(np.concatenate([falling[:-1], [0.0]]), width),
        "garbled": junction_sweep(falling, width).replace("2e-16", "x", 1),
    }[case]
    path = tmp_path / "junction.txt"
    path.write_text(text)
    with pytest.raises(TableError, match=re.escape(message) if case == "short" else message):
        tables._read_junction(path)


def test_junction_sweep_reads(tmp_path):
    count = len(tables.VR)
    path = tmp_path / "junction.txt"
    path.write_text(junction_sweep(np.linspace(3e-15, 1e-15, count), np.full(count, 9.94e-6)))
    parts = tables._read_junction(path)
    assert tables._width_loss(parts) == pytest.approx(0.06)
    figures = tables._junction_figures(parts)
    assert figures["bottom_f_um2"][0] == pytest.approx(3.0 / 3.4)
    assert figures["gate_f_um"][0] == pytest.approx(0.1 / 9.94)


# ---------------------------------------------------------------------------
# Rebuild
# ---------------------------------------------------------------------------
FILES = tuple(f"{device}.tsv.gz" for device in DEVICES) + tuple(map(tables.junction_name, DEVICES))
GZIP_HEADER = bytes.fromhex("1f8b 0800 00000000 02 ff")
TEXT        = b"# kit ihp-sg13g2\nprocess\ttemp\n" * 40


def test_gzip_header_is_fixed():
    data = tables.gzip_bytes(TEXT)
    assert data[:10] == GZIP_HEADER
    assert gzip.decompress(data) == TEXT
    assert data[10:] == gzip.compress(TEXT, compresslevel=9, mtime=0)[10:]
    for name in FILES:
        assert (FOLDER / name).read_bytes()[:10] == GZIP_HEADER, name


@pytest.mark.parametrize("os_byte", [3, 255])
def test_gzip_bytes_ignore_pythons_os_byte(os_byte, monkeypatch):
    wanted = tables.gzip_bytes(TEXT)
    compress = gzip.compress

    def other_python(data, compresslevel=9, *, mtime=None):
        member = compress(data, compresslevel, mtime=mtime)
        return member[:9] + bytes([os_byte]) + member[10:]

    monkeypatch.setattr(gzip, "compress", other_python)
    assert tables.gzip_bytes(TEXT) == wanted


def test_rebuild_gives_the_committed_bytes(tmp_path):
    command = [sys.executable, "-m", "overtrim.tables",
               "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == sorted(FILES)
    for name in FILES:
        built = (tmp_path / "out" / name).read_bytes()
        assert built == (FOLDER / name).read_bytes(), name
