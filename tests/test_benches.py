# ============================================================================
# test_benches.py    mirror bench figures against their drain currents
# ============================================================================

import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/primitives.toml"
CELLS   = ["pair_p", "mirror_n", "mirror_p"]
SAMPLES = ["tt_sample_1", "tt_sample_2"]
FIGURES = ["i_in_ua", "i_out_ua", "ratio_error_pct"]

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# drawn ratio, reference current in uA

BENCHES = {
    "mirror":      (5, 10.0),
    "mirror_load": (1, 25.0),
}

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


def figures(log, started):
    assert log.is_file(), f"no run log at {log}"
    assert log.stat().st_mtime >= started - 1, f"{log} was not written by this run"
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in FIGURES:
            assert match.group(1) not in found, f"{match.group(1)} printed twice in {log}"
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    assert not missing, f"{log} lacks {', '.join(missing)}"
    return found


# ---------------------------------------------------------------------------
# Ratio error at mismatch samples
# ---------------------------------------------------------------------------
# Sample 1 of the mirror bench lands near 0.01 %, where a swapped ratio sense
# differs by less than the tolerance, so every sample is checked and the
# largest error must clear the floor.

@pytest.mark.parametrize("bench", list(BENCHES))
def test_ratio_error_from_currents(layouts, bench):
    drawn, reference = BENCHES[bench]
    started = simulate(bench)
    runs = ROOT / "build" / "signoff" / f"primitives.sim.{bench}" / "spec" / bench

    errors = []
    for sample in SAMPLES:
        values = figures(runs / sample / "run.log", started)
        i_in, i_out = values["i_in_ua"], values["i_out_ua"]
        assert i_in == pytest.approx(reference, rel=1e-6), sample
        assert i_out == pytest.approx(drawn * reference, rel=CURRENT_SPAN), sample

        expected = abs(100 * i_out / (drawn * i_in) - 100)
        assert abs(values["ratio_error_pct"] - expected) <= TOLERANCE_PCT, sample
        errors.append(values["ratio_error_pct"])

    assert max(errors) >= FLOOR_PCT, errors
