# ------------------------------------------------------------------------------
# runs.py: rows, corners and figures of a sign-off run
# ------------------------------------------------------------------------------

import csv
import math
import tomllib
from pathlib import Path

from rfmeas.errors import MeasError

TYPICAL = "tt"              # the corner of the mismatch rows
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")


def configuration(path, root="."):
    """(corner names, [[spec]] rows) of a configuration and the files it includes, in order."""
    try:
        data = tomllib.loads((Path(root) / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise MeasError(f"{path}: {exc}") from None
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = configuration(name, root)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    return corners, rows + data.get("spec", [])


def row_corners(row, corners):
    """The corners a row is judged at: its own list, the typical one for mismatch, else all."""
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [TYPICAL]
    return list(corners)


def values(path):
    """{row: [(where, value or None, netlist)]} of a run's spec/values.csv, None where no figure came."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    found = {}
    with open(path, newline="", encoding="utf-8") as handle:
        table = csv.DictReader(handle)
        if tuple(table.fieldnames or ()) != VALUE_COLUMNS:
            raise MeasError(f"{path}: columns {table.fieldnames}, not {', '.join(VALUE_COLUMNS)}")
        for line, record in enumerate(table, 2):
            text, value = record["value"] or "", None
            if text:
                try:
                    value = float(text)
                except ValueError:
                    raise MeasError(f"{path}, line {line}: value '{text}' is not a number") from None
                if not math.isfinite(value):
                    raise MeasError(f"{path}, line {line}: value '{text}' is not finite")
            found.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return found


def at_corner(where, corner):
    """True if a values.csv place is the corner or one of its samples ('tt sample 3', 'tt, sigma')."""
    return where == corner or where.startswith((corner + " ", corner + ","))


# signoff names the netlist that a configuration gives a cell "configured", and an analog
# configuration's "layout"; snare_core has its layout and capacitance in both, so each is
# the extraction
NETLIST_KINDS = {"configured": "extracted", "layout": "extracted"}


def figures_at(found, corner):
    """(figures, netlists) of one row's values.csv lines at a corner."""
    here = [(value, netlist) for where, value, netlist in found if at_corner(where, corner)]
    return ([v for v, _ in here if v is not None],
            sorted({NETLIST_KINDS.get(n, n) for _, n in here if n}))


# ---- judging ----------------------------------------------------------------------
def limit(row):
    """The row's limits as text: '>= 12', '<= -10', '>= -1 and <= 1'."""
    parts = [f"{sign} {row[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in row]
    return " and ".join(parts)


def margin(row, value):
    """How far value lies inside the row's limits; negative outside."""
    inside = [math.inf]
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    return min(inside)


def judge(row, figures):
    """(worst figure or None, 'met' or 'missed'), ' (stretch)' added for a stretch row.

    A row with no figure is missed, as signoff judges a check that could not run.
    """
    if not figures:
        worst, word = None, "missed: no figure"
    else:
        worst = min(figures, key=lambda value: margin(row, value))
        word = "met" if margin(row, worst) >= 0 else "missed"
    return worst, f"{word} (stretch)" if row.get("stretch") else word
