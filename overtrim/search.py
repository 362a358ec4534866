# ============================================================================
# search.py    Optuna sizing search over batch ngspice
# ============================================================================

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
import textwrap
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import optuna
from optuna.distributions import FloatDistribution, IntDistribution
from optuna.trial import TrialState

from overtrim import opamp, picture, primitives, sizing, spice
from overtrim.record import RecordError

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "overtrim" / "layout" / "build.py"
SEED  = 20261226

# ---------------------------------------------------------------------------
# Feasibility
# ---------------------------------------------------------------------------
# Margins of the plan's budget, kept before layout so that extraction still
# meets the rows (20 MHz, 55 deg, 15 V/us). The phase margin is kept 2 deg
# above the plan's 60 deg, because the record searched at 60 deg lost 5.9 deg
# in extraction and missed the row (54.6 deg at ss_bcs, doc/search.rst). The
# area and current targets sit below the first cut's 84,036 um2 and 0.644 mA.
CROSSING_LEAST = 23.0
MARGIN_LEAST   = 62.0
SLEW_LEAST     = 18.0
DRIFT_MOST     = 60.0
HEADROOM_LEAST = 0.10
AREA_MOST      = 70000.0
CURRENT_MOST   = 0.50

# The layout plan keeps the block within 2:1.
SIDES_MOST     = 2.0


class SearchError(RuntimeError):
    pass


class CandidateError(RuntimeError):
    """A candidate that can't be scored; its trial is infeasible with this reason."""


# ---------------------------------------------------------------------------
# Design space
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Variable:
    name:  str
    low:   float
    high:  float
    step:  float
    about: str

    @property
    def whole(self):
        return isinstance(self.step, int)

    def distribution(self):
        if self.whole:
            return IntDistribution(self.low, self.high, step=self.step)
        return FloatDistribution(self.low, self.high, step=self.step)

    def value(self, raw):
        """A sampled value as the record holds it: a count, or a length on the 10 nm grid."""
        if self.whole:
            return int(raw)
        return round(round(raw / primitives.GRID) * primitives.GRID, 6)


# Lengths lie within the tables' swept range (pmos from 0.4 um, nmos from
# 0.45 um). The pair's fingers must split into A B B A groups, so its count
# is even, and M7 is odd, because an even M7 pulls M5's centroid off the
# bias array's centre.
VARIABLES = (
    Variable("pair_units",   10,   30,   2,    "M1 and M2 units of 6.85 um"),
    Variable("pair_l",       0.4,  2.0,  0.05, "M1 and M2 length (um)"),
    Variable("load_units",   1,    4,    1,    "M3 and M4 units of 6.25 um"),
    Variable("load_l",       0.45, 5.0,  0.05, "M3 and M4 length (um)"),
    Variable("tail_units",   3,    7,    1,    "M5 units of the bias array"),
    Variable("source_units", 21,   61,   2,    "M7 units of the bias array"),
    Variable("bias_l",       0.5,  3.0,  0.1,  "unit length of M8, M5 and M7 (um)"),
    Variable("driver_units", 2,    12,   1,    "M6 units of 11.5 um"),
    Variable("driver_l",     0.45, 2.0,  0.05, "M6 length (um)"),
    Variable("cc_units",     8,    20,   2,    "Cc units of 8/8 um"),
    Variable("rz_l",         1.0,  10.0, 0.02, "Rz segment length (um)"),
)
BY_NAME = {variable.name: variable for variable in VARIABLES}


def values_of(design):
    """Every variable's value in a design."""
    d = design.devices
    return {"pair_units": d["m1"].units, "pair_l": d["m1"].l,
            "load_units": d["m3"].units, "load_l": d["m3"].l,
            "tail_units": d["m5"].units, "source_units": d["m7"].units, "bias_l": d["m8"].l,
            "driver_units": d["m6"].units, "driver_l": d["m6"].l,
            "cc_units": design.cc_units, "rz_l": design.rz_l}


def candidate(start, values):
    """The start design with the given variables set, and the trim DAC of the rule for it."""
    unknown = sorted(set(values) - set(BY_NAME))
    if unknown:
        raise SearchError(f"unknown variables {', '.join(unknown)}")
    given = dict(values_of(start), **values)
    d = dict(start.devices)
    pair = replace(d["m1"], l=given["pair_l"], units=given["pair_units"])
    load = replace(d["m3"], l=given["load_l"], units=given["load_units"])
    bias_l = given["bias_l"]
    d.update(m1=pair, m2=replace(pair, name="m2"), m3=load, m4=replace(load, name="m4"),
             m5=replace(d["m5"], l=bias_l, units=given["tail_units"]),
             m7=replace(d["m7"], l=bias_l, units=given["source_units"]),
             m8=replace(d["m8"], l=bias_l),
             m6=replace(d["m6"], l=given["driver_l"], units=given["driver_units"]))
    design = replace(start, devices=d, cc_units=given["cc_units"], rz_l=given["rz_l"])
    return replace(design, trim=opamp.trim_rule(design.devices, design.ibias_ua))


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Setting:
    name:      str
    variables: tuple
    trials:    int
    startup:   int
    batch:     int
    points:    tuple = field(repr=False)
    screen:    tuple = field(repr=False)


def every_point():
    """Each locked corner, and each of its supply and temperature ends."""
    return tuple(sizing.points(crossings=True))


# The plan's three worst points: the least crossing (ss), the least margin
# (ss_bcs) and the least gain (ff at 125 C and 3.0 V), each with both
# common-mode ends.
def worst_points():
    corners = spice.CORNERS
    return (("ss", corners["ss"]), ("ss_bcs", corners["ss_bcs"]),
            ("ff 125 C 3 V", corners["ff"].at(temp=125, vdd=3.0)))


# A candidate is run at the screen's points first, and at the rest of its
# points only when it meets every limit there, because most candidates miss
# at the three worst points and a miss there is a miss of the whole set.
# The batch is the count of trials asked before any is told, fixed so that
# the record does not depend on the machine's cores.
#
# The reduced setting refines a written record in the four variables that
# trade gain against speed (the pair's length, M6's units and length and
# the bias unit length) at the three worst points. It is the one that CI
# can afford, for the objective_sign fault.
FULL = Setting("full", tuple(variable.name for variable in VARIABLES), trials=240, startup=8,
               batch=8, points=every_point(), screen=worst_points())
REDUCED = Setting("reduced", ("pair_l", "bias_l", "driver_units", "driver_l"), trials=8,
                  startup=2, batch=1, points=worst_points(), screen=worst_points())


# ---------------------------------------------------------------------------
# Runs of one candidate
# ---------------------------------------------------------------------------
REFERENCE = (27, 3.3)


def _corner_of(key):
    return spice.CORNERS[key.split()[0]]


def _at_reference(at):
    return (at.temp, at.vdd) == REFERENCE


@dataclass
class Prepared:
    """A candidate's record and netlist."""
    number:  int
    design:  object
    record:  Path
    netlist: Path
    folder:  Path


@dataclass
class Runs:
    """The decks of a candidate at some points: benches, drift references and headroom."""
    points:    list
    benches:   list
    reference: dict
    headroom:  tuple

    def jobs(self):
        return self.benches + list(self.reference.values()) + self.headroom[0]


def prepare(number, design, work):
    """Record and netlist of one candidate, or CandidateError when no primitive can draw it."""
    folder = Path(work) / f"trial_{number:04d}"
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "opamp.toml"
    try:
        record.write_text(opamp.record_text(design, "opamp.toml", "search candidate",
                                            [f"Search candidate {number}."]))
        loaded = opamp.load(record)
        opamp.primitive_record(loaded)
    except (RecordError, ValueError) as error:
        raise CandidateError(f"record: {error}") from None
    netlist = folder / "opamp.spice"
    netlist.write_text(opamp.netlist(loaded, record.as_posix()))
    return Prepared(number, loaded, record, netlist, folder)


def runs_at(prepared, points, stage, known=()):
    """The decks of a candidate at some points; known names the corners whose 27 C, 3.3 V offset is read."""
    points = list(points)
    folder = prepared.folder / stage
    benches = sizing.simulated_jobs(prepared.netlist, points, folder / "benches")
    reference = {}
    for key, _ in points:
        corner = _corner_of(key)
        if corner.name in known or corner.name in reference:
            continue
        if any(_corner_of(other).name == corner.name and _at_reference(at) for other, at in points):
            continue
        at = corner.at(temp=REFERENCE[0], vdd=REFERENCE[1])
        reference[corner.name] = (spice.bench(sizing.BENCHES / "supply.sp", at, [prepared.netlist]),
                                  folder / "reference" / corner.name)
    ats = []
    for key, at in points:
        corner = _corner_of(key)
        ats.append((corner, at, key[len(corner.name):]))
    headroom = sizing.headroom_jobs(prepared.design, prepared.netlist, ats, folder / "headroom")
    return Runs(points, benches, reference, headroom)


def klayout_environment(scratch):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(spice.pdk_root() / spice.KIT / "libs.tech" / "klayout")
    environment["TMPDIR"] = scratch
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(ROOT)] + [part for part in environment.get("PYTHONPATH", "").split(os.pathsep) if part])
    return environment


def _last_line(text, fallback):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else fallback


def drawn(record, folder):
    """Width, height and area of the candidate's layout, drawn and passed by the own layout check."""
    gds = Path(folder) / "opamp.gds"
    klayout = os.environ.get("KLAYOUT", "klayout")
    with tempfile.TemporaryDirectory() as scratch:
        environment = klayout_environment(scratch)
        command = [klayout, "-zz", "-r", str(BUILD), "-rd", f"design={record}", "-rd", "cell=opamp",
                   "-rd", f"out={gds}"]
        done = subprocess.run(command, capture_output=True, text=True, env=environment)
        if done.returncode != 0 or not gds.is_file():
            raise CandidateError("layout: " + _last_line(done.stderr + done.stdout,
                                                         f"klayout exit {done.returncode}"))
        check = subprocess.run([sys.executable, "-m", "overtrim.checks.layout", str(record), str(gds)],
                               capture_output=True, text=True, env=environment, cwd=ROOT)
    if check.returncode != 0:
        failed = [line for line in check.stdout.splitlines() if line.startswith("fail")]
        raise CandidateError("layout check: " + (failed[0] if failed else
                                                 _last_line(check.stderr, f"exit {check.returncode}")))
    try:
        return picture.outline(gds)
    except picture.PictureError as error:
        raise CandidateError(f"layout: {error}") from None


# ---------------------------------------------------------------------------
# Scores
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Score:
    """Worst figures of a candidate, each as (value, point), and the count of points run."""
    gain:     tuple
    crossing: tuple
    margin:   tuple
    slew:     tuple
    current:  tuple
    drift:    tuple
    headroom: tuple
    area:     float
    width:    float
    height:   float
    points:   int = 0

    @property
    def sides(self):
        return max(self.width, self.height) / min(self.width, self.height)


@dataclass
class Measured:
    """Figures of a candidate's runs: bench figures by point, offsets at 27 C and 3.3 V by corner,
    and headroom margins."""
    points:    list
    figures:   dict
    reference: dict
    margins:   dict

    def __add__(self, other):
        return Measured(self.points + other.points, {**self.figures, **other.figures},
                        {**self.reference, **other.reference}, {**self.margins, **other.margins})


def false_point(results):
    """The first false operating point that a bench named in its log, if any."""
    for result in results:
        if result is None or not Path(result.log).is_file():
            continue
        for line in Path(result.log).read_text(errors="replace").splitlines():
            if line.strip().startswith("false operating point"):
                return f"{line.strip()} ({result.deck.parent.name})"
    return None


def measure(runs, results):
    """The figures of a candidate's runs, in the order of Runs.jobs, or CandidateError."""
    jobs = runs.jobs()
    if len(results) != len(jobs) or any(result is None for result in results):
        given = sum(result is not None for result in results)
        raise CandidateError(f"run: {given} results for {len(jobs)} runs")
    benches, references = len(runs.benches), len(runs.reference)
    try:
        figures = sizing.read_simulated(runs.points, results[:benches])
        reference = {name: result["vos_uv"] for name, result
                     in zip(runs.reference, results[benches:benches + references])}
        for key, at in runs.points:
            if _at_reference(at):
                reference[_corner_of(key).name] = figures[key]["vos_uv"]
        margins = sizing.read_headroom(runs.headroom[1], results[benches + references:])
    except (spice.SpiceError, sizing.SizingError) as error:
        raise CandidateError(false_point(results) or f"run: {error}") from None
    return Measured(list(runs.points), figures, reference, margins)


def drifts(measured):
    """Offset change from each corner's 27 C, 3.3 V to every other point (uV)."""
    found = {}
    for key, at in measured.points:
        if _at_reference(at):
            continue
        corner = _corner_of(key).name
        if corner not in measured.reference:
            raise CandidateError(f"no offset of {corner} at 27 C and 3.3 V to take the drift from")
        found[key] = measured.figures[key]["vos_uv"] - measured.reference[corner]
    return found


def score(measured, box):
    """Worst figures of a candidate from its measured runs and its drawn layout."""
    figures = measured.figures
    middle = {key: figures[key] for key, _ in measured.points}
    slews = {f"{key} {edge}": {"slew": values[f"{edge}_vus"]}
             for key, values in middle.items() for edge in ("rise", "fall")}
    drift = drifts(measured)
    if not drift:
        raise CandidateError("no point away from 27 C and 3.3 V to take the drift at")

    def turned(found):
        where, value = found
        return value, where

    return Score(gain=turned(sizing.least(figures, "gain_db")),
                 crossing=turned(sizing.least(figures, "ugf_mhz")),
                 margin=turned(sizing.least(figures, "pm_deg")),
                 slew=turned(sizing.least(slews, "slew")),
                 current=turned(sizing.greatest(middle, "idd_ma")),
                 drift=turned(sizing.largest(drift)),
                 headroom=turned(sizing.least_margin(measured.margins)),
                 area=box["area"], width=box["width"], height=box["height"],
                 points=len(measured.points))


def objective(score):
    """The figure the study raises: the worst DC gain (dB)."""
    return score.gain[0]


# (name, value, limit, sense, unit): sense +1 for a least, -1 for a most
def limits(score):
    return [("loop crossing", score.crossing, CROSSING_LEAST, 1, "MHz"),
            ("phase margin", score.margin, MARGIN_LEAST, 1, "deg"),
            ("slew rate", score.slew, SLEW_LEAST, 1, "V/us"),
            ("offset drift", score.drift, DRIFT_MOST, -1, "uV"),
            ("headroom", score.headroom, HEADROOM_LEAST, 1, "V"),
            ("area", (score.area, "the drawn layout"), AREA_MOST, -1, "um2"),
            ("side ratio", (score.sides, f"{score.width:.1f} by {score.height:.1f} um"),
             SIDES_MOST, -1, ""),
            ("supply current", score.current, CURRENT_MOST, -1, "mA")]


def violations(score):
    """Each limit's shortfall as a share of the limit, by name; zero or less is met."""
    return {name: sense * (limit - value) / limit
            for name, (value, _), limit, sense, _ in limits(score)}


def missed(score):
    """The limits a score misses, in words."""
    found = []
    for name, (value, where), limit, sense, unit in limits(score):
        if sense * (limit - value) > 0:
            word = "below" if sense > 0 else "above"
            unit = f" {unit}" if unit else ""
            found.append(f"{name} {value:.5g}{unit} at {where}, {word} {limit:g}")
    return found


# ---------------------------------------------------------------------------
# Trials
# ---------------------------------------------------------------------------
@dataclass
class Trial:
    number:    int
    values:    dict
    design:    object = None
    score:     Score = None
    objective: float = None
    reason:    str = ""

    @property
    def feasible(self):
        return self.score is not None and not missed(self.score)

    @property
    def state(self):
        return "feasible" if self.feasible else "infeasible"


def pick(trials):
    """The feasible trial of highest objective, the earliest of equal ones."""
    feasible = [trial for trial in trials if trial.feasible]
    if not feasible:
        raise SearchError(f"no feasible candidate in {len(trials)} trials")
    return max(feasible, key=lambda trial: (trial.objective, -trial.number))


def study_for(setting, start, seed):
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=setting.startup,
                                         multivariate=True)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    first = values_of(start)
    study.enqueue_trial({name: first[name] for name in setting.variables})
    return study


class Progress:
    """A bar on stderr while it is a terminal."""

    def __init__(self, total, stream=sys.stderr):
        self.total, self.stream = total, stream
        self.shown = stream.isatty()

    def show(self, done, feasible, best):
        if not self.shown:
            return
        width = 30
        filled = round(width * done / self.total)
        best_text = f", best {best:.2f}" if best is not None else ""
        self.stream.write(f"\r[{'#' * filled}{'.' * (width - filled)}] {done}/{self.total} trials, "
                          f"{feasible} feasible{best_text}")
        if done == self.total:
            self.stream.write("\n")
        self.stream.flush()


def _gathered(runs, futures):
    """The figures of a candidate's submitted runs, or CandidateError with the first failure."""
    results, failure = [], None
    for future in futures:
        try:
            results.append(future.result())
        except spice.SpiceError as error:
            results.append(None)
            failure = failure or f"run: {error}"
    if failure:
        raise CandidateError(false_point(results) or failure)
    return measure(runs, results)


def evaluate_batch(prepared, setting, pool):
    """Score every candidate of a batch, the screen's points first; a Score or CandidateError each."""
    first = []
    for item in prepared:
        if isinstance(item, CandidateError):
            first.append(None)
            continue
        runs = runs_at(item, setting.screen, "screen")
        first.append((runs, [pool.submit(spice.run, text, folder) for text, folder in runs.jobs()],
                      pool.submit(drawn, item.record, item.folder)))

    found, second = [], []
    screened = {key for key, _ in setting.screen}
    rest = [(key, at) for key, at in setting.points if key not in screened]
    for item, pending in zip(prepared, first):
        if pending is None:
            found.append(item)
            second.append(None)
            continue
        runs, futures, layout = pending
        try:
            measured = _gathered(runs, futures)
            box = layout.result()
            screen = score(measured, box)
        except CandidateError as error:
            found.append(error)
            second.append(None)
            continue
        found.append(screen)
        if missed(screen) or not rest:
            second.append(None)
            continue
        runs = runs_at(item, rest, "rest", known=measured.reference)
        second.append((runs, [pool.submit(spice.run, text, folder) for text, folder in runs.jobs()],
                       measured, box))

    for index, pending in enumerate(second):
        if pending is None:
            continue
        runs, futures, measured, box = pending
        try:
            found[index] = score(measured + _gathered(runs, futures), box)
        except CandidateError as error:
            found[index] = error
    return found


def search(setting, start, work, seed=SEED, trials=None, log=print, told=None):
    """Run the study and return every trial, in order; told(trials) follows each batch."""
    count = setting.trials if trials is None else trials
    if count < 1:
        raise SearchError(f"a search needs at least one trial, not {count}")
    study = study_for(setting, start, seed)
    space = {name: BY_NAME[name].distribution() for name in setting.variables}
    progress = Progress(count)
    done = []
    with ThreadPoolExecutor(max_workers=spice.workers(10 ** 6)) as pool:
        while len(done) < count:
            asked = [study.ask(space) for _ in range(min(setting.batch, count - len(done)))]
            batch, prepared = [], []
            for trial in asked:
                values = {name: BY_NAME[name].value(trial.params[name]) for name in setting.variables}
                entry = Trial(trial.number, values)
                try:
                    entry.design = candidate(start, values)
                    prepared.append(prepare(trial.number, entry.design, work))
                except (CandidateError, RecordError) as error:
                    prepared.append(CandidateError(str(error)))
                batch.append(entry)
            for trial, entry, result in zip(asked, batch, evaluate_batch(prepared, setting, pool)):
                if isinstance(result, CandidateError):
                    entry.reason = str(result)
                    study.tell(trial, state=TrialState.FAIL)
                else:
                    entry.score = result
                    entry.objective = objective(result)
                    entry.reason = "; ".join(missed(result))
                    for name, value in violations(result).items():
                        trial.set_constraint(name, value)
                    study.tell(trial, entry.objective)
                done.append(entry)
                log(describe(entry, count))
            feasible = [entry for entry in done if entry.feasible]
            best = max((entry.objective for entry in feasible), default=None)
            progress.show(len(done), len(feasible), best)
            if told is not None:
                told(done)
    return done


def describe(trial, count):
    head = f"trial {trial.number + 1}/{count}"
    if trial.score is None:
        return f"{head}: infeasible, {trial.reason}"
    s = trial.score
    figures = (f"gain {s.gain[0]:.2f} dB, crossing {s.crossing[0]:.2f} MHz, margin "
               f"{s.margin[0]:.2f} deg, slew {s.slew[0]:.2f} V/us, drift {s.drift[0]:.1f} uV, "
               f"headroom {s.headroom[0]:.3f} V, {s.current[0]:.4f} mA, {s.area:.0f} um2")
    if trial.feasible:
        return f"{head}: feasible, {figures}"
    return f"{head}: infeasible at {s.points} points, {trial.reason} ({figures})"


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
COLUMNS = (["trial", "state", "points", "objective", "gain_db", "gain_at", "crossing_mhz", "crossing_at",
            "margin_deg", "margin_at", "slew_vus", "slew_at", "drift_uv", "drift_at",
            "headroom_v", "headroom_at", "idd_ma", "idd_at", "area_um2", "width_um", "height_um"]
           + [variable.name for variable in VARIABLES] + ["reason"])


def rows(trials, start):
    """One row a trial, with every variable's value as the candidate holds it."""
    found = []
    for trial in trials:
        row = {"trial": trial.number + 1, "state": trial.state, "reason": trial.reason}
        row.update(values_of(candidate(start, trial.values)) if trial.design else
                   dict(values_of(start), **trial.values))
        if trial.score is not None:
            s = trial.score
            row["objective"] = f"{trial.objective:.3f}"
            row["points"] = s.points
            for name, (value, where), digits in (("gain_db", s.gain, 3), ("crossing_mhz", s.crossing, 3),
                                                 ("margin_deg", s.margin, 3), ("slew_vus", s.slew, 3),
                                                 ("drift_uv", s.drift, 2), ("headroom_v", s.headroom, 4),
                                                 ("idd_ma", s.current, 5)):
                row[name] = f"{value:.{digits}f}"
                row[name.rsplit("_", 1)[0] + "_at"] = where
            row.update(area_um2=f"{s.area:.1f}", width_um=f"{s.width:.2f}", height_um=f"{s.height:.2f}")
        found.append(row)
    return found


def write_table(trials, start, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by {command}; one row a trial.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows(trials, start))
    return path


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no trial table")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or set(COLUMNS) - set(table[0]):
        raise SearchError(f"{path}: not a trial table of this search (columns {', '.join(COLUMNS)})")
    return table


def record_lines(trial, count, setting, seed, source):
    s = trial.score
    text = (f"Generated by python3 -m overtrim.search from {source}, trial {trial.number + 1} of "
            f"{count} in the {setting.name} setting, seed {seed}. Worst DC gain {s.gain[0]:.2f} dB "
            f"({s.gain[1]}), {s.area:.0f} um2 drawn, {s.current[0]:.4f} mA at most.")
    return textwrap.wrap(text, 76)


# ---------------------------------------------------------------------------
# Plot of worst gain against area
# ---------------------------------------------------------------------------
PLOT_SIZE   = (640, 420)
PLOT_MARGIN = (70, 20, 20, 50)


def _ticks(low, high, count=5):
    """Round tick values that cover low to high."""
    span = high - low
    raw = span / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(factor * magnitude for factor in (1, 2, 2.5, 5, 10) if factor * magnitude >= raw)
    first = math.floor(low / step) * step
    return [round(first + k * step, 10) for k in range(int((high - first) / step) + 2)
            if first + k * step <= high + step]


def plot(table):
    """SVG text of worst gain against drawn area for every feasible trial of a trial table.

    The written record's trial, the feasible one of highest objective, is ringed.
    """
    feasible = [row for row in table if row["state"] == "feasible"]
    if not feasible:
        raise SearchError("the trial table holds no feasible trial to plot")
    try:
        points = [(float(row["area_um2"]), float(row["gain_db"]), row["trial"]) for row in feasible]
        chosen = max(feasible, key=lambda row: (float(row["objective"]), -int(row["trial"])))["trial"]
    except ValueError as error:
        raise SearchError(f"the trial table holds a figure that is not a number ({error})") from None
    width, height = PLOT_SIZE
    left, top, right, bottom = PLOT_MARGIN
    xs = _ticks(min(x for x, _, _ in points), max(x for x, _, _ in points))
    ys = _ticks(min(y for _, y, _ in points), max(y for _, y, _ in points))

    def place(x, y):
        px = left + (x - xs[0]) / (xs[-1] - xs[0]) * (width - left - right)
        py = top + (ys[-1] - y) / (ys[-1] - ys[0]) * (height - top - bottom)
        return round(px, 1), round(py, 1)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>']
    x0, y0 = place(xs[0], ys[0])
    x1, y1 = place(xs[-1], ys[-1])
    parts.append(f'<rect x="{x0}" y="{y1}" width="{round(x1 - x0, 1)}" height="{round(y0 - y1, 1)}" '
                 f'fill="none" stroke="black"/>')
    for x in xs:
        px, _ = place(x, ys[0])
        parts.append(f'<line x1="{px}" y1="{y0}" x2="{px}" y2="{y0 + 5}" stroke="black"/>')
        parts.append(f'<text x="{px}" y="{y0 + 18}" text-anchor="middle">{x:g}</text>')
    for y in ys:
        _, py = place(xs[0], y)
        parts.append(f'<line x1="{x0 - 5}" y1="{py}" x2="{x0}" y2="{py}" stroke="black"/>')
        parts.append(f'<text x="{x0 - 8}" y="{py + 4}" text-anchor="end">{y:g}</text>')
    parts.append(f'<text x="{(x0 + x1) / 2}" y="{height - 10}" text-anchor="middle">'
                 f'drawn area (um2)</text>')
    parts.append(f'<text x="15" y="{(y0 + y1) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 15 {(y0 + y1) / 2})">worst DC gain (dB)</text>')
    for x, y, trial in points:
        px, py = place(x, y)
        if trial == chosen:
            parts.append(f'<circle cx="{px}" cy="{py}" r="6" fill="none" stroke="red" stroke-width="2"/>')
        parts.append(f'<circle cx="{px}" cy="{py}" r="3" fill="black"><title>trial {trial}</title></circle>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Optuna search of the op-amp's sizes over batch ngspice")
    parser.add_argument("--start", default="designs/first_cut.toml",
                        help="record enqueued as the first trial; it sets every variable left out")
    parser.add_argument("--out", default="designs/opamp.toml")
    parser.add_argument("--work", default="build/search")
    parser.add_argument("--table", help="trial table to write (CSV)")
    parser.add_argument("--reduced", action="store_true",
                        help="the reduced setting: a few variables, eight trials, three points")
    parser.add_argument("--trials", type=int, help="trial count in place of the setting's")
    parser.add_argument("--plot", nargs=2, metavar=("TABLE", "SVG"),
                        help="plot worst gain against area from a trial table instead of searching")
    args = parser.parse_args(argv)
    if args.plot:
        try:
            text = plot(read_table(args.plot[0]))
        except SearchError as error:
            print(f"search: {error}", file=sys.stderr)
            return 1
        Path(args.plot[1]).write_text(text)
        print(args.plot[1])
        return 0
    setting = REDUCED if args.reduced else FULL
    count = setting.trials if args.trials is None else args.trials
    began = time.monotonic()
    try:
        start = opamp.load(args.start)
        command = "python3 -m overtrim.search " + " ".join(argv if argv is not None else sys.argv[1:])

        def told(trials):
            if args.table:
                write_table(trials, start, args.table, command)

        trials = search(setting, start, Path(args.work), trials=count, told=told)
        chosen = pick(trials)
        text = opamp.record_text(chosen.design, Path(args.out).name,
                                 "design record of the two-stage Miller op-amp",
                                 record_lines(chosen, count, setting, SEED, args.start))
    except (SearchError, RecordError, spice.SpiceError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    minutes, seconds = divmod(round(time.monotonic() - began), 60)
    print(f"chose trial {chosen.number + 1}: {describe(chosen, count).split(': ', 1)[1]}")
    print(f"{count} trials in {minutes} min {seconds} s; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
