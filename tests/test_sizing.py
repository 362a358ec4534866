# ============================================================================
# test_sizing.py    first cut against ngspice and its pickers
# ============================================================================

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import edits

from overtrim import opamp, sizing, spice, tables
from overtrim.sizing import SizingError

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "opamp.toml"
FIRST   = ROOT / "designs" / "first_cut.toml"
NETLIST = ROOT / "cells" / "opamp.spice"
TT      = spice.CORNERS["tt"]


@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    """The first cut, sized again from the tables."""
    work = tmp_path_factory.mktemp("sizing")
    return sizing.first_cut(work, log=lambda line: None)


# The model is read against ngspice on the first cut, which it sized, and
# on the searched record, whose lengths lie between the tables' lengths.
# Where the model misses on the searched record, the case is a listed miss.
RECORDS = {"first_cut": FIRST, "searched": RECORD}
SEARCHED_MISS = "miss:sizing:model-on-searched-record"


def on_record(request, which):
    if which == "searched":
        request.applymarker(edits.listed_miss(SEARCHED_MISS))


def netlist_of(which, folder):
    """The netlist of a record: the committed one, or the first cut's written out."""
    if which == "searched":
        return NETLIST
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "opamp.spice"
    path.write_text(opamp.netlist(opamp.load(FIRST), "designs/first_cut.toml"))
    return path


@pytest.fixture(scope="module", params=list(RECORDS))
def typical(request, tmp_path_factory):
    """Which record, and its predicted and simulated figures at tt."""
    work = tmp_path_factory.mktemp("typical")
    design = opamp.load(RECORDS[request.param])
    where = [("tt", TT)]
    model = sizing.predicted(design, where, sizing.passive_probe(design, where, work))
    simulation = sizing.simulated(netlist_of(request.param, work / "netlist"), where, work)
    return request.param, model, simulation


def drive_of(which, work):
    design = opamp.load(RECORDS[which])
    probe = sizing.passive_probe(design, [("tt", TT)], work)
    return probe[sizing.passive_key(TT)][2]


@pytest.fixture(scope="module")
def drive(tmp_path_factory):
    """The committed record's whole trim drive resistance at tt (Ohm)."""
    return drive_of("searched", tmp_path_factory.mktemp("drive"))


def loop_margins(design, netlist, work):
    """Model and loop bench figures at every corner: {corner: (model, bench)}."""
    where = sizing.points()
    probe = sizing.passive_probe(design, where, work / "passives")
    jobs = [(spice.bench(sizing.BENCHES / "loop.sp", corner, [netlist]), work / f"loop_{key}")
            for key, corner in where]
    benches = spice.run_many(jobs)
    return {key: (sizing.predict(design, corner, probe[sizing.passive_key(corner)])[0], bench)
            for (key, corner), bench in zip(where, benches)}


# ---------------------------------------------------------------------------
# Committed record
# ---------------------------------------------------------------------------
def test_first_cut_is_sized_again_to_the_same_text(cut):
    design, _, notes = cut
    assert sizing.record_text(design, notes) == FIRST.read_text()


# Rz (1.9 kOhm) is below one segment at RZ_MAX_L (3.2 kOhm), so the least
# count sets the segments.
def test_rz_takes_two_segments_at_least(cut):
    design, _, _ = cut
    assert sizing.RZ_LEAST_SEGMENTS == 2
    assert design.rz_segments == sizing.RZ_LEAST_SEGMENTS


def test_cut_meets_its_aims_at_every_point(cut):
    design, _, notes = cut
    figures = notes["figures"]
    assert len(figures) == 3 * len(sizing.points(crossings=True))
    assert sizing.least(figures, "ugf_mhz")[1] >= sizing.UGF_SS / 1e6
    assert sizing.least(figures, "pm_deg")[1] >= sizing.PM_AIM
    assert design.devices["m7"].units % 2 == 1
    assert design.trim == opamp.trim_rule(design.devices, design.ibias_ua)


@pytest.mark.parametrize("units, wanted", [(60, 61), (61, 61), (1, 1)])
def test_bias_array_takes_an_odd_m7(units, wanted):
    assert sizing.odd(units) == wanted


def test_drift_stays_within_60_uv(cut):
    _, _, notes = cut
    drift = notes["drift"]
    for process in ("tt", "ss", "ff"):
        assert abs(drift[f"{process} 125 C 3.6 V"]) <= 60
        assert abs(drift[f"{process} -40 C 3 V"]) <= 60
    assert len(drift) == 12
    assert sizing.largest(drift)[1] <= sizing.DRIFT_AIM


def test_headroom_at_both_common_mode_ends(cut):
    _, _, notes = cut
    margins = notes["margins"]
    assert any("VCM 0.2 V" in key for key in margins)
    assert any("VCM VDD - 1.4 V" in key for key in margins)
    assert {key.split()[0] for key in margins} == {"m1", "m2", "m5"}
    assert sizing.least_margin(margins)[1] >= sizing.HEADROOM


# ---------------------------------------------------------------------------
# Model against ngspice
# ---------------------------------------------------------------------------
# Measured on the first cut of 2026-12-25 (python3 -m overtrim.sizing --compare):
# the model reads the phase margin within 0.82 deg of the loop bench and the
# crossing within 3.5 % at the five corners.
PM_LIMIT = 2.0


@pytest.mark.parametrize("which", list(RECORDS))
def test_phase_margin_of_the_record_against_the_loop_bench(which, request, tmp_path):
    on_record(request, which)
    design = opamp.load(RECORDS[which])
    margins = loop_margins(design, netlist_of(which, tmp_path / "netlist"), tmp_path)
    assert set(margins) == set(spice.CORNERS)
    for name, (model, bench) in margins.items():
        assert abs(model["pm_deg"] - bench["pm_deg"]) <= PM_LIMIT, name
        assert model["ugf_mhz"] == pytest.approx(bench["ugf_mhz"], rel=0.05), name


def test_phase_margin_of_the_cut_against_the_loop_bench(cut, tmp_path):
    design, _, _ = cut
    netlist = sizing._netlist(design, tmp_path / "cut")
    for name, (model, bench) in loop_margins(design, netlist, tmp_path).items():
        assert abs(model["pm_deg"] - bench["pm_deg"]) <= PM_LIMIT, name


def test_loop_crossing_against_ngspice(typical, request):
    which, model, simulation = typical
    on_record(request, which)
    for key in ("tt",) + tuple(f"tt {end}" for end in sizing.CM_ENDS):
        assert model[key]["ugf_mhz"] == pytest.approx(simulation[key]["ugf_mhz"], rel=0.05), key


def test_phase_margin_against_ngspice(typical, request):
    which, model, simulation = typical
    on_record(request, which)
    for key in ("tt",) + tuple(f"tt {end}" for end in sizing.CM_ENDS):
        assert abs(model[key]["pm_deg"] - simulation[key]["pm_deg"]) <= PM_LIMIT, key


def test_gain_and_supply_against_ngspice(typical):
    _, model, simulation = typical
    assert model["tt"]["gain_db"] == pytest.approx(simulation["tt"]["gain_db"], abs=3)
    assert model["tt"]["idd_ma"] == pytest.approx(simulation["tt"]["idd_ma"], rel=0.03)


def test_slew_against_ngspice(typical, request):
    which, model, simulation = typical
    on_record(request, which)
    for edge in ("rise_vus", "fall_vus"):
        assert simulation["tt"][edge] == pytest.approx(model["tt"][edge], rel=0.25)


def test_systematic_offset_against_ngspice(typical):
    _, model, simulation = typical
    predicted, simulated = model["tt"]["vos_uv"], simulation["tt"]["vos_uv"]
    assert math.copysign(1, predicted) == math.copysign(1, simulated)
    assert abs(predicted - simulated) <= 0.5 * abs(simulated) + 5


def test_starved_second_stage_slows_the_rising_edge(tmp_path):
    # With M7 at 8 units, (I7 - I5)/CL sets the rising edge. The node X1 then
    # ends at ground and Cc loads OUT too, so the edge lies between that bound
    # and I7/(CL + Cc).
    design = opamp.load(RECORD)
    devices = dict(design.devices, m7=replace(design.devices["m7"], units=8))
    starved = replace(design, devices=devices)
    probe = sizing.passive_probe(starved, [("tt", TT)], tmp_path)[sizing.passive_key(TT)]
    unit_c = probe[0]
    model, values = sizing.predict(starved, TT, probe)
    netlist = sizing._netlist(starved, tmp_path)
    result = spice.run(spice.bench(sizing.BENCHES / "slew.sp", TT, [netlist]), tmp_path / "slew")

    assert model["rise_vus"] < model["fall_vus"] / 3
    assert result["rise_vus"] < result["fall_vus"] / 2
    upper = values["m7"]["id"] / (sizing.CL + unit_c * starved.cc_units) / 1e6
    assert model["rise_vus"] <= result["rise_vus"] <= upper
    assert result["fall_vus"] == pytest.approx(model["fall_vus"], rel=0.25)


# ---------------------------------------------------------------------------
# Formulas
# ---------------------------------------------------------------------------
def test_rz_formula_against_hand_figure():
    # (1 p + 5 p)(1 p + 0.1 p)/(1 mS x 1 p^2) = 6.6 kOhm
    assert sizing.rz_formula(1e-3, 1e-12, 0.1e-12, 5e-12) == pytest.approx(6600)


def test_slew_edges_take_their_own_limits():
    values = {"m5": {"id": 50e-6}, "m7": {"id": 100e-6}}
    figures = sizing.slew(values, 1.5e-12, 5e-12)
    assert figures["rise_vus"] == pytest.approx(10)
    assert figures["fall_vus"] == pytest.approx(50e-6 / 1.5e-12 / 1e6)


def test_load_mirror_pole_is_in_the_model(drive):
    values = record_values(drive)
    c_da = sizing.node_capacitance(values, "DA")
    mirror = (values["m3"]["gm"] + values["m3"]["gds"] + values["m1"]["gds"]) / (2 * math.pi * c_da)
    poles, _ = sizing.poles_and_zeros(values, 1.5e-12, 1600)
    assert min(abs(abs(pole) / mirror - 1) for pole in poles) < 0.05


# ---------------------------------------------------------------------------
# Pickers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_and_greatest_in_either_order(order):
    values = {"a": {"pm_deg": 61.0}, "b": {"pm_deg": 72.0}}
    results = {key: values[key] for key in order}
    assert sizing.least(results, "pm_deg") == ("a", 61.0)
    assert sizing.greatest(results, "pm_deg") == ("b", 72.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_drift_by_magnitude_in_either_order(order):
    values = {"a": -45.0, "b": 30.0}
    assert sizing.largest({key: values[key] for key in order}) == ("a", 45.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_margin_in_either_order(order):
    values = {"a": 0.25, "b": 0.12}
    assert sizing.least_margin({key: values[key] for key in order}) == ("b", 0.12)


def test_empty_results_fail():
    with pytest.raises(SizingError):
        sizing.least({}, "pm_deg")
    with pytest.raises(SizingError):
        sizing.greatest({}, "idd_ma")
    with pytest.raises(SizingError):
        sizing.largest({})
    with pytest.raises(SizingError):
        sizing.least_margin({})


@pytest.mark.parametrize("crossing, margin, met", [
    (23.0, 61.0, True), (22.99, 61.0, False), (23.0, 60.99, False)])
def test_margins_just_past_each_aim(crossing, margin, met):
    figures = {"a": {"ugf_mhz": crossing, "pm_deg": 70.0}, "b": {"ugf_mhz": 30.0, "pm_deg": margin}}
    found_crossing, found_margin, found_met = sizing.margins_met(figures)
    assert found_crossing == ("a", crossing)
    assert found_margin == ("b", margin)
    assert found_met is met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_points_in_either_order(order):
    rows = [("a", ({"ugf_mhz": 24.0, "idd_ma": 0.6}, {"ugf_mhz": 25.0, "idd_ma": 0.7})),
            ("b", ({"ugf_mhz": 26.0, "idd_ma": 0.5}, {"ugf_mhz": 23.5, "idd_ma": 0.8})),
            ("b cm low", ({"ugf_mhz": 20.0}, {"ugf_mhz": 26.0}))]
    rows = dict([rows[index] for index in order] + [rows[2]])
    rows = {key: ({**model, **{name: 1.0 for name, _ in sizing.WORST if name not in model}},
                  {**bench, **{name: 1.0 for name, _ in sizing.WORST
                               if name not in bench and "cm" not in key}})
            for key, (model, bench) in rows.items()}
    worst = sizing.worst_points(rows)
    assert worst["ugf_mhz"] == (("b cm low", 20.0), ("b", 23.5))
    assert worst["idd_ma"] == (("a", 0.6), ("b", 0.8))


def test_figures_find_their_point():
    where = sizing.points(crossings=True)
    assert sizing.base_point("ss_bcs cm low", where) == ("ss_bcs", spice.CORNERS["ss_bcs"])
    assert sizing.base_point("ss -40 C 3 V cm high", where)[0] == "ss -40 C 3 V"
    with pytest.raises(SizingError, match="no point gives"):
        sizing.base_point("ss cm middle", where)


def test_every_end_is_a_point_once():
    keys = [key for key, _ in sizing.points(crossings=True)]
    assert len(keys) == len(set(keys)) == 21
    assert "ss 125 C 3 V" not in keys and "ss 125 C 3.6 V" in keys


def test_loop_cm_printed_once_per_end_is_required(tmp_path):
    text = spice.deck("one end only", ".control\nlet pm_deg = 60\nprint pm_deg\n.endc\n", TT)
    result = spice.run(text, tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="printed 1 times, expected 2"):
        sizing._printed(result, "pm_deg", 1, 2)


def test_other_kit_fails(tmp_path):
    with pytest.raises(spice.KitError, match="nokit"):
        spice.run(spice.deck("kit", ".control\n.endc\n", TT), tmp_path / "run", kit="nokit")


# ---------------------------------------------------------------------------
# False operating points
# ---------------------------------------------------------------------------
# Tolerances of 1 kV and 1 kA let ngspice stop at its first iterate, a false
# point with no error line. The sizing runs must refuse it rather than take
# its offset or headroom. A nodeset of 1 MV on CZ no longer serves, because
# with Rz in two segments ngspice warns of a singular matrix at RZ1.
FALSE_START = ".option vntol=1e3 reltol=1e3 abstol=1e3"


def test_drift_run_refuses_a_false_point(tmp_path, monkeypatch):
    deck = re.sub(r"^\.nodeset .*$", FALSE_START, sizing.OFFSET_DECK, flags=re.MULTILINE)
    monkeypatch.setattr(sizing, "OFFSET_DECK", deck)
    with pytest.raises(SizingError, match="false operating point"):
        sizing.simulated_drift(opamp.load(RECORD), tmp_path)


def test_headroom_run_refuses_a_false_point(tmp_path, monkeypatch):
    deck = re.sub(r"^\.nodeset .*$", FALSE_START, sizing.HEADROOM_DECK, flags=re.MULTILINE)
    monkeypatch.setattr(sizing, "HEADROOM_DECK", deck)
    with pytest.raises(SizingError, match="false operating point"):
        sizing.headroom(opamp.load(RECORD), tmp_path)


@pytest.mark.parametrize("error", [9.9e-3, -9.9e-3])
def test_point_just_inside_the_bound_passes(error):
    sizing._settled(spice.Result(Path("deck.sp"), Path("deck.sp"), Path("deck.log"), {}, {}), error)


@pytest.mark.parametrize("error", [10.1e-3, -10.1e-3, float("nan")])
def test_point_just_outside_the_bound_fails(error):
    with pytest.raises(SizingError, match="false operating point"):
        sizing._settled(spice.Result(Path("deck.sp"), Path("deck.sp"), Path("deck.log"), {}, {}), error)


# ---------------------------------------------------------------------------
# Operating point from the tables
# ---------------------------------------------------------------------------
DEVICES = {"m1": "pmos", "m2": "pmos", "m3": "nmos", "m4": "nmos", "m5": "pmos", "m6": "nmos",
           "m7": "pmos", "m8": "pmos"}
NODE_VOLTAGES = ("tail", "da", "x1")
BITS = range(opamp.TRIM_BITS)
TRIM_VOLTAGES = ("vp", "vn") + tuple(f"{net}{bit}" for net in ("s", "ga", "gb") for bit in BITS)


def bit_of(trim, level):
    """The first bit that the record's code sets to a level."""
    return next(bit for bit in BITS if (trim.code >> bit & 1) == level)


@pytest.fixture(scope="module", params=list(RECORDS))
def operating(request, tmp_path_factory):
    """Which record, its trim drive resistance, and ngspice's operating point of its follower at tt."""
    which = request.param
    work = tmp_path_factory.mktemp("operating")
    design = opamp.load(RECORDS[which])
    body = sizing.fill(sizing.OFFSET_DECK, design).split(".control")[0] + ".control\nop\n"
    for name, kind in DEVICES.items():
        for value in ("ids", "gm", "cgg", "cgs", "cdg", "cgsol", "cgdol", "cjd", "cjs"):
            body += f"let {name}_{value} = @n.xop.x{name}_1.nsg13_hv_{kind}[{value}]\nprint {name}_{value}\n"

    # one unit of each trim device, on a high bit and on a low one
    high, low = bit_of(design.trim, 1), bit_of(design.trim, 0)
    units = {"a_high": f"xta{high}_1", "b_high": f"xtb{high}_1", "tail_high": f"xtt{high}_1",
             "a_low": f"xta{low}_1", "b_low": f"xtb{low}_1", "tail_low": f"xtt{low}_1",
             "copy": "xtcopy_1"}
    for name, instance in units.items():
        body += f"let {name}_ids = @n.xop.{instance}.nsg13_hv_pmos[ids]\nprint {name}_ids\n"
    for node in NODE_VOLTAGES + TRIM_VOLTAGES:
        body += f"let v_{node} = v(xop.{node})\nprint v_{node}\n"
    body += "let v_out = v(out)\nprint v_out\n"
    netlist = netlist_of(which, work / "netlist")
    found = spice.run(spice.deck("operating point", body + ".endc\n", TT, [netlist]), work / "op")
    return which, drive_of(which, work / "drive"), found


# Overlaps and junctions are small on some devices, so each is held to a
# share of the device's whole gate capacitance. The pair's sources sit 1 V
# above its well, and the tables have no body effect, so the pair's Cgs reads
# 5 % of Cgg low (measured at tt).
SHARE = {"m1": 0.06, "m2": 0.06}


def test_table_bias_against_operating_point(operating, request):
    which, drive, operating = operating
    on_record(request, which)
    design = opamp.load(RECORDS[which])
    model = sizing.bias(design, TT, sizing.VCM, sizing.VCM, drive)
    for name in DEVICES:
        units = design.devices[name].units
        for value, key in (("ids", "id"), ("gm", "gm"), ("cgg", "cgg")):
            simulated = abs(operating[f"{name}_{value}"]) * units
            assert abs(model[name][key] / simulated - 1) <= 0.03, (name, value)
        whole = operating[f"{name}_cgg"] * units
        for value in ("cgs", "cdg", "cgsol", "cgdol", "cjd", "cjs"):
            simulated = operating[f"{name}_{value}"] * units
            assert abs(model[name][value] - simulated) <= SHARE.get(name, 0.03) * whole, (name, value)


# The unit pairs' wells sit at VDD and the tables have no body effect, so
# the model puts their sources about 0.55 V low (1.38 V against 1.93 V at
# tt). Their currents and the drive levels, which the op-amp sees, are held.
TRIM_SHARE = 0.04


def test_trim_bias_against_operating_point(operating, request):
    which, drive, operating = operating
    on_record(request, which)
    design = opamp.load(RECORDS[which])
    model = sizing.bias(design, TT, sizing.VCM, sizing.VCM, drive)
    dac = sizing.trim_bias(design, TT, model["m8"]["vgs"], model["vda"], model["vx1"], drive)
    for state in ("high", "low"):
        found = dac["states"][state]
        for side in ("a", "b", "tail"):
            simulated = abs(operating[f"{side}_{state}_ids"]) * 1e6
            assert found[side] == pytest.approx(simulated, rel=TRIM_SHARE), (state, side)
    copy = abs(operating["copy_ids"]) * design.trim.copy.units * 1e6
    assert dac["copy_ua"] == pytest.approx(copy, rel=TRIM_SHARE)
    for rail in ("vp", "vn"):
        assert dac[rail] == pytest.approx(operating[f"v_{rail}"], abs=5e-3), rail

    # the high bit's A side carries more, and the tails feed both drains
    assert dac["states"]["high"]["a"] > dac["states"]["high"]["b"]
    assert dac["states"]["low"]["a"] < dac["states"]["low"]["b"]
    assert model["m3"]["id"] == pytest.approx(model["m1"]["id"] + model["trim_da"], rel=1e-9)


# ---------------------------------------------------------------------------
# Trim DAC in the cut
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("code, high", [(16, 16), (15, 15), (0, 0), (31, 31)])
def test_bit_states(code, high):
    trim = replace(opamp.load(RECORD).trim, code=code)
    assert sizing.bit_states(trim) == {"high": high, "low": 31 - high}


@pytest.mark.parametrize("code", [0, 31])
def test_codes_with_one_state_only(code, drive):
    design = opamp.load(RECORD)
    design = replace(design, trim=replace(design.trim, code=code))
    values = sizing.bias(design, TT, sizing.VCM, sizing.VCM, drive)
    more, less = ("trim_x1", "trim_da") if code == 0 else ("trim_da", "trim_x1")
    assert values[more] > values[less]
    assert values["trim_a"]["id"] == pytest.approx(values["trim_da"], rel=1e-9)


@pytest.mark.parametrize("drive", [None, 0.0, -1e3, float("nan")])
def test_trim_without_a_drive_resistance_fails(drive):
    with pytest.raises(SizingError, match="drive resistance"):
        sizing.bias(opamp.load(RECORD), TT, sizing.VCM, sizing.VCM, drive)


def test_values_without_the_dac_flag_fail(drive):
    values = record_values(drive)
    del values["dac"]
    with pytest.raises(SizingError, match="whether the trim DAC"):
        sizing.node_capacitance(values, "X1")


def test_design_without_trim_leaves_its_node_out():
    values = sizing.bias(replace(opamp.load(RECORD), trim=None), TT, sizing.VCM, sizing.VCM)
    assert values["dac"] is False
    assert sizing.model_nodes(values) == sizing.NODES
    with pytest.raises(SizingError, match="node 'STRIM' is not in the loop model"):
        sizing.node_capacitance(values, "STRIM")


def test_matrices_of_the_wrong_size_fail(drive):
    g, c = sizing.matrices(record_values(drive), 1.5e-12, 1600)
    with pytest.raises(SizingError, match="over 7 nodes"):
        sizing.return_ratio(g, c, [1e6], sizing.NODES)


def test_load_mirror_carries_the_trim_tails(drive):
    values = record_values(drive)
    assert values["m3"]["id"] == pytest.approx(values["m1"]["id"] + values["trim_da"], rel=1e-9)
    assert values["m4"]["id"] == pytest.approx(values["m2"]["id"] + values["trim_x1"], rel=1e-9)
    tails = values["trim_tail"]["id"]
    assert values["trim_da"] + values["trim_x1"] == pytest.approx(tails, rel=1e-6)
    assert values["idd"] == pytest.approx(
        sum(values[name]["id"] for name in ("m5", "m7", "m8", "trim_tail", "trim_copy")), rel=1e-6)


def test_balance_counts_the_trim_tails():
    # (W/L)6/(W/L)4 = 2 I7/(I5 + IT), IT about 0.9 M8 units
    design = sizing.design_from(148, 61, 1.0, 2.89, 2)
    devices = design.devices
    assert design.trim == opamp.trim_rule(devices, design.ibias_ua)
    share = sizing.trim_share(design.trim, devices["m8"], design.ibias_ua)
    assert 0.8 < share < 1.0
    ratio = lambda name: devices[name].total_w / devices[name].l
    wanted = 2 * ratio("m4") * devices["m7"].units / (devices["m5"].units + share)
    assert ratio("m6") == pytest.approx(wanted, rel=0.01)
    assert ratio("m6") < 2 * ratio("m4") * devices["m7"].units / devices["m5"].units * 0.9


def test_drive_needs_the_rz_width():
    design = opamp.load(RECORD)
    line = (1e-13, 250.0, 80.0)
    assert sizing.passive_on_line(line, design)[2] == pytest.approx(
        (250.0 * design.trim.rd_l + 80.0) * design.trim.rd_segments)
    narrow = replace(design, trim=replace(design.trim, rd_w=0.5))
    with pytest.raises(SizingError, match="one segment line cannot give both"):
        sizing.passive_on_line(line, narrow)


def test_record_takes_the_rule_trim_only():
    design = opamp.load(RECORD)
    other = replace(design, trim=replace(design.trim, code=5))
    with pytest.raises(SizingError, match="other than the rule's"):
        sizing.record_text(other, {"rz_formula": 1600})


@pytest.mark.parametrize("code, high", [(16, {4}), (5, {0, 2})])
def test_decks_drive_the_record_code(code, high):
    design = opamp.load(RECORD)
    design = replace(design, trim=replace(design.trim, code=code))
    deck = sizing.fill(sizing.OFFSET_DECK, design)
    for bit in BITS:
        level = "vdd" if bit in high else "0"
        assert f"VTRIM{bit} trim{bit} {level} 0" in deck.splitlines()
    assert "XOP vdd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 opamp" in deck
    starts = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(xop.rz1)=1" in starts and "v(xop.cz)=1" in starts
    for net in ["vp", "vn"] + [f"rd{segment}" for segment in range(1, design.trim.rd_segments)]:
        assert f"v(xop.{net})=0.65" in starts
    assert "{" not in deck.replace("{vdd}", "")


# ---------------------------------------------------------------------------
# Node capacitance against an AC injection
# ---------------------------------------------------------------------------
# Every node but the one driven is held at its follower voltage by a source,
# so the injected current reads the node's whole capacitance. Each bit's aux
# devices drain into DA (A side) and X1 (B side).
INJECTION = {
    "X1": {"m2": ("x1", "inp", "tail", "vdd"), "m4": ("x1", "da", "0", "0"),
           "m6": ("out", "x1", "0", "0")},
    "DA": {"m1": ("da", "inp", "tail", "vdd"), "m3": ("da", "da", "0", "0"),
           "m4": ("x1", "da", "0", "0")},
}
TRIM_SIDE = {"X1": ("gb", "XTB"), "DA": ("ga", "XTA")}


def injection_deck(design, node, voltages, trim=True):
    lines = [f"VDD vdd 0 {TT.vdd:g}", "VINP inp 0 1.2", f"VOUT out 0 {voltages['out']:.6g}"]
    held = NODE_VOLTAGES + (TRIM_VOLTAGES if trim else ())
    for name in held:
        ac = " ac 1" if name == node.lower() else ""
        lines.append(f"V{name.upper()} {name} 0 dc {voltages[name]:.6g}{ac}")
    for name, nets in INJECTION[node].items():
        device = design.devices[name]
        for unit in range(1, device.units + 1):
            lines.append(f"X{name.upper()}_{unit} {' '.join(nets)} {device.model} "
                         f"w={device.w:g}u l={device.l:g}u ng={device.ng}")
    if trim:
        gate, prefix = TRIM_SIDE[node]
        aux = design.trim.aux
        for bit, weight in enumerate(design.trim.weights):
            for unit in range(1, weight + 1):
                lines.append(f"{prefix}{bit}_{unit} {node.lower()} {gate}{bit} s{bit} vdd "
                             f"{aux.model} w={aux.w:g}u l={aux.l:g}u ng={aux.ng}")
    lines += [".control", "ac lin 1 1meg 1meg",
              f"let c_f = imag(-i(v{node.lower()})) / (2 * pi * 1meg)", "print c_f", ".endc"]
    return "\n".join(lines) + "\n"


def injected(design, node, operating, folder, trim=True):
    voltages = {name: operating[f"v_{name}"] for name in NODE_VOLTAGES + TRIM_VOLTAGES + ("out",)}
    text = injection_deck(design, node, voltages, trim)
    return spice.run(spice.deck(f"injection into {node}", text, TT), folder)["c_f"]


@pytest.mark.parametrize("node", sorted(INJECTION))
def test_node_capacitance_against_injection(node, operating, tmp_path):
    # measured at tt on the first cut of 2026-12-25: X1 405.3 fF in the model
    # against 407.3 fF injected, DA 316.1 fF against 318.3 fF
    which, drive, operating = operating
    design = opamp.load(RECORDS[which])
    values = sizing.bias(design, TT, sizing.VCM, sizing.VCM, drive)
    assert sizing.node_capacitance(values, node) == pytest.approx(
        injected(design, node, operating, tmp_path / "injection"), rel=0.03)


@pytest.mark.parametrize("node", sorted(INJECTION))
def test_trim_drains_against_injection(node, operating, tmp_path):
    # the trim DAC's share of the node, with the DAC and without it: 60.0 fF in
    # the model against 59.5 fF injected on X1 and on DA at tt (first cut of
    # 2026-12-25)
    which, drive, operating = operating
    design = opamp.load(RECORDS[which])
    values = sizing.bias(design, TT, sizing.VCM, sizing.VCM, drive)
    without = dict(values, dac=False)
    model = sizing.node_capacitance(values, node) - sizing.node_capacitance(without, node)
    simulated = (injected(design, node, operating, tmp_path / "with")
                 - injected(design, node, operating, tmp_path / "without", trim=False))
    assert model == pytest.approx(simulated, rel=0.05)
    assert model > 40e-15


# ---------------------------------------------------------------------------
# Loop model from its parts
# ---------------------------------------------------------------------------
def record_values(drive):
    return sizing.bias(opamp.load(RECORD), TT, sizing.VCM, sizing.VCM, drive)


def test_charge_matrix_rows_and_columns_sum_to_zero(drive):
    matrix = sizing.charge_matrix(record_values(drive)["m6"])
    assert np.allclose(matrix.sum(axis=0), 0, atol=1e-20)
    assert np.allclose(matrix.sum(axis=1), 0, atol=1e-20)
    assert matrix[1, 1] == record_values(drive)["m6"]["cgg"]


@pytest.mark.parametrize("missing", ["cdg", "cgdol", "cjs", "gm"])
def test_missing_small_signal_value_fails(missing, drive):
    values = record_values(drive)
    del values["m4"][missing]
    with pytest.raises(SizingError, match=f"m4 has no {missing}"):
        sizing.matrices(values, 1.5e-12, 1700)
    with pytest.raises(SizingError, match=f"m4 has no {missing}"):
        sizing.node_capacitance(values, "X1")


@pytest.mark.parametrize("device", ["m8", "trim_b"])
def test_missing_device_fails(drive, device):
    values = record_values(drive)
    del values[device]
    with pytest.raises(SizingError, match=f"no small-signal values of {device}"):
        sizing.device_matrices(values)


def test_value_that_is_not_a_number_fails(drive):
    values = record_values(drive)
    values["m6"]["cgd"] = float("nan")
    with pytest.raises(SizingError, match="m6: cgd is not a finite number"):
        sizing.device_matrices(values)


def test_unknown_node_fails(drive):
    with pytest.raises(SizingError, match="node 'TAIL' is not in the loop model"):
        sizing.node_capacitance(record_values(drive), "TAIL")


def swapped(values, name, first, second):
    changed = {key: dict(value) if isinstance(value, dict) else value
               for key, value in values.items()}
    changed[name][first], changed[name][second] = values[name][second], values[name][first]
    return changed


def test_driver_gate_drain_and_gate_source_swapped(drive):
    # M6's gate is X1 on both orders, so C1 stays, but the gate-drain part
    # couples X1 to OUT, so the loop moves.
    values = record_values(drive)
    assert values["m6"]["cgs"] > 10 * abs(values["m6"]["cgd"])
    other = swapped(values, "m6", "cgs", "cgd")
    assert sizing.node_capacitance(other, "X1") == pytest.approx(
        sizing.node_capacitance(values, "X1"), rel=1e-12)
    x1, out = sizing.NODES.index("X1"), sizing.NODES.index("OUT")
    coupling = sizing.device_matrices(values)[1][x1, out]
    moved = sizing.device_matrices(other)[1][x1, out]
    assert moved - coupling == pytest.approx(values["m6"]["cgd"] - values["m6"]["cgs"], rel=1e-9)
    pm = sizing.loop_figures(values, 1.5e-12, 1700)["pm_deg"]
    assert abs(sizing.loop_figures(other, 1.5e-12, 1700)["pm_deg"] - pm) > 1


def test_pair_overlaps_swapped(drive):
    # M2's drain is X1 and its source the tail, so only its gate-drain
    # overlap is on X1.
    values = record_values(drive)
    values["m2"]["cgsol"], values["m2"]["cgdol"] = 10e-15, 30e-15
    other = swapped(values, "m2", "cgsol", "cgdol")
    change = sizing.node_capacitance(other, "X1") - sizing.node_capacitance(values, "X1")
    assert change == pytest.approx(-20e-15, rel=1e-9)
    change = sizing.node_capacitance(other, "S") - sizing.node_capacitance(values, "S")
    assert change == pytest.approx(20e-15, rel=1e-9)


def test_drain_and_source_junctions_swapped(drive):
    values = record_values(drive)
    other = swapped(values, "m2", "cjd", "cjs")
    change = sizing.node_capacitance(other, "X1") - sizing.node_capacitance(values, "X1")
    assert change == pytest.approx(values["m2"]["cjs"] - values["m2"]["cjd"], rel=1e-9)
    assert abs(change) > 2e-15


def test_junctions_take_their_own_reverse_voltage(drive):
    # M1's drain (DA, 2.4 V below VDD) is more reverse biased than its source
    # (the tail, 1 V below), so it holds less per area.
    design = opamp.load(RECORD)
    values = record_values(drive)
    junction = tables.load_junction("sg13_hv_pmos")
    device = design.devices["m1"]
    drain = junction.capacitance("tt", 27, TT.vdd - values["vda"], device.w, device.ng, "drain")
    source = junction.capacitance("tt", 27, TT.vdd - values["vs"], device.w, device.ng, "source")
    assert values["m1"]["cjd"] == pytest.approx(drain * device.units, rel=1e-12)
    assert values["m1"]["cjs"] == pytest.approx(source * device.units, rel=1e-12)
    assert values["m1"]["cjd"] < values["m1"]["cjs"]


def test_tian_of_a_one_way_loop_is_its_gain():
    # no current flows back through the break, so the ratio is -d/(1 - d)...
    # with a = 0 and c = 0 the formula gives d/(1 - d)
    assert sizing.tian(0, 0, 0, 0.25) == pytest.approx(0.25 / 0.75)


def test_return_ratio_of_one_stage():
    # INN drives a transconductor into OUT, loaded by g and C: T = gm/(g + sC)
    gm, load, cap = 1e-3, 1e-5, 1e-12
    g = np.array([[0.0, 0.0], [gm, load]])
    c = np.array([[0.0, 0.0], [0.0, cap]])
    frequencies = np.array([1.0, 1e6, 1e8])
    ratio = sizing.return_ratio(g, c, frequencies, nodes=["INN", "OUT"])
    wanted = gm / (load + 2j * math.pi * frequencies * cap)
    assert np.allclose(ratio, wanted, rtol=1e-9)


def test_return_ratio_sees_the_load_of_inn():
    # a capacitance from INN to ground loads OUT through the probe
    gm, load, cap = 1e-3, 1e-5, 1e-12
    g = np.array([[0.0, 0.0], [gm, load]])
    c = np.array([[cap, 0.0], [0.0, cap]])
    ratio = sizing.return_ratio(g, c, np.array([1e6]), nodes=["INN", "OUT"])
    assert ratio[0] == pytest.approx(gm / (load + 2j * math.pi * 1e6 * 2 * cap), rel=1e-9)


# ---------------------------------------------------------------------------
# Rz segment line
# ---------------------------------------------------------------------------
def test_segment_line_takes_the_end_terms(tmp_path):
    line = sizing.segment_lines([TT], 8, 1, tmp_path)[sizing.passive_key(TT)]
    unit_c, slope, ends = line
    assert ends > 0 and slope > 0
    drawn = sizing.passives([TT], 8, 1, 5.0, tmp_path / "drawn")[sizing.passive_key(TT)][1]
    assert sizing._at_length(line, 5.0)[1] == pytest.approx(drawn, rel=0.002)
    assert sizing._length_for(line, drawn) == pytest.approx(5.0, rel=0.002)


@pytest.mark.parametrize("short, long_", [(900.0, 900.0), (1000.0, 900.0)])
def test_segments_without_a_line_fail(short, long_, monkeypatch):
    def fake(corners, side, rz_w, rz_l, work):
        return {sizing.passive_key(corner): (1e-13, short if rz_l == sizing.RZ_SHORT_L else long_)
                for corner in corners}
    monkeypatch.setattr(sizing, "passives", fake)
    with pytest.raises(SizingError, match="no resistance line"):
        sizing.segment_lines([TT], 8, 1, "unused")
