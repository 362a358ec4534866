# ============================================================================
# record.py    design record reader
# ============================================================================

import argparse
import sys
import tomllib
from pathlib import Path


class RecordError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: design record not found")
    try:
        with path.open("rb") as handle:
            record = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not a readable design record ({error})") from None
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not a readable design record ({error})") from None
    for name, entry in record.items():
        if not isinstance(entry, dict):
            raise RecordError(f"{path}: '{name}' is not a table of sizes")
    return record


def cell_entry(record, cell, path="design record"):
    if cell not in record:
        known = ", ".join(sorted(record)) or "none"
        raise RecordError(f"{path}: no cell '{cell}' (cells: {known})")
    return record[cell]


def write_file(folder, name, text):
    """text written to folder/name, the folder made first with its parents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    target.write_text(text)
    return target


def writer_arguments(description, argv, *options):
    """A writer's arguments: the record, --out (cells by default) and each of options,
    given as the (names, keywords) of argparse's add_argument."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("record")
    parser.add_argument("--out", default="cells")
    for names, keywords in options:
        parser.add_argument(*names, **keywords)
    return parser.parse_args(argv)


def command(name, action, folder):
    """Exit status of a writer's command line: 0 once action() has returned the paths it
    wrote, printed a line each, and 1 after one line on stderr for a bad record or folder."""
    try:
        for path in action():
            print(path)
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{name}: {error.filename or folder}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0
