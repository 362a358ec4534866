# ============================================================================
# test_sizing.py    first cut against ngspice and its pickers
# ============================================================================

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from overtrim import opamp, sizing, spice
from overtrim.sizing import SizingError

ROOT    = Path(__file__).resolve().parents[1]
RECORD  = ROOT / "designs" / "opamp.toml"
NETLIST = ROOT / "cells" / "opamp.spice"
TT      = spice.CORNERS["tt"]


@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    """The first cut, sized again from the tables."""
    work = tmp_path_factory.mktemp("sizing")
    return sizing.first_cut(work, log=lambda line: None)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Predicted and simulated figures of the committed record at tt."""
    work = tmp_path_factory.mktemp("typical")
    design = opamp.load(RECORD)
    probe = sizing.passives([TT], design.cc_side, design.rz_w, sizing.RZ_MAX_L, work)
    passive = {"tt": sizing._scaled(probe[TT], design.rz_l)}
    model = sizing.predicted(design, [("tt", TT)], passive)
    simulation = sizing.simulated(NETLIST, [TT], work)
    return model, simulation


# ---------------------------------------------------------------------------
# Committed record
# ---------------------------------------------------------------------------
def test_record_is_sized_again_to_the_same_text(cut):
    design, _, notes = cut
    assert sizing.record_text(design, notes) == RECORD.read_text()


# Rz (1.6 kOhm) is below one segment at RZ_MAX_L (3.2 kOhm), so the least
# count sets the segments.
def test_rz_takes_two_segments_at_least(cut):
    design, _, _ = cut
    assert sizing.RZ_LEAST_SEGMENTS == 2
    assert design.rz_segments == sizing.RZ_LEAST_SEGMENTS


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
# Model against ngspice at tt
# ---------------------------------------------------------------------------
# Measured on the committed record at tt: the model reads the crossing 5 %
# and the phase margin 8.6 deg high, and ngspice's rising edge is 19 % below
# I5/Cc.
def test_loop_crossing_against_ngspice(typical):
    model, simulation = typical
    assert model["tt"]["ugf_mhz"] == pytest.approx(simulation["tt"]["ugf_mhz"], rel=0.10)
    for end in sizing.CM_ENDS:
        assert model[f"tt {end}"]["ugf_mhz"] == pytest.approx(simulation[f"tt {end}"]["ugf_mhz"],
                                                              rel=0.10)


def test_phase_margin_against_ngspice(typical):
    model, simulation = typical
    for key in ("tt",) + tuple(f"tt {end}" for end in sizing.CM_ENDS):
        assert 0 <= model[key]["pm_deg"] - simulation[key]["pm_deg"] <= 10


def test_gain_and_supply_against_ngspice(typical):
    model, simulation = typical
    assert model["tt"]["gain_db"] == pytest.approx(simulation["tt"]["gain_db"], abs=3)
    assert model["tt"]["idd_ma"] == pytest.approx(simulation["tt"]["idd_ma"], rel=0.03)


def test_slew_against_ngspice(typical):
    model, simulation = typical
    for edge in ("rise_vus", "fall_vus"):
        assert simulation["tt"][edge] == pytest.approx(model["tt"][edge], rel=0.25)


def test_systematic_offset_against_ngspice(typical):
    model, simulation = typical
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
    probe = sizing.passives([TT], starved.cc_side, starved.rz_w, sizing.RZ_MAX_L, tmp_path)
    unit_c, _ = probe[TT]
    model, values = sizing.predict(starved, TT, sizing._scaled(probe[TT], starved.rz_l))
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


def test_load_mirror_pole_is_in_the_model(tmp_path):
    design = opamp.load(RECORD)
    values = sizing.bias(design, TT, sizing.VCM, sizing.VCM)
    c_da = (values["m3"]["cgg"] + values["m4"]["cgg"] + values["m1"]["cj"] + values["m3"]["cj"])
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
OPERATING = sizing.OFFSET_DECK.split(".control")[0] + ".control\nop\n"
DEVICES = {"m1": "pmos", "m3": "nmos", "m4": "nmos", "m5": "pmos", "m6": "nmos", "m7": "pmos"}


def test_table_bias_against_operating_point(tmp_path):
    design = opamp.load(RECORD)
    model = sizing.bias(design, TT, sizing.VCM, sizing.VCM)
    body = OPERATING
    for name, kind in DEVICES.items():
        for value in ("ids", "gm", "cgg"):
            body += f"let {name}_{value} = @n.xop.x{name}_1.nsg13_hv_{kind}[{value}]\nprint {name}_{value}\n"
    result = spice.run(spice.deck("operating point", body + ".endc\n", TT, [NETLIST]), tmp_path / "op")

    for name in DEVICES:
        units = design.devices[name].units
        for value, key in (("ids", "id"), ("gm", "gm"), ("cgg", "cgg")):
            simulated = abs(result[f"{name}_{value}"]) * units
            assert abs(model[name][key] / simulated - 1) <= 0.03, (name, value)
