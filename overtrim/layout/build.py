# ============================================================================
# build.py    klayout entry: one cell from the design record to GDS
# ============================================================================
# Run as: klayout -zz -r overtrim/layout/build.py -rd design=R -rd cell=C -rd out=F

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import klayout.db as db  # noqa: E402

from overtrim import opamp, primitives, record, tia  # noqa: E402
from overtrim.layout import arrays, assembly, passives  # noqa: E402
from overtrim.layout import tia as feedback  # noqa: E402

DRAW = {
    "abba_pair":    arrays.draw,
    "mirror_array": arrays.draw,
    "cmim_array":   passives.draw_cmim,
    "rppd_array":   passives.draw_rppd,
}


def build(record_path, cell, out):
    layout = db.Layout()
    if cell == opamp.CELL:
        assembly.draw(layout, opamp.load(record_path))
    elif cell == tia.CELL:
        feedback.draw(layout, tia.load(record_path))
    else:
        plan = primitives.plan(record.load(record_path), cell)
        DRAW[plan.primitive](layout, plan)
    target = Path(out)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


def main():
    given = globals()
    missing = [name for name in ("design", "cell", "out") if not given.get(name)]
    if missing:
        sys.stderr.write(f"build: missing -rd {', '.join(missing)}\n")
        sys.exit(2)
    try:
        build(given["design"], given["cell"], given["out"])
    except (record.RecordError, assembly.LayoutError) as error:
        sys.stderr.write(f"build: {error}\n")
        sys.exit(1)


main()
