# ============================================================================
# record.py    design record reader
# ============================================================================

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
