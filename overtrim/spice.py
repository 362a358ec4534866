# ============================================================================
# spice.py    batch ngspice runs through spicelib
# ============================================================================

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT      = "ihp-sg13g2"
SEED     = 20261225
TIMEOUT  = 600
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE    = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
PROBLEMS = re.compile(
    r"^\s*(error|fatal)\b|\berror:|singular matrix|timestep too small|no convergence|"
    r"gmin stepping failed|source stepping failed|simulation\(s\) aborted|"
    r"doanalyses:|can't find|could not find|no such vector|is not a known|"
    r"is not available|has zero length|unknown subckt|unknown model|"
    r"is not a valid .* line|no such command",
    re.IGNORECASE)
CONTROL  = re.compile(r"^\.control[ \t]*\r?\n", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


class KitError(SpiceError):
    pass


# ---------------------------------------------------------------------------
# Kit and corners
# ---------------------------------------------------------------------------
def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_folder(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported: the models are those of {KIT}")
    folder = pdk_root() / kit / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise KitError(f"kit '{kit}' has no ngspice set-up at {folder}")
    return folder


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"

    def at(self, **changes):
        values = dict(self.__dict__, **changes)
        return Corner(**values)

    def libs(self):
        if self.process not in ("tt", "ss", "ff"):
            raise SpiceError(f"corner {self.name}: no transistor section mos_{self.process}")
        for passive in (self.res, self.cap):
            if passive not in ("typ", "bcs", "wcs"):
                raise SpiceError(f"corner {self.name}: no passive section '{passive}'")
        return [f".lib cornerMOShv.lib mos_{self.process}",
                f".lib cornerRES.lib res_{self.res}",
                f".lib cornerCAP.lib cap_{self.cap}"]


CORNERS = {
    "tt":     Corner("tt",     "tt", 3.3, 27,  "typ", "typ"),
    "ss":     Corner("ss",     "ss", 3.0, 125, "wcs", "wcs"),
    "ff":     Corner("ff",     "ff", 3.6, -40, "bcs", "bcs"),
    "ss_bcs": Corner("ss_bcs", "ss", 3.0, 125, "bcs", "bcs"),
    "ff_wcs": Corner("ff_wcs", "ff", 3.6, -40, "wcs", "wcs"),
}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def deck(title, body, corner, includes=(), seed=SEED):
    """A whole deck: title, corner sections, temperature, includes and body."""
    lines = [f"* {title}"]
    lines += corner.libs()
    lines += [f".temp {corner.temp:g}", f".option seed={seed}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    text = body.replace("{vdd}", f"{corner.vdd:g}")
    return "\n".join(lines) + "\n\n" + text.rstrip() + "\n.end\n"


def bench(path, corner, includes=(), seed=SEED, values=None):
    """A bench deck of benches/ set up as signoff sets it: {name} filled in."""
    text = Path(path).read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    for name, value in (values or {}).items():
        body = body.replace("{" + name + "}", f"{value:g}")
    left = re.findall(r"\{(\w+)\}", body.replace("{vdd}", ""))
    if left:
        raise SpiceError(f"{path}: no value for {', '.join(sorted(set(left)))}")
    return deck(title.lstrip("* "), body, corner, includes, seed)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass
class Result:
    folder: Path
    deck:   Path
    log:    Path
    values: dict
    every:  dict

    def __getitem__(self, name):
        if name not in self.values:
            raise SpiceError(f"{self.deck}: no figure '{name}' in {self.log}")
        return self.values[name]

    def table(self, name):
        path = self.folder / name
        if not path.is_file():
            raise SpiceError(f"{self.deck}: no output file {name} (log {self.log})")
        return path


def _simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # spicelib's default ngbehavior takes .lib the LTspice way, which breaks
    # the kit's corner files, so ngspice runs in its own mode.
    class Ngspice(NGspiceSimulator):
        _compatibility_mode = None

    return Ngspice


def environment():
    """PDK and thread settings for every ngspice run, set once for the process."""
    os.environ["PDK_ROOT"] = str(pdk_root())
    os.environ["PDK"] = KIT
    os.environ["OMP_NUM_THREADS"] = "1"


def run(text, folder, name="deck", timeout=TIMEOUT, kit=KIT):
    """Run one deck in its own folder; figures printed as 'name = number' are returned."""
    setup = kit_folder(kit)
    environment()
    folder = Path(folder)

    # only an earlier run's folder, or an empty one, is cleared
    if folder.exists():
        if any(folder.iterdir()) and not (folder / ".spiceinit").is_file():
            raise SpiceError(f"{folder} holds files but no .spiceinit, so it is not a run folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(setup / ".spiceinit", folder / ".spiceinit")
    text = CONTROL.sub(lambda match: match.group(0) + "set num_threads=1\n", text, count=1)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = path.with_suffix(".log")
    try:
        code = _simulator().run(path.name, cwd=folder, timeout=timeout,
                                    stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not end within {timeout} s (log {log})") from None
    if not log.is_file():
        raise SpiceError(f"{path}: ngspice wrote no log (exit {code})")
    output = log.read_text(errors="replace")
    problems = [line.strip() for line in output.splitlines() if PROBLEMS.search(line)]
    if code != 0 or problems:
        detail = problems[0] if problems else f"exit {code}"
        raise SpiceError(f"{path}: {detail} (log {log})")
    values, every = read_values(output)
    return Result(folder, path, log, values, every)


def read_values(output):
    """Figures printed as 'name = number': the last value of each name, and every value in order."""
    values, every = {}, {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            values[name] = value
            every.setdefault(name, []).append(value)
    return values, every


def workers(count):
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(cores, count))


def run_many(jobs, timeout=TIMEOUT):
    """Run (text, folder) jobs in a pool of one ngspice per core, in order."""
    jobs = list(jobs)
    if not jobs:
        return []
    folders = [Path(folder).resolve() for _, folder in jobs]
    shared = sorted({str(folder) for folder in folders if folders.count(folder) > 1})
    if shared:
        raise SpiceError(f"two runs would share the folder {shared[0]}")
    with ThreadPoolExecutor(max_workers=workers(len(jobs))) as pool:
        futures = [pool.submit(run, text, folder, timeout=timeout) for text, folder in jobs]
        return [future.result() for future in futures]
