# ============================================================================
# __init__.py    record and command line shared by the own checks
# ============================================================================

import argparse
import sys

from overtrim import extract, opamp, record, tia

# Each block's design, with its cell and the words an error names its record by
BLOCKS = {opamp.Design: (opamp.CELL, "an op-amp record"), tia.Design: (tia.CELL, "a TIA record")}


def load(path):
    """A primitives record as its table of cells, or an op-amp or TIA record as its design.

    A record holding an [opamp] or a [tia] table is that block's, and is
    read and checked as such, so the record alone decides which checks run.
    """
    cells = record.load(path)
    if opamp.CELL in cells:
        return opamp.load(path)
    if tia.CELL in cells:
        return tia.load(path)
    return cells


def main(argv, program, description, check, unreadable):
    """Run check(design, path) on every input and return the exit status.

    check returns (passed, lines). Result lines go to stdout and an input
    that can't be read goes to stderr as "error ...", so exit 2 outranks a
    failure's exit 1 and a catch is never read off an error line.
    """
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    parser.add_argument("record")
    parser.add_argument("inputs", nargs="+", metavar="input")
    options = parser.parse_args(argv)
    try:
        design = load(options.record)
    except record.RecordError as error:
        print(f"error {error}", file=sys.stderr)
        return 2

    return _each(options.inputs, lambda path: check(design, path), unreadable)


def main_layouts(argv, program, description, check, unreadable):
    """Run check(path) on every layout given, with the statuses of main; no record is read."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    parser.add_argument("inputs", nargs="+", metavar="gds")
    options = parser.parse_args(argv)
    return _each(options.inputs, check, unreadable)


def _each(inputs, check, unreadable):
    status = 0
    for path in inputs:
        try:
            passed, lines = check(path)
        except unreadable as error:
            print(f"error {error}", file=sys.stderr)
            status = 2
            continue
        for line in lines:
            print(line)
        if not passed and status == 0:
            status = 1
    return status


def read_top(path, error):
    """The layout of a GDS and its one top cell, which holds shapes; error(text) is raised otherwise."""
    layout = extract.read_gds(path, error)
    tops = layout.top_cells()
    if not tops:
        raise error(f"{path}: layout holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise error(f"{path}: {len(tops)} top cells ({names}), one expected")
    top = tops[0]
    if top.bbox().empty():
        raise error(f"{path}: layout holds no shapes (top cell {top.name})")
    return layout, top
