# ============================================================================
# test_search.py    sizing search: settings, scores, picker and runs
# ============================================================================

import csv
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

import edits

from overtrim import opamp, search, sizing, spice
from overtrim.search import CandidateError, Score, SearchError, Setting, Trial

ROOT      = Path(__file__).resolve().parents[1]
RECORD    = ROOT / "designs" / "opamp.toml"
FIRST_CUT = ROOT / "designs" / "first_cut.toml"
LAYOUT    = ROOT / "build" / "gds" / "opamp.gds"
CASES     = ROOT / "tests" / "cases" / "search"
PATCH     = ROOT / "tests" / "faults" / "objective_sign.patch"
SS_BCS    = spice.CORNERS["ss_bcs"]

# A score that meets every limit, with each figure at its own point
GOOD = Score(gain=(85.0, "ff 125 C 3 V cm low"), crossing=(24.0, "ss cm high"),
             margin=(62.0, "ss_bcs cm low"), slew=(20.0, "ss rise"),
             current=(0.45, "ff 125 C 3 V"), drift=(40.0, "ff 125 C 3 V"),
             headroom=(0.2, "m5 at ss, VCM VDD - 1.4 V"), area=60000.0, width=300.0,
             height=200.0)


def start_search(root, *words):
    """The search's command line started in a project folder."""
    environment = dict(os.environ, PYTHONPATH=str(root))
    return subprocess.Popen([sys.executable, "-m", "overtrim.search", *map(str, words)], cwd=root,
                            env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                            text=True)


def run_search(root, *words):
    """The search's command line in a project folder; the return code and stderr."""
    process = start_search(root, *words)
    _, errors = process.communicate()
    return process.returncode, errors


def chosen_row(record, table):
    """The trial table's row of the trial whose variables the record holds."""
    values = search.values_of(opamp.load(record))
    found = [row for row in search.read_table(table)
             if all(float(row[name]) == pytest.approx(value) for name, value in values.items())]
    assert found, f"no trial of {table} holds the sizes of {record}"
    return found[0]


# ---------------------------------------------------------------------------
# Design space
# ---------------------------------------------------------------------------
def test_first_cut_lies_in_the_design_space():
    values = search.values_of(opamp.load(FIRST_CUT))
    for variable in search.VARIABLES:
        value = values[variable.name]
        assert variable.low <= value <= variable.high, variable.name
        steps = (value - variable.low) / variable.step
        assert steps == pytest.approx(round(steps)), variable.name


def test_candidate_sets_each_variable_and_scales_the_dac():
    start = opamp.load(FIRST_CUT)
    design = search.candidate(start, {"pair_units": 14, "pair_l": 0.8, "load_l": 2.0,
                                      "source_units": 41, "bias_l": 1.5, "driver_l": 0.6,
                                      "cc_units": 12, "rz_l": 5.0})
    d = design.devices
    assert (d["m1"].units, d["m1"].l) == (d["m2"].units, d["m2"].l) == (14, 0.8)
    assert d["m3"].l == d["m4"].l == 2.0
    assert d["m5"].l == d["m7"].l == d["m8"].l == 1.5
    assert d["m7"].units == 41 and d["m6"].l == 0.6
    assert (design.cc_units, design.rz_l, design.rz_segments) == (12, 5.0, start.rz_segments)
    assert design.trim == opamp.trim_rule(d, design.ibias_ua)
    assert design.trim != start.trim


def test_candidate_record_passes_the_primitive_plans(tmp_path):
    design = search.candidate(opamp.load(FIRST_CUT), {"pair_units": 24, "source_units": 33})
    prepared = search.prepare(0, design, tmp_path)
    assert opamp.load(prepared.record) == design
    assert opamp.primitive_record(design)["mirror_p"]["ratios"] == [1, 5, 33]


def test_unknown_variable_fails():
    with pytest.raises(SearchError, match="unknown variables"):
        search.candidate(opamp.load(FIRST_CUT), {"m9_units": 3})


def test_undrawable_candidate_fails_with_its_reason(tmp_path):
    design = search.candidate(opamp.load(FIRST_CUT), {"pair_units": 14})
    broken = replace(design, devices=dict(design.devices, m1=replace(design.devices["m1"], units=13),
                                          m2=replace(design.devices["m2"], units=13)))
    with pytest.raises(CandidateError, match="A B B A"):
        search.prepare(0, broken, tmp_path)


def test_sampled_lengths_land_on_the_grid():
    variable = search.BY_NAME["pair_l"]
    assert variable.value(0.4 + 13 * 0.05) == 1.05
    assert search.BY_NAME["source_units"].value(41) == 41


def test_reduced_setting_is_part_of_the_full_one():
    assert set(search.REDUCED.variables) < set(search.FULL.variables)
    assert len(search.REDUCED.points) == 3
    assert {key for key, _ in search.REDUCED.points} == {"ss", "ss_bcs", "ff 125 C 3 V"}
    assert len(search.FULL.points) == len(sizing.points(crossings=True))
    assert (search.REDUCED.trials, search.REDUCED.startup) == (8, 2)


# ---------------------------------------------------------------------------
# Limits, objective and picker
# ---------------------------------------------------------------------------
LIMITS = [("crossing", search.CROSSING_LEAST, -0.01, 0.01),
          ("margin", search.MARGIN_LEAST, -0.01, 0.01),
          ("slew", search.SLEW_LEAST, -0.01, 0.01),
          ("drift", search.DRIFT_MOST, 0.01, -0.01),
          ("headroom", search.HEADROOM_LEAST, -0.001, 0.001),
          ("current", search.CURRENT_MOST, 0.001, -0.001)]


@pytest.mark.parametrize("field, limit, past, inside", LIMITS)
def test_limit_just_past_and_just_inside(field, limit, past, inside):
    where = getattr(GOOD, field)[1]
    assert search.missed(replace(GOOD, **{field: (limit + past, where)}))
    assert not search.missed(replace(GOOD, **{field: (limit + inside, where)}))


def test_area_just_past_and_just_inside():
    assert search.missed(replace(GOOD, area=search.AREA_MOST + 1))
    assert not search.missed(replace(GOOD, area=search.AREA_MOST - 1))


def test_violations_name_every_limit_and_sign_their_shortfall():
    found = search.violations(replace(GOOD, margin=(57.0, "ss_bcs")))
    assert set(found) == {name for name, *_ in search.limits(GOOD)}
    assert found["phase margin"] == pytest.approx((search.MARGIN_LEAST - 57) / search.MARGIN_LEAST)
    assert all(value <= 0 for name, value in found.items() if name != "phase margin")


def test_gain_is_left_out_of_feasibility():
    assert not search.missed(replace(GOOD, gain=(60.0, "ff")))
    assert search.objective(replace(GOOD, gain=(60.0, "ff"))) == 60.0


def trial(number, gain, feasible=True):
    score = replace(GOOD, gain=(gain, "ff"), margin=(62.0 if feasible else 50.0, "ss_bcs"))
    return Trial(number, {}, score=score, objective=gain)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_picker_takes_the_feasible_highest_in_either_order(order):
    trials = [trial(0, 80.0), trial(1, 84.0), trial(2, 90.0, feasible=False)]
    assert search.pick([trials[k] for k in order]).number == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_picker_takes_the_earliest_of_equal_objectives(order):
    trials = [trial(3, 82.0), trial(5, 82.0)]
    assert search.pick([trials[k] for k in order]).number == 3


def test_picker_without_a_feasible_trial_fails():
    failed = Trial(0, {}, reason="run: no convergence")
    with pytest.raises(SearchError, match="no feasible candidate"):
        search.pick([failed, trial(1, 90.0, feasible=False)])


# ---------------------------------------------------------------------------
# Failing and garbled runs
# ---------------------------------------------------------------------------
ONE_POINT = Setting("one point", ("cc_units",), trials=1, startup=1, batch=1,
                    points=(("ss_bcs", SS_BCS),), screen=(("ss_bcs", SS_BCS),))
BOX       = {"area": 1.0, "width": 1.0, "height": 1.0}


def read_back(runs):
    """Results of runs already made, read again from their logs."""
    return [spice.Result(Path(folder), Path(folder) / "deck.sp", Path(folder) / "deck.log",
                         *spice.read_values((Path(folder) / "deck.log").read_text()))
            for _, folder in runs.jobs()]


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The committed record scored by the search at ss_bcs, with its runs and their results."""
    work = tmp_path_factory.mktemp("committed")
    prepared = search.prepare(0, opamp.load(RECORD), work)
    with ThreadPoolExecutor(max_workers=spice.workers(16)) as pool:
        found = search.evaluate_batch([prepared], ONE_POINT, pool)[0]
    runs = search.runs_at(prepared, ONE_POINT.screen, "screen")
    return runs, found, read_back(runs)


def test_failing_run_makes_the_trial_infeasible(tmp_path, monkeypatch):
    prepared = search.prepare(0, opamp.load(RECORD), tmp_path)
    ran = spice.run

    def failing(text, folder, **options):
        if "slew" in Path(folder).name:
            raise spice.SpiceError(f"{folder}/deck.sp: timestep too small")
        return ran(text, folder, **options)

    monkeypatch.setattr(spice, "run", failing)
    monkeypatch.setattr(search, "drawn", lambda record, folder: BOX)
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = search.evaluate_batch([prepared], ONE_POINT, pool)[0]
    assert isinstance(found, CandidateError)
    assert "timestep too small" in str(found)


def replaced(results, index, text, folder):
    log = folder / "deck.log"
    log.write_text(text)
    changed = list(results)
    changed[index] = spice.Result(folder, folder / "deck.sp", log, *spice.read_values(text))
    return changed


def test_garbled_bench_line_makes_the_trial_infeasible(committed, tmp_path):
    runs, _, results = committed
    loop = next(k for k, (_, folder) in enumerate(runs.jobs()) if folder.name.endswith("_loop"))
    text = results[loop].log.read_text().replace("gain_db = ", "gain_db = 8x")
    with pytest.raises(CandidateError, match="gain_db"):
        search.measure(runs, replaced(results, loop, text, tmp_path))


def test_false_point_is_named(committed, tmp_path):
    runs, _, results = committed
    supply = next(k for k, (_, folder) in enumerate(runs.jobs()) if folder.name.endswith("_supply"))
    text = "\n".join(line for line in results[supply].log.read_text().splitlines()
                     if not line.strip().startswith(("idd_ma", "vos_uv")))
    text += "\nfalse operating point with OUT at 2.9 V instead of 1.2 V\n"
    with pytest.raises(CandidateError, match="false operating point with OUT at 2.9 V"):
        search.measure(runs, replaced(results, supply, text, tmp_path))


def test_missing_run_fails(committed):
    runs, _, results = committed
    with pytest.raises(CandidateError, match="results for"):
        search.measure(runs, results[:-1] + [None])


def test_screen_keeps_every_point_of_a_whole_score(committed):
    runs, found, results = committed
    measured = search.measure(runs, results)
    assert found == search.score(measured, found_box(found))
    assert found.points == 1 and set(measured.reference) == {"ss_bcs"}


TWO_POINTS = Setting("two points", ("cc_units",), trials=1, startup=1, batch=1,
                     points=(("ss_bcs", SS_BCS), ("tt", spice.CORNERS["tt"])),
                     screen=(("ss_bcs", SS_BCS),))


@pytest.mark.parametrize("current, points", [(0.1, 1), (1.0, 2)])
def test_rest_of_the_points_runs_only_after_the_screen_is_met(current, points, tmp_path,
                                                               monkeypatch):
    monkeypatch.setattr(search, "drawn", lambda record, folder: BOX)
    monkeypatch.setattr(search, "CURRENT_MOST", current)
    prepared = search.prepare(0, opamp.load(RECORD), tmp_path)
    with ThreadPoolExecutor(max_workers=spice.workers(16)) as pool:
        found = search.evaluate_batch([prepared], TWO_POINTS, pool)[0]
    assert isinstance(found, Score), found
    assert found.points == points
    assert (prepared.folder / "rest").is_dir() == (points == 2)
    assert bool(search.missed(found)) == (points == 1)


def found_box(found):
    return {"area": found.area, "width": found.width, "height": found.height}


# ---------------------------------------------------------------------------
# Second readings of the search's figures
# ---------------------------------------------------------------------------
def signoff_values(command, out):
    done = subprocess.run(command + ["--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    path = out / "spec" / "values.csv"
    assert path.is_file(), done.stdout + done.stderr
    with path.open() as handle:
        return list(csv.DictReader(handle))


def test_bench_figures_against_signoff(committed, tmp_path):
    _, found, _ = committed
    assert isinstance(found, Score), found
    rows = signoff_values(["signoff", "sim", "signoff/opamp.toml", "loop", "loop_cm", "slew", "supply",
                           "--corner", "ss_bcs", "--schematic", "--samples", "0",
                           "--at", "temp=125", "--at", "vdd=3.0"], tmp_path)

    def values(*names):
        picked = [float(row["value"]) for row in rows if row["row"] in names]
        assert picked, names
        return picked

    assert found.gain[0] == pytest.approx(min(values("dc_gain", "dc_gain_cm_ends")), rel=1e-5)
    assert found.crossing[0] == pytest.approx(min(values("gbw", "gbw_cm_ends")), rel=1e-5)
    assert found.margin[0] == pytest.approx(min(values("phase_margin", "phase_margin_cm_ends")), rel=1e-5)
    assert found.slew[0] == pytest.approx(min(values("slew_rise", "slew_fall")), rel=1e-5)
    assert found.current[0] == pytest.approx(max(values("supply_current")), rel=1e-5)


def test_area_against_signoff(committed, tmp_path):
    _, found, _ = committed
    assert LAYOUT.is_file(), "make builds build/gds/opamp.gds before the tests"
    subprocess.run(["signoff", "run", str(CASES / "area.toml"), "--only", "spec", "--out",
                    str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    report = json.loads((tmp_path / "report.json").read_text())
    area = report["checks"]["spec"]["figures"]["spec.area"]["value"]
    assert any("bounding box of opamp" in note for note in report["checks"]["spec"]["notes"])
    assert found.area == pytest.approx(area, rel=0.10)


# The search takes the drift from the supply bench at the point and at its
# corner's 27 C and 3.3 V. The first cut's offset deck reads the same two
# points again, from its own follower with its own starts.
def test_drift_against_the_offset_deck(committed, tmp_path):
    _, found, _ = committed
    design = opamp.load(RECORD)
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(opamp.netlist(design, "designs/opamp.toml"))
    deck = sizing.fill(sizing.OFFSET_DECK, design)
    jobs = [(spice.deck(f"offset at ss_bcs {name}", deck, at, [netlist]), tmp_path / name)
            for name, at in (("corner", SS_BCS), ("reference", SS_BCS.at(temp=27, vdd=3.3)))]
    corner, reference = spice.run_many(jobs)
    second = corner["vos_uv"] - reference["vos_uv"]
    assert found.drift[1] == "ss_bcs"
    assert abs(second) > 10
    assert found.drift[0] == pytest.approx(abs(second), abs=1.0)


# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------
# The short search takes the reduced setting's variables at ss_bcs alone,
# and runs twice in this process from the committed record.
SHORT = Setting("short", search.REDUCED.variables, trials=3, startup=2, batch=1,
                points=(("ss_bcs", SS_BCS),), screen=(("ss_bcs", SS_BCS),))


def test_short_search_gives_the_same_record(tmp_path):
    start = opamp.load(RECORD)
    found = []
    for attempt in ("first", "second"):
        trials = search.search(SHORT, start, tmp_path / attempt, log=lambda line: None)
        chosen = search.pick(trials)
        lines = search.record_lines(chosen, SHORT.trials, SHORT, search.SEED, "designs/opamp.toml")
        table = search.write_table(trials, start, tmp_path / attempt / "trials.csv", "the test")
        found.append((opamp.record_text(chosen.design, "opamp.toml", "short search", lines),
                      table.read_text()))
    assert found[0] == found[1]
    assert len(search.read_table(tmp_path / "first" / "trials.csv")) == SHORT.trials


def project_copy(target):
    ignored = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.egg-info")
    shutil.copytree(ROOT, target, ignore=ignored)
    return target


@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    """The reduced run as committed, and with the objective's sign flipped.

    The two runs go side by side, so that each fills the other's idle core
    while a trial's last run ends.
    """
    roots, started = {}, {}
    for name, patched in (("unpatched", False), ("flipped", True)):
        root = project_copy(tmp_path_factory.mktemp(name) / "project")
        if patched:
            applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=root,
                                     capture_output=True, text=True)
            assert applied.returncode == 0, applied.stdout + applied.stderr
        roots[name] = root
        started[name] = start_search(root, "--reduced", "--start", "designs/opamp.toml", "--out",
                                     "designs/opamp.toml", "--work", "build/search_reduced",
                                     "--table", "build/search_reduced/trials.csv")
    runs = {}
    for name, process in started.items():
        _, errors = process.communicate()
        assert process.returncode == 0, errors
        root = roots[name]
        runs[name] = chosen_row(root / "designs" / "opamp.toml",
                                root / "build" / "search_reduced" / "trials.csv")
    return runs


def test_reduced_run_keeps_75_db(reduced):
    assert float(reduced["unpatched"]["gain_db"]) >= 75


@edits.listed_miss("miss:search:objective-sign")
def test_flipped_objective_writes_below_75_db(reduced):
    assert float(reduced["flipped"]["gain_db"]) < 75


def test_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


# ---------------------------------------------------------------------------
# Trial table and plot
# ---------------------------------------------------------------------------
def test_plot_of_a_table(tmp_path):
    text = search.plot(search.read_table(CASES / "trials.csv"))
    assert text.startswith("<svg") and text.count('fill="black"><title>trial') == 3
    assert text.count('stroke="red"') == 1 and "trial 1<" not in text
    assert "worst DC gain (dB)" in text


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_plot_rings_the_picked_trial_in_either_order(order):
    table = search.read_table(CASES / "trials.csv")
    text = search.plot([table[k] for k in order])
    ring = next(line for line in text.splitlines() if 'stroke="red"' in line)
    chosen = next(line for line in text.splitlines() if "trial 2<" in line)
    assert ring.split('r="6"')[0].replace("<circle ", "") in chosen


@pytest.mark.parametrize("case, message", [("missing.csv", "no trial table"),
                                           ("columns.csv", "not a trial table"),
                                           ("garbled.csv", "not a number"),
                                           ("infeasible.csv", "no feasible trial")])
def test_bad_tables_fail(case, message):
    with pytest.raises(SearchError, match=message):
        search.plot(search.read_table(CASES / case))


def test_command_line_stops_on_a_bad_start(tmp_path):
    bad = tmp_path / "opamp.toml"
    bad.write_text("[opamp]\nibias_ua = 10\n")
    code, errors = run_search(ROOT, "--start", bad, "--out", tmp_path / "out.toml", "--work",
                              tmp_path / "work")
    assert code == 1
    assert errors.startswith("search: ") and "Traceback" not in errors
    assert not (tmp_path / "out.toml").exists()
