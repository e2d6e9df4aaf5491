"""Named values that a deck printed as 'name = number'."""

import os
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s.*)?$")


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return values(path.read_text(errors="replace"))


def need(table, name):
    if name not in table:
        raise MeasureError(f"the deck printed no {name}")
    return table[name]


def main(compute):
    """Run a post script: print its figures, or fail with the reason."""
    try:
        for name, number in compute(run_folder()).items():
            print(f"{name} = {number:.6g}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
