# ============================================================================
# test_tia_benches.py    TIA benches against scans, stand-ins and hand sums
# ============================================================================

import re
from pathlib import Path

import pytest

from overtrim import opamp, spice, tia
from overtrim.spice import SpiceError

import edits

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TRIM    = BENCHES / "tia_trim.sp"
STEP    = BENCHES / "tia_step.sp"
SUPPLY  = BENCHES / "tia_supply.sp"
CASES   = ROOT / "tests" / "cases" / "tia_benches"
NETLIST = ROOT / "cells" / "tia.spice"
RECORD  = ROOT / "designs" / "tia.toml"
CELL    = "tia"
TARGET  = 100e3
TT      = spice.CORNERS["tt"]
WORST   = spice.CORNERS["ss"]
FIGURES = ["code", "zt_kohm", "zt_error_pct", "trim_code", "zt_drift_pct"]

# one line of the trim bench's log for each reading, and of the step bench's search
TRIM_LINE   = re.compile(r"^trim step (\d+) at (\S+) C and (\S+) V with code (\d+) zt (\S+) ohm$",
                         re.MULTILINE)
SEARCH_LINE = re.compile(r"^search step (\d+) with code (\d+) zt (\S+) ohm$", re.MULTILINE)
FALSE       = re.compile(r"^false operating point", re.MULTILINE)


def job(tmp_path, folder, deck=TRIM, netlist=NETLIST, corner=TT):
    return spice.bench(deck, corner, [netlist]), tmp_path / folder


def steps(result):
    """(temperature, supply, code, Zt) of every trim step of a run, step 1 first."""
    found = TRIM_LINE.findall(result.log.read_text(errors="replace"))
    assert [int(step) for step, *_ in found] == list(range(1, len(found) + 1)), found
    return [(float(temp), float(vdd), int(code), float(zt)) for _, temp, vdd, code, zt in found]


def units(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


# ---------------------------------------------------------------------------
# Search model
# ---------------------------------------------------------------------------
# A bit stays set while Zt is below the target, then the least error of the
# code and its two neighbours, the search's own code on a tie and the lower
# neighbour before the upper. A weak MSB of 14.5 units puts code 16 below
# code 15, where the search ends on 16 and its lower neighbour is nearer.

UNIT   = 800.0
BINARY = (1, 2, 4, 8, 16)
WEAK   = (1, 2, 4, 8, 14.5)

def searched(zt):
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if zt(code + bit) < TARGET:
            code += bit
    chosen = code
    for neighbour in (max(code - 1, 0), min(code + 1, 31)):
        if abs(zt(neighbour) - TARGET) < abs(zt(chosen) - TARGET):
            chosen = neighbour
    return code, chosen


def test_model_picks_least_in_both_orders():
    def line(center, weights=BINARY):
        return lambda code: TARGET + UNIT * (units(code, weights) - center)

    assert searched(line(15.3)) == (15, 15)
    assert searched(line(15.7)) == (15, 16)
    assert searched(line(15.1, WEAK)) == (16, 15)
    assert searched(line(-0.3)) == (0, 0)
    assert searched(line(31.3)) == (31, 31)


# ---------------------------------------------------------------------------
# Netlist edits
# ---------------------------------------------------------------------------
def edited(tmp_path, name, case, values, renamed=(), moved=()):
    """cells/tia.spice with a case's lines put inside the TIA's subcircuit.

    Each net of renamed becomes NET_CORE on every line of the TIA, and each
    (line start, new line start) of moved is applied where it occurs once.
    """
    text = NETLIST.read_text()
    header = f".subckt {CELL} "
    assert text.count(header) == 1 and text.count(f".ends {CELL}\n") == 1
    head, body = text.split(header)
    body = header + body
    for net in renamed:
        body, count = re.subn(rf"(?<=\s){net}(?=\s)", f"{net}_CORE", body)
        assert count >= 2, net
    for old, new in moved:
        assert len(re.findall(rf"^{re.escape(old)}", body, re.MULTILINE)) == 1, old
        body = re.sub(rf"^{re.escape(old)}", new, body, flags=re.MULTILINE)
    lines = Path(case).read_text()
    for key, value in values.items():
        assert f"{{{key}}}" in lines, key
        lines = lines.replace(f"{{{key}}}", str(value))
    assert not re.search(r"\{\w+\}", lines), lines
    path = tmp_path / f"{name}.spice"
    path.write_text(head + body.replace(f".ends {CELL}\n", f"{lines}\n.ends {CELL}\n"))
    return path


# ---------------------------------------------------------------------------
# Scans of every code
# ---------------------------------------------------------------------------
# The scan case runs in a copy of the trim bench after its search, on the
# same circuit, so its readings meet the search's own at the corner.

SAME_OHM = 1.0
SCANNED  = ["tt", "ss", "ff", "ss_bcs", "ff_wcs"]


@pytest.fixture(scope="module")
def scans(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scans")
    scan = (CASES / "scan.sp").read_text()
    jobs = []
    for name in SCANNED:
        text = spice.bench(TRIM, spice.CORNERS[name], [NETLIST])
        assert text.count(".endc") == 1
        jobs.append((text.replace(".endc", scan + ".endc"), folder / name))
    jobs.append(job(folder, "switches", CASES / "switches.sp", corner=WORST))
    results = spice.run_many(jobs)
    return dict(zip(SCANNED + ["switches"], results))


def scanned(result):
    values = result.every["zt_scan"]
    assert len(values) == 32
    return values


@pytest.mark.parametrize("name", SCANNED)
def test_search_against_scan(scans, name):
    result = scans[name]
    zt = scanned(result)
    code = int(result["code"])
    least = min(range(32), key=lambda each: abs(zt[each] - TARGET))
    assert code == least, (code, least, zt)
    assert searched(zt.__getitem__)[1] == code
    assert result["zt_kohm"] * 1e3 == pytest.approx(zt[code], abs=SAME_OHM)

    # the corner's readings meet the scan, so the search read the corner
    corner = spice.CORNERS[name]
    for temp, vdd, at, reading in steps(result):
        if (temp, vdd) == (corner.temp, corner.vdd):
            assert reading == pytest.approx(zt[at], abs=SAME_OHM), at


# The hand calculation holds the kit's typical sheet and head resistance at
# 27 C, so it is compared at tt, at code 31 where every switch is off.

HAND_SPAN = 0.02


def near_hand(measured, expected):
    return abs(measured / expected - 1) <= HAND_SPAN


def test_zt_against_hand_calculation(scans):
    design = tia.load(RECORD)
    measured = scanned(scans["tt"])[31]
    expected = tia.zt_ohm(design, 31)
    assert near_hand(measured, expected), (measured, expected)
    assert not near_hand(measured, 2 * expected)
    assert not near_hand(measured, expected / 2)


# Every code step, switches included, must stay between 0 and 2 % of the
# target, and code 31 must reach 0.4 % above it at the rppd's bcs corners
# and code 0 0.4 % below it at its wcs corners, at both temperature ends.

STEP_LIMIT = 0.02
MARGIN     = 0.004
ENDS       = {"ff": 31, "ss_bcs": 31, "ss": 0, "ff_wcs": 0}


@pytest.mark.parametrize("name", SCANNED)
def test_steps_below_limit(scans, name):
    zt = scanned(scans[name])
    deltas = [(zt[code + 1] - zt[code]) / TARGET for code in range(31)]
    assert 0 < min(deltas) and max(deltas) < STEP_LIMIT, deltas


@pytest.mark.parametrize("name, code", list(ENDS.items()))
def test_range_reaches_target(scans, name, code):
    reached = scanned(scans[name])[code] / TARGET - 1
    assert reached >= MARGIN if code == 31 else reached <= -MARGIN, (name, reached)


# At ss the switches see 3.0 V of supply at 125 C with slow NMOS, so their
# on-resistance is at its largest there. At the 15 to 16 carry GAIN4's
# switch opens and four close, so the step is one unit and the share of
# the switches, each in parallel with its own segments. That sum must meet
# the scan's step, which is the largest, and one unit and three of the
# largest on-resistance must stay below 2 % of the target.

SHARE_SPAN = 0.01


def parallel(first, second):
    return first * second / (first + second)


def test_switch_share_of_step(scans):
    result = scans["switches"]
    design = tia.load(RECORD)
    unit = result["segment_0"] / design.weights[0]
    for bit, weight in enumerate(design.weights):
        assert result[f"segment_{bit}"] == pytest.approx(weight * unit, rel=1e-3), bit
    on = [result[f"switch_{bit}"] for bit in range(tia.GAIN_BITS)]
    share = (sum(parallel(on[bit], result[f"segment_{bit}"]) for bit in range(4))
             - parallel(on[4], result["segment_4"]))

    zt = scanned(scans["ss"])
    deltas = [zt[code + 1] - zt[code] for code in range(31)]
    assert max(range(31), key=deltas.__getitem__) == 15
    assert unit + share == pytest.approx(deltas[15], rel=SHARE_SPAN)
    assert 0 < share < 3 * max(on)
    assert unit + 3 * max(on) < STEP_LIMIT * TARGET, (unit, on)


# ---------------------------------------------------------------------------
# Stand-ins
# ---------------------------------------------------------------------------
# BZT's resistance is the target plus one unit of 800 Ohm for each unit of
# the code less the center, so every reading is known. The op-amp's loop
# gain moves a reading by about 9 Ohm, against 0.1 unit between the nearest
# two choices.

READ_OHM = 20.0

# center and weights, and the codes of the search and of the pick
STANDINS = {
    "own":    (15.3, BINARY, 15, 15),
    "upper":  (15.7, BINARY, 15, 16),
    "lower":  (15.1, WEAK,   16, 15),
    "bottom": (-0.3, BINARY, 0,  0),
    "top":    (31.3, BINARY, 31, 31),
}
DRIFT_TC = 2e-4


def standin_zt(code, center, weights, tc=0.0, temp=27.0):
    return (TARGET + UNIT * (units(code, weights) - center)) * (1 + tc * (temp - 27))


def standin(tmp_path, name, center, weights, tc=0.0):
    values = {"target": f"{TARGET:g}", "unit": f"{UNIT:g}", "center": f"{center:g}", "tc": f"{tc:g}"}
    values.update({f"weight_{bit}": f"{weight:g}" for bit, weight in enumerate(weights)})
    return edited(tmp_path, name, CASES / "standin.spice", values,
                  moved=[("XRF_10 F9 OUT ", "XRF_10 F9 FREE ")])


@pytest.fixture(scope="module")
def standins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standins")
    jobs = [job(folder, name, netlist=standin(folder, name, center, weights))
            for name, (center, weights, *_) in STANDINS.items()]
    jobs.append(job(folder, "drift", netlist=standin(folder, "drift", 15.3, BINARY, DRIFT_TC),
                    corner=WORST))
    for name in ("lower", "upper"):
        jobs.append(job(folder, f"step_{name}", STEP, folder / f"{name}.spice"))
    names = list(STANDINS) + ["drift", "step_lower", "step_upper"]
    return dict(zip(names, spice.run_many(jobs)))


@pytest.mark.parametrize("name", list(STANDINS))
def test_standin_code(standins, name):
    center, weights, sar_code, pick = STANDINS[name]
    result = standins[name]
    zt = [standin_zt(code, center, weights) for code in range(32)]
    assert searched(zt.__getitem__) == (sar_code, pick)

    read = steps(result)
    assert read[6][2] == sar_code
    assert result["code"] == result["trim_code"] == pick
    for _, _, code, reading in read:
        assert reading == pytest.approx(zt[code], abs=READ_OHM), code
    assert result["zt_error_pct"] == pytest.approx(abs(zt[pick] / TARGET - 1) * 100, abs=0.02)
    assert result["zt_drift_pct"] == 0


def test_neighbour_picked_in_both_orders(standins):
    chosen = {name: (steps(standins[name])[6][2], standins[name]["code"])
              for name in ("own", "upper", "lower")}
    assert chosen["own"][1] == chosen["own"][0]
    assert chosen["upper"][1] == chosen["upper"][0] + 1
    assert chosen["lower"][1] == chosen["lower"][0] - 1


@pytest.mark.parametrize("name", ["lower", "upper"])
def test_step_bench_picks_as_trim_bench(standins, name):
    result = standins[f"step_{name}"]
    found = SEARCH_LINE.findall(result.log.read_text(errors="replace"))
    assert [int(step) for step, *_ in found] == list(range(1, 9))
    assert int(found[6][1]) == STANDINS[name][2]
    assert result["code"] == STANDINS[name][3]


# The drift stand-in rises by 0.02 % a kelvin, so at ss the corner's search
# ends lower than the search at 27 C and 3.3 V, and that code reads 1.96 %
# high at 125 C.

def test_drift_against_trim_point(standins):
    result = standins["drift"]
    read = steps(result)
    points = [(temp, vdd) for temp, vdd, *_ in read]
    corner = (WORST.temp, WORST.vdd)
    assert points == [corner] * 8 + [(27.0, 3.3)] * 8 + [corner]

    hot = [standin_zt(code, 15.3, BINARY, DRIFT_TC, WORST.temp) for code in range(32)]
    cold = [standin_zt(code, 15.3, BINARY) for code in range(32)]
    assert result["code"] == searched(hot.__getitem__)[1] != 15
    assert result["trim_code"] == searched(cold.__getitem__)[1] == 15
    assert read[16][2] == 15
    assert result["zt_drift_pct"] == pytest.approx(DRIFT_TC * (WORST.temp - 27) * 100, abs=0.01)


# ---------------------------------------------------------------------------
# Operating-point guard
# ---------------------------------------------------------------------------
# Every net of the block is listed but the inner nets of a resistor string,
# the op-amp's included, which lie between the string's two listed ends at
# DC. The three benches list the same nets.

NETS_LINE = re.compile(r"^set nets = \( (.+) \)$", re.MULTILINE)
PORTS     = tia.PORTS


def listed(bench):
    found = NETS_LINE.findall(Path(bench).read_text())
    assert len(found) == 1, found
    return found[0].split()


def strings(path, cell=CELL):
    """Inner nets of a subcircuit's rppd strings, each with the two nets at its string's ends.

    A net is inner when it meets exactly two rppd ends and no other element.
    """
    links, others = {}, set()
    body = Path(path).read_text().split(f".subckt {cell} ")[1].split(f".ends {cell}")[0]
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if nodes and words[len(nodes) + 1] == "rppd":
            links.setdefault(nodes[0], []).append(nodes[1])
            links.setdefault(nodes[1], []).append(nodes[0])
        else:
            others.update(nodes)
    inner = {net for net, ends in links.items() if len(ends) == 2 and net not in others}
    found = {}
    for net in inner:
        ends = []
        for start in links[net]:
            previous, current = net, start
            while current in inner:
                previous, current = current, next(each for each in links[current] if each != previous)
            ends.append(current)
        found[net] = sorted(ends)
    return found


@pytest.mark.parametrize("bench", [SUPPLY, TRIM, STEP])
def test_bench_names_every_net(bench):
    named = listed(bench)
    assert len(named) == len(set(named)), named
    assert named == listed(TRIM)

    text = bench.read_text()
    instance = re.search(rf"^XDUT (.+) {CELL}$", text, re.MULTILINE)
    nodes = dict(zip(PORTS, instance.group(1).split()))
    assert nodes["VSS"] == "0", nodes
    _, inner = edits.block_nets(NETLIST, CELL, PORTS)
    _, amplifier = edits.block_nets(NETLIST, opamp.CELL, opamp.PORTS)
    between = strings(NETLIST)
    wanted = {node.lower() for port, node in nodes.items() if port != "VSS"}
    wanted |= {f"xdut.{net.lower()}" for net in inner if net not in between}
    wanted |= {f"xdut.xa.{net.lower()}" for net in amplifier if net not in strings(NETLIST, opamp.CELL)}
    assert set(named) == wanted, (sorted(set(named) - wanted), sorted(wanted - set(named)))
    for net, ends in between.items():
        assert all(nodes.get(end, f"xdut.{end}").lower() in named for end in ends), (net, ends)
    for net, ends in strings(NETLIST, opamp.CELL).items():
        assert all(f"xdut.xa.{end.lower()}" in named for end in ends), (net, ends)


def test_string_ends():
    between = strings(NETLIST)
    design = tia.load(RECORD)
    assert between["F5"] == between["F1"] == ["OUT", "TF"]
    assert between["G4_7"] == ["TF", "TG4"]
    inner = design.fixed_segments - 1 + sum(weight - 1 for weight in design.weights)
    assert len(between) == inner
    assert sorted(strings(NETLIST, opamp.CELL)) == ["RD1", "RD2", "RD3", "RD4", "RD5", "RD6", "RD7", "RZ1"]


# GB0 held just inside and just past either rail, and IN held 9.5 and
# 10.5 mV above VREF, against the guard's 0.1 V and 10 mV. The op-amp's own
# offset at tt moves IN by less than 0.25 mV.

RAIL_EDGES = [(-0.09, True), (-0.11, False), (TT.vdd + 0.09, True), (TT.vdd + 0.11, False)]
IN_EDGES   = [(9.5e-3, True), (10.5e-3, False)]


def forced(tmp_path, name, source, net="GB0"):
    return edited(tmp_path, name, CASES / "forced.spice", {"net": net, "source": source}, renamed=[net])


def test_guard_edges(tmp_path):
    jobs = [job(tmp_path, f"rail_{index}", netlist=forced(tmp_path, f"rail_{index}", f"dc {level:g}"))
            for index, (level, _) in enumerate(RAIL_EDGES)]
    jobs += [job(tmp_path, f"in_{index}",
                 netlist=edited(tmp_path, f"in_{index}", CASES / "shifted.spice", {"shift": f"{shift:g}"},
                                moved=[("XA VDD VSS VREF IN ", "XA VDD VSS VREF_SHIFTED IN ")]))
             for index, (shift, _) in enumerate(IN_EDGES)]
    results = spice.run_many(jobs)
    for (level, true), result in zip(RAIL_EDGES + IN_EDGES, results):
        log = result.log.read_text(errors="replace")
        if true:
            assert sorted(result.values) == sorted(FIGURES), level
            assert not FALSE.search(log), level
        else:
            assert result.values == {}, level
            assert FALSE.search(log), level


# The supply bench guards its one operating point, and the step bench the
# first point of its transient too: VFORCE holds GB0 at 1 V for the search's
# sweeps, and at -1 V from the transient's start.

def test_other_benches_print_nothing_when_false(tmp_path):
    far = forced(tmp_path, "far", "dc -1")
    late = forced(tmp_path, "late", "dc 1 pulse(-1 -1 0 1n 1n 1 2)")
    supply, step = spice.run_many([job(tmp_path, "supply", SUPPLY, far), job(tmp_path, "step", STEP, late)])
    assert supply.values == {} and step.values == {}
    assert "false operating point with xdut.gb0 at -1 V" in supply.log.read_text(errors="replace")
    step_log = step.log.read_text(errors="replace")
    assert len(SEARCH_LINE.findall(step_log)) == 8
    assert "false operating point of the transient with xdut.gb0 at -1 V" in step_log


# ---------------------------------------------------------------------------
# Garbled benches
# ---------------------------------------------------------------------------
def silent(text):
    return re.sub(r"^\s*print .*\n", "", text, flags=re.MULTILINE)


def cut(text):
    return text[:text.index(".control") + 60]


def nan_error(text):
    line = "  print code zt_kohm zt_error_pct trim_code zt_drift_pct"
    assert text.count(line) == 1
    return text.replace(line, "  echo zt_error_pct = nan\n  print code zt_kohm trim_code zt_drift_pct")


def unknown_source(text):
    return text.replace("alter vgain$k dc", "alter vgainx$k dc")


@pytest.mark.parametrize("garble", [silent, cut, nan_error, unknown_source])
def test_garbled_bench_fails(tmp_path, garble):
    text = TRIM.read_text()
    path = tmp_path / "tia_trim.sp"
    path.write_text(garble(text))
    assert path.read_text() != text
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "run"))):
        spice.run(*job(tmp_path, "run", path))["zt_error_pct"]


@pytest.mark.parametrize("line", ["zt_error_pct = ", "zt_error_pct = 0.4.2", "zt_error_pct 0.42",
                                  "zt_error_pct = 0,42", "zt_error_pct = 0.42 %"])
def test_garbled_figure_line_is_not_read(line):
    values, _ = spice.read_values(f"code = 15\n{line}\n")
    assert values == {"code": 15.0}


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        job(tmp_path, "run", tmp_path / "none.sp")
    with pytest.raises(SpiceError, match="zt_error_pct"):
        spice.Result(tmp_path, tmp_path / "deck.sp", tmp_path / "deck.log", {}, {})["zt_error_pct"]
    with pytest.raises(AssertionError, match="center"):
        edited(tmp_path, "garbled", CASES / "standin.spice", {"target": "1e5"})
