# ============================================================================
# test_opamp_benches.py    op-amp benches against second methods
# ============================================================================

import re
from pathlib import Path

import pytest

from overtrim import opamp, spice
from overtrim.spice import SpiceError

import edits

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases" / "opamp_benches"
NETLIST = ROOT / "cells" / "opamp.spice"
RECORD  = ROOT / "designs" / "opamp.toml"
TT      = spice.CORNERS["tt"]
PINS    = "trim0 trim1 trim2 trim3 trim4"


def copied(tmp_path, source, changes, name=None):
    """A copy of a bench or netlist in tmp_path, each (old, new) replaced where it occurs once."""
    text = Path(source).read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{source}: {old!r}"
        text = text.replace(old, new)
    path = tmp_path / (name or Path(source).name)
    path.write_text(text)
    return path


def job(tmp_path, folder, path, netlist=NETLIST, **values):
    return spice.bench(path, TT, [netlist], values=values), tmp_path / folder


# ---------------------------------------------------------------------------
# Loop bench against the loop opened by an inductor
# ---------------------------------------------------------------------------
# At tt the two differ by 0.8 % in crossing and 1.1 deg in margin, because
# OUT does not drive the gate capacitance of INN in the opened loop.

GAIN_DB       = 0.1
CROSSING_SPAN = 0.03
MARGIN_DEG    = 2.0


def test_loop_against_opened_loop(tmp_path):
    probe, opened = spice.run_many([job(tmp_path, "probe", BENCHES / "loop.sp"),
                                    job(tmp_path, "opened", CASES / "loop_open.sp")])

    assert probe["gain_db"] == pytest.approx(opened["gain_db"], abs=GAIN_DB)
    assert probe["ugf_mhz"] == pytest.approx(opened["ugf_mhz"], rel=CROSSING_SPAN)
    assert probe["pm_deg"] == pytest.approx(opened["pm_deg"], abs=MARGIN_DEG)


# ---------------------------------------------------------------------------
# Common-mode ends
# ---------------------------------------------------------------------------
# loop_cm prints each name once per end, 0.2 V first. The loop bench is set
# to the same point by VINP and a level shift in front of INN, and its guard
# then expects OUT at VINP less the shift. Its nodeset then starts OUT at
# VDD/2, where it settles, because a start at 1.2 V meets a singular matrix.
# At tt the two differ by 0.03 % in crossing and less than 0.01 dB and
# 0.01 deg.

LOW      = 0.2
SAME_DB  = 0.05
SAME_REL = 1e-3
SAME_DEG = 0.05
ENDS     = ["vos_shift_uv", "gain_db", "ugf_mhz", "pm_deg"]


def test_loop_cm_low_end_against_loop(tmp_path):
    shifted = copied(tmp_path, BENCHES / "loop.sp", [
        ("VINP  inp 0 1.2", f"VINP  inp 0 {LOW}"),
        (f"XDUT vdd 0 inp inn out ibias {PINS} opamp",
         f"XDUT   vdd 0 inp shifted out ibias {PINS} opamp\nVSHIFT shifted inn {{shift}}"),
        ("let expected_v = v(inp)", "let expected_v = v(inp) - {shift}"),
        (".nodeset v(out)=1.2 ", f".nodeset v(out)={TT.vdd / 2:g} ")])
    loop, ends = spice.run_many([job(tmp_path, "loop", shifted, shift=LOW - TT.vdd / 2),
                                 job(tmp_path, "loop_cm", BENCHES / "loop_cm.sp")])
    figures = ends.every
    assert all(len(figures[name]) == 2 for name in ENDS), figures

    low = {name: values[0] for name, values in figures.items()}
    assert low["gain_db"] == pytest.approx(loop["gain_db"], abs=SAME_DB)
    assert low["ugf_mhz"] == pytest.approx(loop["ugf_mhz"], rel=SAME_REL)
    assert low["pm_deg"] == pytest.approx(loop["pm_deg"], abs=SAME_DEG)

    # the high end's gain is 3 dB away, so a swapped print order shows
    assert abs(figures["gain_db"][1] - loop["gain_db"]) > 1


# Two units of the pair drawn at twice their length offset the op-amp by
# about 4.6 mV, and the offset then moves by some 70 uV between 1.2 V and
# 0.2 V, in opposite directions for units of M1 and of M2. One unit moves it
# by only 35 uV, which the trim DAC's own shift of about -28 uV at tt,
# from its current in the load mirror, leaves at 7 uV for a unit of M2. The
# offset case solves its operating point at reltol 1e-5.

SHIFT_UV     = 0.5
SHIFT_MIN_UV = 10.0
LONG_UNITS   = [["XM1_1", "XM1_2"], ["XM2_1", "XM2_2"]]


def long_unit(tmp_path, units):
    def doubled(match):
        return f"{match.group(1)}{2 * float(match.group(2)):g}u"

    text = NETLIST.read_text()
    for unit in units:
        text, count = re.subn(rf"^({unit} .* l=)(\d*\.?\d+)u", doubled, text,
                              count=1, flags=re.MULTILINE)
        assert count == 1, unit
    path = tmp_path / f"opamp_{units[0].lower()}.spice"
    path.write_text(text)
    return path


def test_loop_cm_prints_shift_magnitude(tmp_path):
    vcms = [1.2, LOW, TT.vdd - 1.4]
    jobs = []
    for units in LONG_UNITS:
        netlist = long_unit(tmp_path, units)
        jobs += [job(tmp_path, f"{units[0]}_{vcm:g}", CASES / "offset.sp", netlist,
                     vcm=vcm, shift=vcm - TT.vdd / 2) for vcm in vcms]
        jobs.append(job(tmp_path, f"{units[0]}_loop_cm", BENCHES / "loop_cm.sp", netlist))
    results = spice.run_many(jobs)

    signs = []
    for index, unit in enumerate(LONG_UNITS):
        middle, low, high, ends = results[4 * index:4 * index + 4]
        shifts = [low["offset_uv"] - middle["offset_uv"], high["offset_uv"] - middle["offset_uv"]]
        assert abs(shifts[0]) > SHIFT_MIN_UV, (unit, shifts)
        assert ends.every["vos_shift_uv"] == pytest.approx([abs(shift) for shift in shifts],
                                                              abs=SHIFT_UV), unit
        signs.append(shifts[0] > 0)

    assert sorted(signs) == [False, True], signs


# ---------------------------------------------------------------------------
# Slew against the stage currents
# ---------------------------------------------------------------------------
# The fall is I5/Cc, and the rise the lesser of I5/Cc and (I7 - I5)/CL. At
# 5 pF the two edges come out alike, so a copy at 30 pF, where the output
# stage sets the rise, shows a swapped edge. Cc is taken from the record at
# the sheet value of cap_cmim at tt. The rates measured at tt are 80 % to
# 95 % of the formulas.

CAP_DENSITY = 1.5e-15
LIGHT_LOAD  = 5e-12
HEAVY_LOAD  = 30e-12
SLEW_SPAN   = 0.35


def near(measured, expected):
    return abs(measured / expected - 1) <= SLEW_SPAN


def test_slew_against_currents(tmp_path):
    heavy = copied(tmp_path, BENCHES / "slew.sp", [("CL   out 0 5p", "CL   out 0 30p")])
    currents, light, loaded = spice.run_many([job(tmp_path, "currents", CASES / "currents.sp"),
                                              job(tmp_path, "light", BENCHES / "slew.sp"),
                                              job(tmp_path, "heavy", heavy)])

    design = opamp.load(RECORD)
    tail = currents["tail_unit_ua"] * 1e-6 * design.devices["m5"].units
    source = currents["source_unit_ua"] * 1e-6 * design.devices["m7"].units
    cc = design.cc_units * design.cc_side ** 2 * CAP_DENSITY

    def rates(load):
        fall = tail / cc / 1e6
        return min(fall, (source - tail) / load / 1e6), fall

    for result, load in ((light, LIGHT_LOAD), (loaded, HEAVY_LOAD)):
        rise, fall = rates(load)
        assert near(result["rise_vus"], rise), (load, result["rise_vus"], rise)
        assert near(result["fall_vus"], fall), (load, result["fall_vus"], fall)

    rise, fall = rates(HEAVY_LOAD)
    assert not near(loaded["rise_vus"], fall) and not near(loaded["fall_vus"], rise)


# ---------------------------------------------------------------------------
# CMRR with an input offset
# ---------------------------------------------------------------------------
# The bench closes the loop for DC, so 1 mV of offset at INP moves its
# figure by 0.03 dB at tt. A copy with INN held at 1.2 V and no DC loop
# moves by 38 dB, which shows that the comparison can fail. Its OUT sits
# near a rail, so its guard is widened to 10 V.

OFFSET_DB = 3.0
OFFSETS   = ["1m", "-1m"]


def with_offset(tmp_path, source, offset, name):
    return copied(tmp_path, source, [(f"XDUT vdd 0 inp inn out ibias {PINS} opamp",
                                      f"VOS  inp offset {offset}\n"
                                      f"XDUT vdd 0 offset inn out ibias {PINS} opamp")], name)


def test_cmrr_with_input_offset(tmp_path):
    bench = BENCHES / "cmrr.sp"
    opened = copied(tmp_path, bench, [("VINN  drive 0 dc 0 ac 1", "VINN  drive 0 dc 1.2 ac 1"),
                                      ("LFB  out inn 1g\n", ""),
                                      ("CFB  inn drive 1", "RFB  inn drive 1"),
                                      ("lt 10m", "lt 10")], "opened.sp")
    decks = [bench, opened] + [with_offset(tmp_path, bench, offset, f"cmrr_{index}.sp")
                               for index, offset in enumerate(OFFSETS)]
    decks.append(with_offset(tmp_path, opened, OFFSETS[0], "opened_offset.sp"))
    results = spice.run_many([job(tmp_path, path.stem, path) for path in decks])
    plain, opened_plain, *offset, opened_offset = [result["cmrr_db"] for result in results]

    for value in offset:
        assert value == pytest.approx(plain, abs=OFFSET_DB), (value, plain)
    assert abs(opened_offset - opened_plain) > OFFSET_DB


# ---------------------------------------------------------------------------
# Operating point at a cold, low supply
# ---------------------------------------------------------------------------
# Without the nodeset, ngspice finds a false operating point at ss, -40 C
# and 3.0 V, where the noise bench then prints 81 uV/rtHz. With it the three
# benches come within 1 dB and 2 % of tt at the same temperature and supply.

FIGURES   = {"cmrr": "cmrr_db", "psrr": "psrr_1mhz_db", "noise": "en_1mhz_nv"}
COLD      = {"temp": -40, "vdd": 3.0}
COLD_DB   = 3.0
COLD_SPAN = 0.2


def test_benches_find_follower_point_cold(tmp_path):
    jobs = []
    for process in ("tt", "ss"):
        corner = spice.CORNERS[process].at(**COLD)
        jobs += [(spice.bench(BENCHES / f"{bench}.sp", corner, [NETLIST]), tmp_path / f"{process}_{bench}")
                 for bench in FIGURES]
    results = spice.run_many(jobs)
    typical, slow = results[:len(FIGURES)], results[len(FIGURES):]

    for bench, reference, result in zip(FIGURES, typical, slow):
        figure = FIGURES[bench]
        if figure.endswith("_db"):
            assert result[figure] == pytest.approx(reference[figure], abs=COLD_DB), bench
        else:
            assert result[figure] == pytest.approx(reference[figure], rel=COLD_SPAN), bench


# ---------------------------------------------------------------------------
# Garbled benches
# ---------------------------------------------------------------------------
def silent(text):
    return re.sub(r"^\s*print .*\n", "", text, flags=re.MULTILINE)


def cut(text):
    return text[:text.index(".control") + 60]


@pytest.mark.parametrize("garble", [silent, cut], ids=["silent", "cut"])
@pytest.mark.parametrize("bench", list(FIGURES))
def test_garbled_bench_fails(tmp_path, bench, garble):
    path = tmp_path / f"{bench}.sp"
    path.write_text(garble((BENCHES / f"{bench}.sp").read_text()))
    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match=re.escape(str(folder))):
        spice.run(*job(tmp_path, "run", path))[FIGURES[bench]]


# ---------------------------------------------------------------------------
# Operating-point guard
# ---------------------------------------------------------------------------
# No nodeset tried at tt, within the rails or 1 MV outside them, left
# ngspice at a false point without a singular matrix, so the op-amp is held
# at one by RSTUCK, which ties X1 to a rail. Tied to VSS through 1 ohm, X1
# turns M6 off and OUT rises to VDD, and tied to VDD, it pulls OUT down to
# 19 mV. Through 1 Gohm the op-amp keeps its own point and the bench
# prints. A false point prints no figure and raises no error, so the rows
# of its figures fail. A source in series with INP moves OUT from its
# expected level by its own value, which puts the guard's 10 mV bound just
# inside and just outside.

GUARDED   = {"loop":    ["gain_db", "ugf_mhz", "pm_deg"],
             "loop_cm": ENDS,
             "slew":    ["rise_vus", "fall_vus"],
             "supply":  ["idd_ma", "vos_uv"],
             "cmrr":    ["cmrr_db"],
             "psrr":    ["psrr_1mhz_db"],
             "noise":   ["en_1mhz_nv"]}
STUCK     = CASES / "stuck.spice"
TIED      = "1"
LOOSE     = "1g"
FALSE_OUT = re.compile(r"^false operating point .*OUT at (\S+) V instead of (\S+) V$", re.MULTILINE)
FALSE_MIN = 0.2
INSIDE    = ["9m", "-9m"]
OUTSIDE   = ["11m", "-11m"]


def stuck(tmp_path, rail, ohms):
    """The op-amp with X1 tied to a rail through RSTUCK."""
    return wrapped(tmp_path, STUCK, "X1", False, {"rail": rail, "ohms": ohms},
                   f"stuck_{rail.lower()}_{ohms}.spice")


@pytest.mark.parametrize("rail", ["VSS", "VDD"])
@pytest.mark.parametrize("bench", list(GUARDED))
def test_false_operating_point_prints_nothing(tmp_path, bench, rail):
    source = BENCHES / f"{bench}.sp"
    tied, loose = spice.run_many([job(tmp_path, "tied", source, stuck(tmp_path, rail, TIED)),
                                  job(tmp_path, "loose", source, stuck(tmp_path, rail, LOOSE))])
    assert tied.values == {}

    found = FALSE_OUT.findall(tied.log.read_text(errors="replace"))
    assert len(found) == 1, found
    out, expected = map(float, found[0])
    assert abs(out - expected) > FALSE_MIN

    count = 2 if bench == "loop_cm" else 1
    figures = loose.every
    assert all(len(figures.get(name, [])) == count for name in GUARDED[bench]), figures
    assert FALSE_OUT.findall(loose.log.read_text(errors="replace")) == []


def test_garbled_wrapper_fails(tmp_path):
    garbled = tmp_path / "stuck.spice"
    garbled.write_text(STUCK.read_text().replace("{ohms}", "1"))
    with pytest.raises(AssertionError, match="ohms"):
        wrapped(tmp_path, garbled, "X1", False, {"rail": "VSS", "ohms": "1"}, "wrapped.spice")
    with pytest.raises(FileNotFoundError):
        wrapped(tmp_path, tmp_path / "none.spice", "X1", False, {}, "wrapped.spice")
    with pytest.raises(AssertionError, match="NONET"):
        wrapped(tmp_path, STUCK, "NONET", False, {"rail": "VSS", "ohms": "1"}, "wrapped.spice")

@pytest.mark.parametrize("bench", list(GUARDED))
def test_guard_bound(tmp_path, bench):
    source = BENCHES / f"{bench}.sp"
    paths = [copied(tmp_path, source, [("XDUT vdd 0 inp ", f"VOS  inp offset {offset}\nXDUT vdd 0 offset ")],
                    f"{bench}_{index}.sp")
             for index, offset in enumerate(INSIDE + OUTSIDE)]
    results = spice.run_many([job(tmp_path, path.stem, path) for path in paths])

    count = 2 if bench == "loop_cm" else 1
    for offset, result in zip(INSIDE, results):
        figures = result.every
        assert all(len(figures.get(name, [])) == count for name in GUARDED[bench]), (offset, figures)
    for offset, result in zip(OUTSIDE, results[len(INSIDE):]):
        assert result.values == {}, offset


@pytest.mark.parametrize("bench", list(GUARDED))
def test_blind_guard_fails(tmp_path, bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    path = tmp_path / f"{bench}.sp"
    path.write_text(text.replace("let out_v = v(out)", "let out_v = v(output)"))
    assert path.read_text() != text

    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match=re.escape(str(folder))):
        spice.run(*job(tmp_path, "run", path))
    log = (folder / "deck.log").read_text(errors="replace")
    assert not any(spice.VALUE.match(line) for line in log.splitlines())


# ---------------------------------------------------------------------------
# Nets of the block within the rails
# ---------------------------------------------------------------------------
# ngspice's control language cannot list the vectors of a plot (all and allv
# reach print and write, and an expression takes only their first vector),
# so each bench names the block's nets in one set line. Its ports appear as
# the bench's own nodes, VSS being ground, and its inner nets under XDUT.

NETS_LINE = re.compile(r"^set nets = \( (.+) \)$", re.MULTILINE)
NET_LOOP  = re.compile(r"^\s*foreach net \$nets$", re.MULTILINE)
OP_LINE   = re.compile(r"^\s*op$", re.MULTILINE)
FALSE_NET = re.compile(r"^false operating point (?:at VCM \S+ V )?with (\S+) at (\S+) V "
                       r"outside (\S+) V to (\S+) V$", re.MULTILINE)
FORCED    = CASES / "forced.spice"
OVER_V    = 1.0
MARGIN_V  = 0.1
NEAR_V    = 0.001


def block_nets(path=NETLIST):
    """Ports and inner nets of the subcircuit opamp, read from its element lines."""
    return edits.block_nets(path, opamp.CELL, opamp.PORTS)


def bench_nets(text, netlist=NETLIST):
    """The set nets list of a bench and the nets it should name."""
    found = NETS_LINE.findall(text)
    assert len(found) == 1, found
    instance = re.search(r"^XDUT (.+) opamp$", text, re.MULTILINE)
    assert instance, "no XDUT line"
    ports, inner = block_nets(netlist)
    nodes = dict(zip(ports, instance.group(1).split()))
    assert nodes["VSS"] == "0", nodes
    wanted = {node.lower() for port, node in nodes.items() if port != "VSS"}
    wanted |= {f"xdut.{net.lower()}" for net in inner}
    return found[0].split(), wanted


def test_block_nets_read_from_netlist(tmp_path):
    ports, inner = block_nets()
    assert {"DA", "X1", "TAIL", "CZ"} <= set(inner)
    assert not set(inner) & set(ports)

    garbled = tmp_path / "opamp.spice"
    garbled.write_text(NETLIST.read_text().replace(f".ends {opamp.CELL}", ""))
    with pytest.raises(AssertionError, match="no subcircuit"):
        block_nets(garbled)
    garbled.write_text(NETLIST.read_text().replace("XCC_1 ", "CCC_1 ", 1))
    with pytest.raises(AssertionError, match="CCC_1"):
        block_nets(garbled)


@pytest.mark.parametrize("bench", list(GUARDED))
def test_bench_names_every_net(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    named, wanted = bench_nets(text)
    assert len(named) == len(set(named)), named
    assert set(named) == wanted, (sorted(set(named) - wanted), sorted(wanted - set(named)))
    assert len(NET_LOOP.findall(text)) == len(OP_LINE.findall(text)) > 0


def test_new_inner_net_fails_the_list(tmp_path):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(NETLIST.read_text().replace("XCC_1 CZ OUT", "XCC_1 CC1 OUT", 1))
    named, wanted = bench_nets((BENCHES / "supply.sp").read_text(), netlist)
    assert wanted - set(named) == {"xdut.cc1"}


# ---------------------------------------------------------------------------
# Trim code and starts inside the rppd chains
# ---------------------------------------------------------------------------
# Each bench and case drives the record's code, every TRIM pin from VDD or
# ground through a 0 V source, and starts every net inside an rppd chain,
# because a net left out meets a singular matrix on the first Newton step.

TRIM_LINE = re.compile(r"^VTRIM(\d) trim(\d) (\S+) 0$", re.MULTILINE)
NODESET   = re.compile(r"^\.nodeset (.+)$", re.MULTILINE)
STARTED   = re.compile(r"v\(xdut\.(\w+)\)=")
DECKS     = [BENCHES / f"{bench}.sp" for bench in GUARDED] + \
            [CASES / f"{case}.sp" for case in ("currents", "loop_open", "offset")]


def trim_levels(text):
    """The rail behind each TRIM pin of a deck, TRIM0 first."""
    levels = {}
    for bit, pin, rail in TRIM_LINE.findall(text):
        assert bit == pin and int(bit) not in levels, (bit, pin)
        levels[int(bit)] = rail
    assert sorted(levels) == list(range(opamp.TRIM_BITS)), levels
    return [levels[bit] for bit in range(opamp.TRIM_BITS)]


def code_of(levels):
    assert set(levels) <= {"vdd", "0"}, levels
    return sum(1 << bit for bit, rail in enumerate(levels) if rail == "vdd")


def rppd_nets(path=NETLIST):
    """Inner nets of the op-amp at either end of an rppd segment."""
    ports, inner = block_nets(path)
    ends = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            ends.update(words[1:3])
    return sorted(ends & set(inner))


def started(text):
    return set(STARTED.findall(" ".join(NODESET.findall(text))))


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_deck_drives_record_code(deck):
    text = deck.read_text()
    assert code_of(trim_levels(text)) == opamp.load(RECORD).trim.code
    assert re.search(rf"^XDUT +vdd 0 .* ibias {PINS} opamp$", text, re.MULTILINE)


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_deck_starts_rppd_nets(deck):
    wanted = {net.lower() for net in rppd_nets()}
    assert {"rz1", "vp", "vn", "rd1"} <= wanted
    assert wanted - started(deck.read_text()) == set()


def test_trim_levels_read_bit_by_bit():
    assert code_of(["vdd", "0", "0", "0", "0"]) == 1
    assert code_of(["0", "0", "0", "0", "vdd"]) == 16
    text = (BENCHES / "supply.sp").read_text()
    with pytest.raises(AssertionError):
        trim_levels(text.replace("VTRIM2 trim2 0 0\n", ""))
    with pytest.raises(AssertionError):
        trim_levels(text.replace("VTRIM2 trim2 0 0", "VTRIM2 trim3 0 0"))
    with pytest.raises(AssertionError):
        code_of(["vdd", "0", "0", "0", "inp"])


def test_new_rppd_net_fails_the_start(tmp_path):
    netlist = tmp_path / "opamp.spice"
    text = NETLIST.read_text()
    last = re.search(r"^XTRD_(\d+) (\S+) VN (.*)$", text, re.MULTILINE)
    count = int(last.group(1))
    netlist.write_text(text.replace(last.group(0),
                                    f"XTRD_{count} {last.group(2)} RD{count} {last.group(3)}\n"
                                    f"XTRD_{count + 1} RD{count} VN {last.group(3)}"))
    missing = {net.lower() for net in rppd_nets(netlist)} - started((BENCHES / "loop.sp").read_text())
    assert missing == {f"rd{count}"}


def wrapped(tmp_path, case, net, cut, values, name):
    """The op-amp as the wrapper case around its core, net cut from the core or joined to it."""
    _, inner = block_nets()
    assert net in inner, net
    core_nets = [f"{each}_CORE" if cut and each == net else each for each in inner]
    core = NETLIST.read_text()
    header = f".subckt {opamp.CELL} {' '.join(opamp.PORTS)}"
    assert core.count(header) == 1 and core.count(f".ends {opamp.CELL}") == 1
    core = core.replace(header, f".subckt opamp_core {' '.join(opamp.PORTS + inner)}")
    core = core.replace(f".ends {opamp.CELL}", ".ends opamp_core")
    wrapper = case.read_text()
    for key, value in dict(values, core_nets=" ".join(core_nets), net=net).items():
        assert wrapper.count("{" + key + "}") == 1, key
        wrapper = wrapper.replace("{" + key + "}", value)
    assert not re.search(r"\{\w+\}", wrapper), wrapper
    path = tmp_path / name
    path.write_text(core + "\n" + wrapper)
    return path


def forced(tmp_path, net, rail, offset, name="forced.spice"):
    """The op-amp with one inner net held offset volts from a rail, its core under it."""
    return wrapped(tmp_path, FORCED, net, True, {"rail": rail, "offset": f"{offset:g}"}, name)


def false_nets(result):
    return [(net, float(volts), float(low), float(high))
            for net, volts, low, high in FALSE_NET.findall(result.log.read_text(errors="replace"))]


@pytest.mark.parametrize("bench", list(GUARDED))
def test_forced_net_prints_nothing(tmp_path, bench):
    netlist = forced(tmp_path, "X1", "VDD", OVER_V)
    result = spice.run(*job(tmp_path, "run", BENCHES / f"{bench}.sp", netlist))
    assert result.values == {}

    log = result.log.read_text(errors="replace")
    assert FALSE_OUT.findall(log) == []
    found = false_nets(result)
    assert len(found) == 1, found
    net, volts, low, high = found[0]
    assert net == "xdut.x1"
    assert volts == pytest.approx(TT.vdd + OVER_V, abs=NEAR_V)
    assert (low, high) == pytest.approx((-MARGIN_V, TT.vdd + MARGIN_V), abs=NEAR_V)


def test_every_inner_net_is_checked(tmp_path):
    _, inner = block_nets()
    jobs = [job(tmp_path, net, BENCHES / "supply.sp",
                forced(tmp_path, net, "VSS", -OVER_V, f"{net}.spice")) for net in inner]
    for net, result in zip(inner, spice.run_many(jobs)):
        assert result.values == {}, net
        found = [(name, volts) for name, volts, _, _ in false_nets(result)]
        assert found == [(f"xdut.{net.lower()}", pytest.approx(-OVER_V, abs=NEAR_V))], net


# Each rail's bound is 0.1 V outside it, and a forced net 1 mV inside the
# bound leaves the bench printing while 1 mV past it prints nothing.

BOUNDS = [("VDD", 0.099, True), ("VDD", 0.101, False), ("VSS", -0.099, True), ("VSS", -0.101, False)]


@pytest.mark.parametrize("bench", list(GUARDED))
def test_rail_bounds(tmp_path, bench):
    jobs = [job(tmp_path, f"run_{index}", BENCHES / f"{bench}.sp",
                forced(tmp_path, "X1", rail, offset, f"forced_{index}.spice"))
            for index, (rail, offset, _) in enumerate(BOUNDS)]
    count = 2 if bench == "loop_cm" else 1
    for (rail, offset, prints), result in zip(BOUNDS, spice.run_many(jobs)):
        if prints:
            figures = result.every
            assert all(len(figures.get(name, [])) == count for name in GUARDED[bench]), \
                (rail, offset, figures)
            assert false_nets(result) == [], (rail, offset)
        else:
            assert result.values == {}, (rail, offset)
            assert [found[0] for found in false_nets(result)] == ["xdut.x1"], (rail, offset)


@pytest.mark.parametrize("bench", list(GUARDED))
def test_missing_net_fails(tmp_path, bench):
    source = BENCHES / f"{bench}.sp"
    line = NETS_LINE.search(source.read_text()).group(0)
    path = copied(tmp_path, source, [(line, line.replace(" )", " xdut.nonet )"))])

    folder = tmp_path / "run"
    with pytest.raises(SpiceError, match="xdut.nonet"):
        spice.run(*job(tmp_path, "run", path))
    log = (folder / "deck.log").read_text(errors="replace")
    assert not any(spice.VALUE.match(line) for line in log.splitlines())


@pytest.mark.parametrize("bench", list(GUARDED))
def test_nan_net_prints_nothing(tmp_path, bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    path = tmp_path / f"{bench}.sp"
    path.write_text(text.replace("let net_v = v($net)", "let net_v = v($net) + 1e308 * 10 - 1e308 * 10"))
    assert path.read_text() != text

    result = spice.run(*job(tmp_path, "run", path))
    assert result.values == {}
    assert "with vdd at -NAN V" in result.log.read_text(errors="replace")
