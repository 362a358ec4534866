# ============================================================================
# test_benches.py    bench figures against currents and hand sums
# ============================================================================

import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from overtrim import spice

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/primitives.toml"
CELLS   = ["pair_p", "mirror_n", "mirror_p", "cc_array", "rz_array"]
SAMPLES = ["tt_sample_1", "tt_sample_2"]
RECORD  = tomllib.loads((ROOT / "designs" / "primitives.toml").read_text())

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# drawn ratio of each output, reference current in uA, output current names;
# the bias mirror's ratios are the record's, M5 and M7 to M8

BENCHES = {
    "mirror":      (tuple(RECORD["mirror_p"]["ratios"][1:]), 10.0, ["i_out1_ua", "i_out2_ua"]),
    "mirror_load": ((1,),    25.0, ["i_out_ua"]),
}


def test_mirror_bench_counts_are_the_records():
    text = (ROOT / "benches" / "mirror.sp").read_text()
    drawn = [int(value) for value in re.findall(r"^let drawn\d = (\d+)$", text, re.MULTILINE)]
    assert drawn == list(BENCHES["mirror"][0]), drawn


TOLERANCE_PCT = 1e-6
FLOOR_PCT     = 0.05
CURRENT_SPAN  = 0.03


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def layouts():
    if not all((ROOT / "build" / "gds" / f"{cell}.gds").is_file() for cell in CELLS):
        result = run(["make", "all"])
        assert result.returncode == 0, result.stdout + result.stderr
    for cell in CELLS:
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), cell


def simulate(bench):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    started = time.time()
    result = run([signoff, "sim", CONFIG, bench, "--corner", "tt", "--samples", "2"])
    assert result.returncode == 0, result.stdout + result.stderr
    return started


def printed(text, names):
    """Every value printed under each name, in order."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def figures(log, started, names, twice=()):
    """Values of names printed once each, and lists of the names in twice."""
    assert log.is_file(), f"no run log at {log}"
    assert log.stat().st_mtime >= started - 1, f"{log} was not written by this run"
    found = printed(log.read_text(errors="replace"), [*names, *twice])
    missing = [name for name in [*names, *twice] if name not in found]
    assert not missing, f"{log} lacks {', '.join(missing)}"
    for name in names:
        assert len(found[name]) == 1, f"{name} printed {len(found[name])} times in {log}"
    return {name: values if name in twice else values[0] for name, values in found.items()}


# ---------------------------------------------------------------------------
# Ratio error at mismatch samples
# ---------------------------------------------------------------------------
# Sample 1 of the mirror bench lands near 0.01 %, where a swapped ratio sense
# differs by less than the tolerance, so every sample is checked and the
# largest error must clear the floor. ratio_error_pct is printed once for
# each output, in the order of the outputs.

@pytest.mark.parametrize("bench", list(BENCHES))
def test_ratio_error_from_currents(layouts, bench):
    drawn, reference, outputs = BENCHES[bench]
    started = simulate(bench)
    runs = ROOT / "build" / "signoff" / f"primitives.sim.{bench}" / "spec" / bench

    errors = []
    for sample in SAMPLES:
        values = figures(runs / sample / "run.log", started, ["i_in_ua", *outputs, "ratio_pct"],
                         twice=["ratio_error_pct"])
        i_in = values["i_in_ua"]
        assert i_in == pytest.approx(reference, rel=1e-6), sample
        assert len(values["ratio_error_pct"]) == len(outputs), sample

        ratios = []
        for name, ratio, error in zip(outputs, drawn, values["ratio_error_pct"]):
            assert values[name] == pytest.approx(ratio * reference, rel=CURRENT_SPAN), sample
            ratios.append(100 * values[name] / (ratio * i_in))
            assert abs(error - abs(ratios[-1] - 100)) <= TOLERANCE_PCT, (sample, name)
            errors.append(error)

        worst = max(ratios, key=lambda value: abs(value - 100))
        assert abs(values["ratio_pct"] - worst) <= TOLERANCE_PCT, sample

    assert max(errors) >= FLOOR_PCT, errors


# ---------------------------------------------------------------------------
# Printing of the mirror bench
# ---------------------------------------------------------------------------
# The bench's own control block is run on a stand-in mirror_p of current
# sources, so each output's error is set here. ratio_pct must take the
# output further from its drawn ratio, whichever output that is.

STAND_IN = """
.subckt mirror_p D0 D1 D2 VDD
RD0 VDD D0 100k
ID1 VDD D1 {one}
ID2 VDD D2 {two}
.ends mirror_p
"""


def stand_in_run(tmp_path, first_pct, second_pct):
    deck = (ROOT / "benches" / "mirror.sp").read_text().replace("{vdd}", "3.3")
    one, two = BENCHES["mirror"][0]
    cell = STAND_IN.replace("{one}", f"{one * 10e-6 * (1 + first_pct / 100):.9g}")
    cell = cell.replace("{two}", f"{two * 10e-6 * (1 + second_pct / 100):.9g}")
    deck = deck.replace("\n.end\n", cell + "\n.end\n")
    result = spice.run(deck, tmp_path / "stand_in")
    return printed(result.log.read_text(), ["ratio_error_pct", "ratio_pct"])


@pytest.mark.parametrize("first, second, worst", [(2.0, -1.0, 102.0), (-1.0, 2.0, 102.0),
                                                  (0.5, -3.0, 97.0), (-3.0, 0.5, 97.0)])
def test_mirror_prints_every_output_and_the_worst_ratio(tmp_path, first, second, worst):
    values = stand_in_run(tmp_path, first, second)
    assert values["ratio_error_pct"] == pytest.approx([abs(first), abs(second)], abs=1e-6)
    assert values["ratio_pct"] == pytest.approx([worst], abs=1e-6)


# ---------------------------------------------------------------------------
# Passive arrays against the kit's sheet values
# ---------------------------------------------------------------------------
# cap_cmim is 1.5 fF/um2 at tt (cornerCAP), so a half of cc_array holds
# units/2 x 64 um2 x 1.5 fF/um2 before fringe and wiring (0.672 pF for 14). An rppd
# segment of 1/l um is 260 Ohm/sq x l/1.006 + 2 x 35 Ohm, 943.6 Ohm at the
# record's l of 3.38 um (cornerRES sheet, 6 nm of width growth and the
# 35 Ohm um end term of the model). A factor of 2 or a ratio taken upside
# down shows against both.

HALF_PF       = RECORD["cc_array"]["units"] / 2 * RECORD["cc_array"]["side"] ** 2 * 1.5e-3
SEGMENT_OHM   = 260 * RECORD["rz_array"]["l"] / 1.006 + 2 * 35
PASSIVE_SPAN  = 0.05
RATIO_DIGITS  = 1e-6


def test_capacitor_halves(layouts):
    started = simulate("capacitor")
    runs = ROOT / "build" / "signoff" / "primitives.sim.capacitor" / "spec" / "capacitor"
    names = ["c0_pf", "c1_pf", "c_total_pf", "ratio_pct"]
    for sample in SAMPLES:
        values = figures(runs / sample / "run.log", started, names)
        for half in ("c0_pf", "c1_pf"):
            assert values[half] == pytest.approx(HALF_PF, rel=PASSIVE_SPAN), sample
        assert values["c_total_pf"] == pytest.approx(values["c0_pf"] + values["c1_pf"], rel=RATIO_DIGITS)
        expected = 100 * values["c0_pf"] / values["c1_pf"]
        assert values["ratio_pct"] == pytest.approx(expected, rel=RATIO_DIGITS), sample


def test_resistor_segments(layouts):
    started = simulate("resistor")
    runs = ROOT / "build" / "signoff" / "primitives.sim.resistor" / "spec" / "resistor"
    names = ["r0_ohm", "r1_ohm", "r_total_ohm", "ratio_pct"]
    ratios = []
    for sample in SAMPLES:
        values = figures(runs / sample / "run.log", started, names)
        for segment in ("r0_ohm", "r1_ohm"):
            assert values[segment] == pytest.approx(SEGMENT_OHM, rel=PASSIVE_SPAN), sample
        expected = 100 * values["r0_ohm"] / values["r1_ohm"]
        assert values["ratio_pct"] == pytest.approx(expected, rel=RATIO_DIGITS), sample
        ratios.append(values["ratio_pct"])

    # Both samples sitting on 100 % would hide a ratio taken upside down.
    assert max(abs(ratio - 100) for ratio in ratios) > 0.05, ratios
