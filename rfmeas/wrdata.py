# ------------------------------------------------------------------------------
# wrdata.py: reader of ngspice wrdata files
# ------------------------------------------------------------------------------

import math
import os
import re

import numpy as np

from rfmeas.errors import MeasError

# ngspice's %e or a plain decimal; float() would also take nan, inf and 1_0
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _is_number(token):
    """True for a plain decimal number."""
    return _NUMBER.fullmatch(token) is not None


def _columns(names, path):
    """[(name, first column, is complex)]; a name written twice in a row is complex."""
    vectors = []
    seen = set()
    k = 0
    while k < len(names):
        name = names[k]
        if name in seen:
            raise MeasError(f"{path}: vector '{name}' appears twice in the header, not as a pair")
        seen.add(name)
        pair = k > 0 and k + 1 < len(names) and names[k + 1] == name
        vectors.append((name, k, pair))
        k += 2 if pair else 1
    return vectors


def read(path, names=None, min_rows=1):
    """{name: array} of a file written with wr_singlescale and wr_vecnames.

    Any doubt about the file is a MeasError: ngspice ends every line with a newline
    and writes a finite number in every column, and its scale rises strictly.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasError(f"{path}: missing (the simulation wrote no file)") from None
    except OSError as exc:
        raise MeasError(f"{path}: cannot be read ({exc.strerror})") from None

    if not text.strip():
        raise MeasError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: truncated (the last line has no end of line)")

    lines = [(n + 1, line.split()) for n, line in enumerate(text.splitlines())]
    lines = [(n, tokens) for n, tokens in lines if tokens]
    header_no, header = lines[0]
    if all(_is_number(tok) for tok in header):
        raise MeasError(f"{path}: no header of vector names on line {header_no}")
    rows = lines[1:]
    if not rows:
        raise MeasError(f"{path}: header without numbers below it")

    width = len(header)
    data = np.empty((len(rows), width))
    for r, (n, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise MeasError(
                f"{path}: truncated, line {n} has {len(tokens)} columns, the header {width}")
        for c, tok in enumerate(tokens):
            if not _is_number(tok):
                raise MeasError(
                    f"{path}: garbled, line {n} column {c + 1}: '{tok[:20]}' is not a number")
            value = float(tok)
            if not math.isfinite(value):
                raise MeasError(f"{path}: line {n} column {c + 1}: '{tok[:20]}' is not finite")
            data[r, c] = value

    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    scale = data[:, 0]
    falls = np.flatnonzero(np.diff(scale) <= 0)
    if falls.size:
        n = rows[falls[0] + 1][0]
        raise MeasError(f"{path}: scale '{header[0]}' does not rise strictly at line {n}")

    out = {}
    for name, col, pair in _columns(header, path):
        out[name] = data[:, col] + 1j * data[:, col + 1] if pair else data[:, col].copy()
    for name in names or ():
        if name not in out:
            raise MeasError(f"{path}: no vector '{name}' (has {', '.join(out)})")
    return out
