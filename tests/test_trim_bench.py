# ============================================================================
# test_trim_bench.py    trim bench against scans, stand-ins and fresh runs
# ============================================================================

import re
from pathlib import Path

import pytest

from overtrim import spice
from overtrim.spice import SpiceError

import edits

ROOT    = Path(__file__).resolve().parents[1]
BENCH   = ROOT / "benches" / "trim.sp"
CASES   = ROOT / "tests" / "cases" / "trim_bench"
NETLIST = ROOT / "cells" / "opamp.spice"
CELL    = "opamp"
TRIMS   = [f"TRIM{bit}" for bit in range(5)]
PORTS   = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"] + TRIMS
TT      = spice.CORNERS["tt"]
LIMIT   = 300e-6
FIGURES = ["vos_raw_uv", "code", "msb_step", "vos_trimmed_uv", "vos_within", "vos_within_ends",
           "step_uv", "range_low_uv", "range_high_uv", "vos_ends_uv"]

# one line of the bench's log for each operating point
STEP_LINE = re.compile(r"^trim step (\d+) at (\S+) C and (\S+) V with code (\d+) offset (\S+) V$",
                       re.MULTILINE)
FALSE     = re.compile(r"^false operating point at step (\d+) with (\S+) at", re.MULTILINE)

TRIM_POINT = (27.0, 3.3)
ENDS       = [(-40.0, 3.0), (-40.0, 3.6), (125.0, 3.0), (125.0, 3.6)]
SAME_UV    = 0.1
SAME_STEP  = 1e-5

# stand-in step and bit weights, the weak one with its MSB 0.5 units short of 15
STEP   = 240e-6
BINARY = (1, 2, 4, 8, 16)
WEAK   = (1, 2, 4, 8, 14.5)


# ---------------------------------------------------------------------------
# Netlists and runs
# ---------------------------------------------------------------------------
def wrapped(tmp_path, case, values, name, cut=None):
    """The op-amp as a wrapper case around its core, whose inner nets are ports, cut one renamed."""
    _, inner = edits.block_nets(NETLIST, CELL, PORTS)
    assert cut is None or cut in inner, cut
    core_nets = [f"{net}_CORE" if net == cut else net for net in inner]
    core = NETLIST.read_text()
    header = f".subckt {CELL} {' '.join(PORTS)}"
    assert core.count(header) == 1 and core.count(f".ends {CELL}") == 1
    core = core.replace(header, f".subckt opamp_core {' '.join(PORTS + inner)}")
    core = core.replace(f".ends {CELL}", ".ends opamp_core")
    wrapper = Path(case).read_text()
    for key, value in dict(values, core_nets=" ".join(core_nets)).items():
        assert f"{{{key}}}" in wrapper, key
        wrapper = wrapper.replace(f"{{{key}}}", str(value))
    assert not re.search(r"\{\w+\}", wrapper), wrapper
    path = tmp_path / name
    path.write_text(core + "\n" + wrapper)
    return path


def job(tmp_path, folder, netlist=NETLIST, corner=TT, deck=BENCH, limit=LIMIT):
    return spice.bench(deck, corner, [netlist], values={"vos_limit": limit}), tmp_path / folder


def mismatch(text, corner, seed):
    """A deck of spice.bench drawn as one mismatch sample of the corner."""
    for library, section in (("cornerMOShv", f"mos_{corner.process}"), ("cornerRES", f"res_{corner.res}"),
                             ("cornerCAP", f"cap_{corner.cap}")):
        line = f".lib {library}.lib {section}\n"
        assert text.count(line) == 1, line
        text = text.replace(line, f".lib {library}.lib {section}_mismatch\n")
    seeded = f".option seed={spice.SEED}\n"
    assert text.count(seeded) == 1
    return text.replace(seeded, f".option seed={seed}\n")


def steps(result):
    """(temperature, supply, code, offset) of every step of a run, in order, step 1 first."""
    found = STEP_LINE.findall(result.log.read_text(errors="replace"))
    assert [int(step) for step, *_ in found] == list(range(1, len(found) + 1)), found
    return [(float(temp), float(vdd), int(code), float(offset)) for _, temp, vdd, code, offset in found]


def levels(code, vdd):
    return {f"level_{bit}": vdd * (code >> bit & 1) for bit in range(5)}


def units(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


# ---------------------------------------------------------------------------
# Search model
# ---------------------------------------------------------------------------
# The bench's search over a table of residuals: a bit stays set while the
# residual is negative, then the least magnitude of the code and its two
# neighbours, the search's own code on a tie and the lower neighbour before
# the upper.

def searched(residual):
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if residual(code + bit) < 0:
            code += bit
    chosen = code
    for neighbour in (max(code - 1, 0), min(code + 1, 31)):
        if abs(residual(neighbour)) < abs(residual(chosen)):
            chosen = neighbour
    return code, chosen


def test_model_picks_least_in_both_orders():
    table = [-15.5 + code for code in range(32)]
    assert searched(lambda code: table[code] + 0.3) == (15, 15)
    assert searched(lambda code: table[code] + 0.7) == (14, 15)
    weak = [units(code, WEAK) - 15.5 for code in range(32)]
    assert searched(lambda code: weak[code] + 0.38) == (16, 15)
    assert searched(lambda code: table[code] + 40) == (0, 0)
    assert searched(lambda code: table[code] - 40) == (31, 31)


# ---------------------------------------------------------------------------
# Temperature in a control script
# ---------------------------------------------------------------------------
# The temp option between two ops moves every device to the new
# temperature, resistors and the kit's MOS models alike, and an element's
# temp reads it back. reset would return the run to the deck's .temp.

TEMPERATURE_MA = 1e-6


def test_temperature_option(tmp_path):
    result = spice.run((CASES / "temperature.sp").read_text(), tmp_path / "run")

    def current(vdd, temp):
        return vdd / (1e3 * (1 + 0.01 * (temp - 27))) * 1e3

    assert result["start_ma"] == pytest.approx(current(3.3, 60), abs=TEMPERATURE_MA)
    assert result["cold_ma"] == pytest.approx(current(3.3, -40), abs=TEMPERATURE_MA)
    assert result["hot_ma"] == pytest.approx(current(3.6, 125), abs=TEMPERATURE_MA)
    assert (result["start_c"], result["cold_c"], result["hot_c"]) == (60, -40, 125)
    assert result["hot_v"] == 3.6


# The bench's readings at ss, whose corner is neither the trim point nor
# an end, against fresh runs of the fixed case at each point with the
# chosen code. Each fresh run sets its temperature and supply in the deck.

def test_points_against_fresh_runs(tmp_path):
    corner = spice.CORNERS["ss"]
    result = spice.run(*job(tmp_path, "bench", corner=corner))
    read = steps(result)
    assert len(read) == 17
    code = int(result["code"])

    corner_point = (corner.temp, corner.vdd)
    assert [point[:2] for point in read] == [TRIM_POINT] * 12 + [corner_point] + ENDS
    assert [point[2] for point in read[12:]] == [code] * 5

    points = [TRIM_POINT, corner_point] + ENDS
    fresh = spice.run_many([
        (spice.bench(CASES / "fixed.sp", corner.at(temp=temp, vdd=vdd), [NETLIST], values=levels(code, vdd)),
         tmp_path / f"fixed_{index}") for index, (temp, vdd) in enumerate(points)])
    held = [next(offset for temp, vdd, at, offset in read[:12] if at == code)] + [point[3] for point in read[12:]]
    for point, bench_offset, run in zip(points, held, fresh):
        assert bench_offset * 1e6 == pytest.approx(run["offset_uv"], abs=SAME_UV), point

    assert result["vos_trimmed_uv"] == pytest.approx(abs(held[1]) * 1e6, abs=1e-3)

    # range and worst end from the same readings
    assert (read[10][2], read[11][2]) == (0, 31)
    assert result["range_low_uv"] == pytest.approx(read[10][3] * 1e6, abs=SAME_UV)
    assert result["range_high_uv"] == pytest.approx(read[11][3] * 1e6, abs=SAME_UV)
    assert result["step_uv"] == pytest.approx((result["range_high_uv"] - result["range_low_uv"]) / 31,
                                              rel=SAME_STEP)
    worst_end = max(abs(point[3]) for point in read[13:])
    assert result["vos_ends_uv"] == pytest.approx(worst_end * 1e6, abs=SAME_UV)


# ---------------------------------------------------------------------------
# Corner read-back and reused steps
# ---------------------------------------------------------------------------
# The corner's temperature comes from the variable of the .temp line and its
# supply from VDD, both before any analysis. A deck without a .temp line
# must fail.

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_corner_read_back(tmp_path, name):
    corner = spice.CORNERS[name]
    text = spice.bench(BENCH, corner, [NETLIST], values={"vos_limit": LIMIT})
    assert text.count("save $nets\n") == 1
    text = text[:text.index("save $nets\n")] + "print corner_temp corner_vdd\n.endc\n.end\n"
    result = spice.run(text, tmp_path / "run")
    assert (result["corner_temp"], result["corner_vdd"]) == (corner.temp, corner.vdd)


def test_deck_without_temperature_fails(tmp_path):
    text = spice.bench(BENCH, TT, [NETLIST], values={"vos_limit": LIMIT})
    line = f".temp {TT.temp:g}\n"
    assert text.count(line) == 1
    with pytest.raises(SpiceError, match="no temperature"):
        spice.run(text.replace(line, ""), tmp_path / "run")


# A step whose code was solved before at the same temperature and supply
# runs no op. A copy of the bench that solves every step gives the same
# offset at each step and the same figures, and ngspice reports one
# analysis for each point and code not met before. At tt the corner is the
# trim point, and at ss it is the end at 125 C and 3.0 V. Analyses after
# the last step are not counted, because with a raw file ngspice runs the
# deck once more after the control section.

ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)
REUSE    = ("let reused = solved[trial]", "let reused = 1")


def solving_every_step(text):
    for line in REUSE:
        assert text.count(line) == 1, line
        text = text.replace(line, "let reused = 0")
    return text


def analyses(result):
    text = result.log.read_text(errors="replace")
    last = list(STEP_LINE.finditer(text))[-1]
    return len(ANALYSIS.findall(text[:last.start()]))


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_reused_steps_match_fresh_ops(tmp_path, name):
    corner = spice.CORNERS[name]
    every = tmp_path / "every.sp"
    every.write_text(solving_every_step(BENCH.read_text()))
    reusing, solving = spice.run_many([job(tmp_path, "reusing", corner=corner),
                                       job(tmp_path, "solving", corner=corner, deck=every)])
    read, fresh = steps(reusing), steps(solving)
    assert len(read) == len(fresh) == 17
    for step, (point, solved) in enumerate(zip(read, fresh), 1):
        assert point[:3] == solved[:3], step
        assert point[3] * 1e6 == pytest.approx(solved[3] * 1e6, abs=SAME_UV), step

    for figure in FIGURES:
        tolerance = STEP_TOL if figure == "msb_step" else SAME_UV
        assert reusing[figure] == pytest.approx(solving[figure], abs=tolerance), figure
    assert reusing["code"] == solving["code"]

    # one op for each point and code met for the first time
    points = [(round(temp, 3), vdd, code) for temp, vdd, code, _ in read]
    first = [index for index, point in enumerate(points) if point not in points[:index]]
    assert analyses(reusing) == len(first)
    assert analyses(solving) == 17

    # step 10 repeats step 1, and step 13 at tt or step 16 at ss is reused
    reused_corner = {"tt": 12, "ss": 15}[name]
    assert 9 not in first and reused_corner not in first, first


# ---------------------------------------------------------------------------
# Stand-ins
# ---------------------------------------------------------------------------
# The stand-in's offset is its behavioural offset plus that of the core at
# code 16, which a first run reads as the raw offset with no behavioural
# offset. Every later stand-in takes that away, so its whole offset is a
# known number of steps. A quarter step off a code's zero, every decision of
# the search has a margin of 60 uV and the pick one of 120 uV.

RAW_UV   = 1.0
STEP_TOL = 2e-3


def standin(tmp_path, name, offset, weights=BINARY):
    values = {"offset": f"{offset:.9g}", "step": f"{STEP:g}"}
    values.update({f"weight_{bit}": f"{weight:g}" for bit, weight in enumerate(weights)})
    return wrapped(tmp_path, CASES / "standin.spice", values, f"{name}.spice")


# known offset in steps, the weights, and the codes of the search and of the
# pick. At zero the residual of code 15 is nil, so the search may end on
# either side of it and only the pick is known.
CASES_KNOWN = {
    "plus":      (2.25,   BINARY, 13,   13),
    "minus":     (-3.75,  BINARY, 19,   19),
    "deep":      (10.25,  BINARY, 5,    5),
    "top":       (-14.75, BINARY, 30,   30),
    "own":       (0.3,    BINARY, 15,   15),
    "upper":     (0.7,    BINARY, 14,   15),
    "lower":     (0.38,   WEAK,   16,   15),
    "weak_miss": (1.2,    WEAK,   14,   14),
    "zero":      (0.5,    BINARY, None, 15),
}


@pytest.fixture(scope="module")
def standins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standins")
    baseline = spice.run(*job(folder, "baseline", standin(folder, "baseline", 0.0)))
    core_v = baseline["vos_raw_uv"] * 1e-6
    jobs = [job(folder, name, standin(folder, name, total * STEP - core_v, weights))
            for name, (total, weights, _, _) in CASES_KNOWN.items()]
    return core_v, dict(zip(CASES_KNOWN, spice.run_many(jobs)))


@pytest.mark.parametrize("name", list(CASES_KNOWN))
def test_standin_code(standins, name):
    _, results = standins
    total, weights, sar_code, pick = CASES_KNOWN[name]
    result = results[name]

    residual = [(total + units(code, weights) - 15.5) * STEP for code in range(32)]
    if sar_code is not None:
        assert searched(lambda code: residual[code]) == (sar_code, pick)
        assert steps(result)[6][2] == sar_code
    assert result["code"] == pick

    assert result["vos_raw_uv"] == pytest.approx((residual[15] + residual[16]) / 2 * 1e6, abs=RAW_UV)
    assert result["vos_trimmed_uv"] == pytest.approx(abs(residual[pick]) * 1e6, abs=RAW_UV)


def test_known_offsets_both_signs(standins):
    _, results = standins
    assert results["plus"]["vos_raw_uv"] > 0 > results["minus"]["vos_raw_uv"]
    for name in ("plus", "minus", "deep", "top"):
        assert results[name]["vos_trimmed_uv"] == pytest.approx(STEP / 4 * 1e6, abs=RAW_UV), name
        assert results[name]["vos_within"] == results[name]["vos_within_ends"] == 1, name


def test_neighbour_picked_in_both_orders(standins):
    _, results = standins
    chosen = {name: (steps(results[name])[6][2], results[name]["code"]) for name in ("own", "upper", "lower")}
    assert chosen["own"][1] == chosen["own"][0]
    assert chosen["upper"][1] == chosen["upper"][0] + 1
    assert chosen["lower"][1] == chosen["lower"][0] - 1


# A weak MSB of 14.5 units puts code 16 half a step below code 15. The
# search then misses the least magnitude at 1.2 steps of offset, where code
# 16 leaves 0.2 steps and the chosen code 14 leaves 0.3, because the search
# looks only at its own code's neighbours.

def test_weak_msb(standins):
    _, results = standins
    weak = units(16, WEAK) - units(15, WEAK)
    mean = (units(31, WEAK) - units(0, WEAK)) / 31
    assert results["lower"]["msb_step"] == pytest.approx(weak / mean, abs=STEP_TOL)
    assert results["lower"]["msb_step"] < 0
    assert results["plus"]["msb_step"] == pytest.approx(1.0, abs=STEP_TOL)

    residual = [abs(CASES_KNOWN["weak_miss"][0] + units(code, WEAK) - 15.5) for code in range(32)]
    assert min(range(32), key=residual.__getitem__) == 16
    assert results["weak_miss"]["code"] == 14


# vos_within and vos_within_ends just inside and just past the limit. The
# stand-in's residual at tt is near zero and its core drifts at the ends,
# so the worst end lies above the corner.

EDGE = 0.01


def test_limit_edges(standins, tmp_path):
    core_v, results = standins
    read = steps(results["zero"])
    at_corner = abs(read[12][3])
    worst_end = max(abs(point[3]) for point in read[13:])
    assert worst_end > 2 * at_corner, (at_corner, worst_end)

    limits = [at_corner * (1 - EDGE), at_corner * (1 + EDGE), worst_end * (1 - EDGE), worst_end * (1 + EDGE)]
    expected = [(0, 0), (1, 0), (1, 0), (1, 1)]
    netlist = standin(tmp_path, "zero", CASES_KNOWN["zero"][0] * STEP - core_v)
    runs = spice.run_many([job(tmp_path, f"limit_{index}", netlist, limit=limit)
                           for index, limit in enumerate(limits)])
    for limit, (within, ends), result in zip(limits, expected, runs):
        assert (result["vos_within"], result["vos_within_ends"]) == (within, ends), limit


# ---------------------------------------------------------------------------
# Range, mean step and worst end
# ---------------------------------------------------------------------------
# The drift case moves the stand-in's offset at the cold and hot ends and
# with the supply, but not at the trim point. Its worst end is the first,
# -40 C and 3.0 V, below zero in one case and the last, 125 C and 3.6 V,
# in the other. Every other end is at least 0.4 mV below the worst.

DRIFTS = {
    "first": ({"cold": -1.5e-3, "hot": 0.5e-3, "supply": 1e-3}, 0),
    "last":  ({"cold": 0.5e-3,  "hot": 1.5e-3, "supply": 1e-3}, 3),
}
END_GAP = 400.0


@pytest.fixture(scope="module")
def drifts(standins, tmp_path_factory):
    core_v, _ = standins
    folder = tmp_path_factory.mktemp("drifts")
    jobs = []
    for name, (shifts, _) in DRIFTS.items():
        values = {"offset": f"{2.25 * STEP - core_v:.9g}", "step": f"{STEP:g}"}
        values.update({key: f"{value:g}" for key, value in shifts.items()})
        jobs.append(job(folder, name, wrapped(folder, CASES / "drift.spice", values, f"{name}.spice")))
    return dict(zip(DRIFTS, spice.run_many(jobs)))


@pytest.mark.parametrize("name, weights", [("plus", BINARY), ("lower", WEAK)])
def test_step_and_range(standins, name, weights):
    _, results = standins
    result = results[name]
    read = steps(result)
    assert (read[10][2], read[11][2]) == (0, 31)
    assert result["range_low_uv"] == pytest.approx(read[10][3] * 1e6, abs=SAME_UV)
    assert result["range_high_uv"] == pytest.approx(read[11][3] * 1e6, abs=SAME_UV)
    assert result["step_uv"] == pytest.approx((result["range_high_uv"] - result["range_low_uv"]) / 31,
                                              rel=SAME_STEP)
    mean = (units(31, weights) - units(0, weights)) / 31
    assert result["step_uv"] == pytest.approx(mean * STEP * 1e6, abs=SAME_UV)


@pytest.mark.parametrize("name", list(DRIFTS))
def test_worst_end_in_both_orders(drifts, name):
    result = drifts[name]
    read = steps(result)
    assert [point[:2] for point in read[13:]] == ENDS
    ends = [abs(point[3]) * 1e6 for point in read[13:]]
    worst = DRIFTS[name][1]
    assert max(range(4), key=ends.__getitem__) == worst
    assert all(ends[worst] - end >= END_GAP for index, end in enumerate(ends) if index != worst), ends
    assert result["vos_ends_uv"] == pytest.approx(ends[worst], abs=SAME_UV)
    assert result["vos_within"] == 1 and result["vos_within_ends"] == 0


# ---------------------------------------------------------------------------
# Search against a scan of every code
# ---------------------------------------------------------------------------
# One mismatch sample at tt, with the scan in the same run as the search.
# A sample whose chosen code is not the least of the scan is listed here
# with the reason.

SCAN_SEED = 1
MISSES    = {}


def test_search_against_scan(tmp_path):
    text = spice.bench(BENCH, TT, [NETLIST], values={"vos_limit": LIMIT})
    scan = (CASES / "scan.sp").read_text()
    assert text.count(".endc") == 1
    text = mismatch(text.replace(".endc", scan + ".endc"), TT, SCAN_SEED)
    result = spice.run(text, tmp_path / "scan")

    scanned = result.every["scan_uv"]
    assert len(scanned) == 32
    code = int(result["code"])
    least = min(range(32), key=lambda each: abs(scanned[each]))
    if abs(scanned[code]) > abs(scanned[least]) + SAME_UV:
        assert SCAN_SEED in MISSES, (code, least, scanned)

    # the scan meets the search's own readings, so the sample was not drawn again
    for temp, vdd, at, offset in steps(result)[:12]:
        assert offset * 1e6 == pytest.approx(scanned[at], abs=SAME_UV), at


# The offsets are solved at reltol 1e-5. At 1e-7 the figures move by less
# than 0.1 uV.

def test_tolerance(tmp_path):
    tight = tmp_path / "tight.sp"
    text = BENCH.read_text()
    assert text.count("reltol=1e-5 vntol=1e-9") == 1
    tight.write_text(text.replace("reltol=1e-5 vntol=1e-9", "reltol=1e-7 vntol=1e-11"))
    plain, tighter = spice.run_many([job(tmp_path, "plain"), job(tmp_path, "tight", deck=tight)])
    assert plain["code"] == tighter["code"]
    for name in ("vos_raw_uv", "vos_trimmed_uv"):
        assert plain[name] == pytest.approx(tighter[name], abs=SAME_UV), name


# ---------------------------------------------------------------------------
# Operating-point guard
# ---------------------------------------------------------------------------
NETS_LINE = re.compile(r"^set nets = \( (.+) \)$", re.MULTILINE)


def test_bench_names_every_net():
    text = BENCH.read_text()
    found = NETS_LINE.findall(text)
    assert len(found) == 1, found
    named = found[0].split()
    assert len(named) == len(set(named)), named

    instance = re.search(rf"^XDUT (.+) {CELL}$", text, re.MULTILINE)
    ports, inner = edits.block_nets(NETLIST, CELL, PORTS)
    nodes = dict(zip(ports, instance.group(1).split()))
    assert nodes["VSS"] == "0" and nodes["INN"] == nodes["OUT"], nodes
    wanted = {node.lower() for port, node in nodes.items() if port != "VSS"}
    wanted |= {f"xdut.{net.lower()}" for net in inner}
    assert set(named) == wanted, (sorted(set(named) - wanted), sorted(wanted - set(named)))

    # one op, in the loop, under the guard, and no other analysis
    assert len(re.findall(r"^\s*op$", text, re.MULTILINE)) == 1
    assert not re.search(r"^\s*(tran|dc|ac|noise|pz|tf|sens)\b", text, re.MULTILINE | re.IGNORECASE)
    assert len(re.findall(r"^\s*foreach net \$nets$", text, re.MULTILINE)) == 1


def test_every_inner_net_is_checked(tmp_path):
    _, inner = edits.block_nets(NETLIST, CELL, PORTS)
    jobs = [job(tmp_path, net, wrapped(tmp_path, CASES / "forced.spice",
                                       {"net": net, "rail": "VSS", "offset": "-1"}, f"{net}.spice", cut=net))
            for net in inner]
    for net, result in zip(inner, spice.run_many(jobs)):
        assert result.values == {}, net
        found = FALSE.findall(result.log.read_text(errors="replace"))
        assert found == [("1", f"xdut.{net.lower()}")], net


# X1 tied to VSS above 100 C pulls OUT to VDD at the two hot ends only, the
# last two steps. Nothing is printed, although the trim point and the
# corner were true. Tied above 200 C, the same case prints.

def test_false_end_prints_nothing(tmp_path):
    def hot(above):
        return wrapped(tmp_path, CASES / "hot.spice", {"net": "X1", "rail": "VSS", "above": above},
                       f"hot_{above}.spice")

    tied, free = spice.run_many([job(tmp_path, "tied", hot(100)), job(tmp_path, "free", hot(200))])
    assert tied.values == {}
    log = tied.log.read_text(errors="replace")
    assert re.search(r"^false operating point at step 16 with OUT at ", log, re.MULTILINE), log[-2000:]
    assert len(steps(tied)) == 15
    assert sorted(free.values) == sorted(FIGURES)


# ---------------------------------------------------------------------------
# Garbled benches
# ---------------------------------------------------------------------------
def silent(text):
    return re.sub(r"^\s*print .*\n", "", text, flags=re.MULTILINE)


def cut(text):
    return text[:text.index(".control") + 60]


def nan_code(text):
    return text.replace("  print vos_raw_uv code msb_step", "  echo code = nan\n  print vos_raw_uv msb_step")


def unknown_source(text):
    return text.replace("alter vtrim$k dc", "alter vtrimx$k dc")


@pytest.mark.parametrize("garble", [silent, cut, nan_code, unknown_source])
def test_garbled_bench_fails(tmp_path, garble):
    text = BENCH.read_text()
    path = tmp_path / "trim.sp"
    path.write_text(garble(text))
    assert path.read_text() != text
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "run"))):
        spice.run(*job(tmp_path, "run", deck=path))["code"]


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        job(tmp_path, "run", deck=tmp_path / "none.sp")
    with pytest.raises(SpiceError, match="vos_limit"):
        spice.bench(BENCH, TT, [NETLIST])
    with pytest.raises(AssertionError, match="core_nets|offset"):
        wrapped(tmp_path, CASES / "fixed.sp", {"offset": "0"}, "garbled.spice")
