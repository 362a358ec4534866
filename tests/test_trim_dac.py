# ============================================================================
# test_trim_dac.py    trim DAC rule, record and step
# ============================================================================

import dataclasses
import math
import re
from pathlib import Path

import pytest

from overtrim import opamp, spice
from overtrim.record import RecordError

import edits

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "opamp.toml"
NETLIST = ROOT / "cells" / "opamp.spice"
CASES   = ROOT / "tests" / "cases" / "trim_dac"
FOLLOW  = CASES / "follower.sp"


def design():
    return opamp.load(RECORD)


def edited(tmp_path, old, new, count=1):
    return edits.edited_record(RECORD, tmp_path, old, new, count)


def block(name):
    """The text of one [opamp.trim...] table of the committed record."""
    return edits.record_table(RECORD, name)


# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------
def test_record_holds_its_own_rule():
    found = design()
    rule = opamp.trim_rule(found.devices, found.ibias_ua, found.trim.weights, found.trim.code)
    assert found.trim.sizes() == rule.sizes()
    assert found.trim == rule
    assert opamp.trim_text(found.trim) in RECORD.read_text()


def squares(device):
    return device.w / device.l


def test_rule_meets_its_targets():
    found = design()
    d, trim = found.devices, found.trim
    m1_squares = d["m1"].units * squares(d["m1"])
    m1_ua = found.ibias_ua * d["m5"].units / d["m8"].units / 2

    # unit pair device: its gate area and its share of M1's squares
    assert trim.aux.w * trim.aux.l == pytest.approx(opamp.AUX_AREA, rel=0.01)
    step_mv = 2 * opamp.DRIVE_MV * squares(trim.aux) / m1_squares
    assert step_mv == pytest.approx(opamp.STEP_MV, rel=0.01)

    # tail at M8's finger for both sides at M1's density, wide enough
    tail_ua = 2 * m1_ua / m1_squares * squares(trim.aux)
    finger_ua = found.ibias_ua / (d["m8"].units * d["m8"].ng)
    finger = d["m8"].w / d["m8"].ng / d["m8"].l
    assert squares(trim.tail) == pytest.approx(finger * tail_ua / finger_ua, rel=0.01)
    stretch = round(trim.tail.l / d["m8"].l)
    assert trim.tail.w >= opamp.TAIL_LEAST_W
    assert stretch == 1 or trim.tail.w * (stretch - 1) / stretch < opamp.TAIL_LEAST_W

    # copy of whole tail units near 1 uA, the drive near 20 mV across it
    copy_ua = trim.copy.units * tail_ua
    assert abs(copy_ua - opamp.COPY_UA) <= tail_ua / 2
    segment = (opamp.RPPD_SHEET * trim.rd_l / (trim.rd_w + opamp.RPPD_WIDEN)
               + opamp.RPPD_HEADS / trim.rd_w)
    assert copy_ua * segment * trim.rd_segments / 1e3 == pytest.approx(opamp.DRIVE_MV, rel=0.01)
    assert trim.rd_l <= opamp.RD_MAX_L


def test_rule_follows_the_input_pair():
    found = design()
    m1 = found.devices["m1"]
    wider = dict(found.devices, m1=dataclasses.replace(m1, units=2 * m1.units))
    rule = opamp.trim_rule(wider, found.ibias_ua)
    assert squares(rule.aux) == pytest.approx(2 * squares(found.trim.aux), rel=0.01)
    assert rule.aux.w * rule.aux.l == pytest.approx(opamp.AUX_AREA, rel=0.01)


def test_design_without_trim_takes_the_rule():
    found = design()
    bare = dataclasses.replace(found, trim=None)
    assert opamp.netlist(bare, "designs/opamp.toml") == NETLIST.read_text()


# ---------------------------------------------------------------------------
# Record checks
# ---------------------------------------------------------------------------
def weights(value):
    return lambda text: text.replace("weights = [1, 2, 4, 8, 16]", f"weights = {value}")


def key(name, value):
    return lambda text: re.sub(rf"^{name}( +)= \S+$", rf"{name}\g<1>= {value}", text, flags=re.M)


BAD = [
    ("no section",      None,                lambda b: "",                          r"no \[opamp.trim\]"),
    ("short weights",   "opamp.trim",        weights("[1, 2, 4, 8]"),               "list of 5"),
    ("float weight",    "opamp.trim",        weights("[1, 2, 4, 8, 16.0]"),         "list of 5"),
    ("zero weight",     "opamp.trim",        weights("[0, 2, 4, 8, 16]"),           "list of 5"),
    ("text weights",    "opamp.trim",        weights('"binary"'),                   "list of 5"),
    ("repeated weight", "opamp.trim",        weights("[1, 2, 4, 8, 8]"),            "each of 1, 2, 4, 8, 16 once"),
    ("odd weight",      "opamp.trim",        weights("[1, 2, 4, 8, 15]"),           "each of 1, 2, 4, 8, 16 once"),
    ("code high",       "opamp.trim",        key("code", "32"),                     "from 0 to 31"),
    ("code negative",   "opamp.trim",        key("code", "-1"),                     "from 0 to 31"),
    ("code float",      "opamp.trim",        key("code", "16.0"),                   "from 0 to 31"),
    ("no code",         "opamp.trim",        lambda b: b.replace("code", "# code"), "from 0 to 31"),
    ("unknown key",     "opamp.trim",        lambda b: b + "\nsteps = 31",          "unknown keys steps"),
    ("no aux",          "opamp.trim.aux",    lambda b: "",                          r"no \[opamp.trim.aux\]"),
    ("aux units",       "opamp.trim.aux",    key("units", "60"),                    "weights call for 62"),
    ("aux type",        "opamp.trim.aux",    key("type", '"nmos"'),                 "aux is pmos"),
    ("switch units",    "opamp.trim.switch", key("units", "16"),                    "weights call for 20"),
    ("copy size",       "opamp.trim.copy",   key("w", "2"),                         "share one unit device"),
    ("diode short",     "opamp.trim.diode",  key("l", "0.44"),                      "below 0.45"),
    ("no rd",           "opamp.trim.rd",     lambda b: "",                          r"no \[opamp.trim.rd\]"),
    ("rd narrow",       "opamp.trim.rd",     key("w", "0.49"),                      "below 0.5"),
    ("rd no segments",  "opamp.trim.rd",     key("segments", "0"),                  "above zero"),
]


@pytest.mark.parametrize("case", BAD, ids=[case[0] for case in BAD])
def test_bad_trim_record_fails(tmp_path, case):
    _, name, change, message = case
    if name is not None:
        assert change(block(name)) != block(name), case[0]
    if name is None:
        text = RECORD.read_text()
        path = tmp_path / "opamp.toml"
        path.write_text(text[:text.index("# trim DAC")])
    else:
        path = edited(tmp_path, block(name), change(block(name)))
    with pytest.raises(RecordError, match=message):
        opamp.load(path)


def test_garbled_trim_section_fails(tmp_path):
    path = edited(tmp_path, "[opamp.trim.rd]", "[opamp.trim.rd")
    with pytest.raises(RecordError, match="not a readable design record"):
        opamp.load(path)


def test_trim_tables_must_be_tables(tmp_path):
    path = edited(tmp_path, block("opamp.trim.rd"), "")
    path.write_text(path.read_text().replace("code    = 16", "code    = 16\nrd      = 3"))
    with pytest.raises(RecordError, match=r"no \[opamp.trim.rd\]"):
        opamp.load(path)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def counts(text, prefix, bits=opamp.TRIM_BITS):
    return [len(re.findall(rf"^{prefix}{bit}_\d+ ", text, re.MULTILINE)) for bit in range(bits)]


def test_netlist_gives_bit_k_its_weight():
    text = NETLIST.read_text()
    for prefix in ("XTT", "XTA", "XTB"):
        assert counts(text, prefix) == [1, 2, 4, 8, 16], prefix
    assert counts(text, "XTS") == [4] * opamp.TRIM_BITS
    trim = design().trim
    assert len(re.findall(r"^XTCOPY_\d+ VP IBIAS VDD VDD ", text, re.MULTILINE)) == trim.copy.units
    assert len(re.findall(r"^XTRD_\d+ ", text, re.MULTILINE)) == trim.rd_segments


def test_reversed_weights_reverse_the_bits(tmp_path):
    path = edited(tmp_path, "weights = [1, 2, 4, 8, 16]", "weights = [16, 8, 4, 2, 1]")
    reversed_text = opamp.netlist(opamp.load(path), "designs/opamp.toml")
    assert reversed_text != NETLIST.read_text()
    for prefix in ("XTT", "XTA", "XTB"):
        assert counts(reversed_text, prefix) == [2 ** (4 - bit) for bit in range(5)], prefix


# A high bit takes GA to VN, so the A side, which drains into DA, carries
# more and OUT of a follower rises with the code.
def test_high_bit_steers_a_side_to_vn():
    text = NETLIST.read_text()
    for bit in range(opamp.TRIM_BITS):
        switches = re.findall(rf"^XTS{bit}_\d (\S+) (\S+) (\S+) VSS ", text, re.MULTILINE)
        assert sorted(switches) == sorted([(f"GA{bit}", f"TRIM{bit}", "VN"),
                                           (f"GA{bit}", f"TRIMB{bit}", "VP"),
                                           (f"GB{bit}", f"TRIM{bit}", "VP"),
                                           (f"GB{bit}", f"TRIMB{bit}", "VN")]), bit


# ---------------------------------------------------------------------------
# Step against a hand calculation
# ---------------------------------------------------------------------------
# The follower runs codes 0 and 31, and the step is their distance over 31.
# Flipping one unit pair moves its output by twice its gm times the drive,
# which M1's gm refers to the input: at tt that reads within 0.1 % of the
# step. Taking the unit's gm/ID equal to M1's reads the step 4.3 % high,
# since the long aux devices run at a gm/ID 4 % below M1's. A step of twice
# or half the size fails either reading.
GM_SPAN    = 0.02
RATIO_SPAN = 0.10
NEAR_STEP  = 0.15
CODES      = 2 ** opamp.TRIM_BITS - 1


def follower(corner, folder, first=0, stride=CODES):
    values = {"first": first, "stride": stride, "pair_units": design().devices["m1"].units}
    return spice.bench(FOLLOW, corner, [NETLIST], values=values), folder


def step_uv(result):
    offsets = result.every["vos_uv"]
    assert len(offsets) == 2, offsets
    return (offsets[1] - offsets[0]) / CODES


def hand(result):
    """The step by the unit's gm and by its current ratio to M1 (uV)."""
    drive = result["drive_mv"] * 1e-3
    by_gm = 2 * result["unit_gm_us"] * drive / result["gm1_us"]
    by_ratio = 2 * drive * (result["tail_ua"] / 2) / result["m1_ua"]
    return by_gm * 1e6, by_ratio * 1e6


@pytest.fixture(scope="module")
def typical_step(tmp_path_factory):
    return spice.run(*follower(spice.CORNERS["tt"], tmp_path_factory.mktemp("step") / "tt"))


def test_step_against_hand_calculation(typical_step):
    step = step_uv(typical_step)
    by_gm, by_ratio = hand(typical_step)
    assert step > 0
    assert step == pytest.approx(by_gm, rel=GM_SPAN)
    assert step == pytest.approx(by_ratio, rel=RATIO_SPAN)

    for factor in (2, 0.5):
        assert step * factor != pytest.approx(by_gm, rel=GM_SPAN)
        assert step * factor != pytest.approx(by_ratio, rel=RATIO_SPAN)


# The searched record's tail runs M1 at 35 uA a side, and its step reads
# 195 uV at tt, 19 % under the rule's 0.24 mV.
@edits.listed_miss("miss:trim:step-size")
def test_step_near_the_rule(typical_step):
    assert step_uv(typical_step) == pytest.approx(opamp.STEP_MV * 1e3, rel=NEAR_STEP)


# Each step of the 32 codes at tt lies within 5 % of their mean step.
STEP_SPREAD = 0.05


def test_every_code_steps_up_evenly(tmp_path):
    result = spice.run(*follower(spice.CORNERS["tt"], tmp_path / "tt", stride=1))
    offsets = result.every["vos_uv"]
    assert len(offsets) == CODES + 1
    steps = [high - low for low, high in zip(offsets, offsets[1:])]
    mean = (offsets[-1] - offsets[0]) / CODES
    assert all(abs(step / mean - 1) <= STEP_SPREAD for step in steps), steps


# ---------------------------------------------------------------------------
# Tracking over temperature and supply
# ---------------------------------------------------------------------------
# The step at each temperature and supply end stays within 5 % of its value
# at 27 C and 3.3 V of the same process. At tt, ss and ff it stays within
# 1.2 %.
TRACKING = 0.05
ENDS     = [(temp, vdd) for temp in (-40, 125) for vdd in (3.0, 3.6)]


def tracks(step, reference, limit=TRACKING):
    if not (math.isfinite(step) and reference > 0):
        raise ValueError(f"step {step} against {reference} cannot be judged")
    return abs(step / reference - 1) <= limit


@pytest.mark.parametrize("step, reference, kept", [(1.0499, 1.0, True), (1.0501, 1.0, False),
                                                    (0.9501, 1.0, True), (0.9499, 1.0, False),
                                                    (1.0, 1.0501, True), (1.0, 1.0527, False)])
def test_tracking_limit(step, reference, kept):
    assert tracks(step, reference) is kept


def test_tracking_refuses_no_reference():
    with pytest.raises(ValueError):
        tracks(1.0, 0.0)
    with pytest.raises(ValueError):
        tracks(float("nan"), 1.0)


# The searched record's step moves by 5.3 % at ff, 125 C and 3.0 V.
@edits.listed_miss("miss:trim:step-tracking")
def test_step_tracks_temperature_and_supply(tmp_path):
    jobs, keys = [], []
    for process in ("tt", "ss", "ff"):
        corner = spice.CORNERS[process]
        for temp, vdd in [(27, 3.3)] + ENDS:
            jobs.append(follower(corner.at(temp=temp, vdd=vdd), tmp_path / f"{process}_{temp}_{vdd}"))
            keys.append((process, temp, vdd))
    steps = dict(zip(keys, (step_uv(result) for result in spice.run_many(jobs))))

    # the figures are printed for the design review (pytest -s)
    for process in ("tt", "ss", "ff"):
        reference = steps[(process, 27, 3.3)]
        for temp, vdd in ENDS:
            change = 100 * (steps[(process, temp, vdd)] / reference - 1)
            print(f"trim step {process} {temp} C {vdd} V: {steps[(process, temp, vdd)]:.2f} uV, "
                  f"{change:+.2f} % from {reference:.2f} uV at 27 C 3.3 V")
            assert tracks(steps[(process, temp, vdd)], reference), \
                (process, temp, vdd, steps[(process, temp, vdd)], reference)


def test_silent_case_fails(tmp_path):
    path = tmp_path / "follower.sp"
    path.write_text(FOLLOW.read_text().replace("  print vos_uv\n", ""))
    result = spice.run(spice.bench(path, spice.CORNERS["tt"], [NETLIST],
                                   values={"first": 0, "stride": CODES,
                                           "pair_units": design().devices["m1"].units}),
                       tmp_path / "run")
    with pytest.raises(KeyError):
        step_uv(result)
    with pytest.raises(spice.SpiceError):
        hand(dataclasses.replace(result, values={}))
