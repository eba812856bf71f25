#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tables.py: the datasheet's tables from a sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/tables.rst from a sign-off run: the rows, and the benches' other figures."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# netlist each bench simulates
NETLIST = {
    "sp": "extracted", "comp": "extracted", "startup": "extracted", "main": "extracted",
    "loop": "extracted", "model": "model",
}

# figures beside the rows, per corner: (bench, figure, heading)
OPERATING = (
    ("sp", "iref_ua", "I_ref (uA)"), ("sp", "i1_ma", "I1 (mA)"), ("sp", "i3_ma", "I3 (mA)"),
    ("startup", "power_mw", "idle power (mW)"), ("comp", "pdc_mw", "power at 2 dBm out (mW)"),
    ("comp", "op_vdd_v", "core vdd (V)"), ("sp", "zvdd_max_ohm", "supply impedance, peak (ohm)"),
    ("loop", "ugf_mhz", "bias loop crossover (MHz)"),
)
MODEL = (
    ("model", "s21_model_db", "model S21 at 4 GHz (dB)"),
    ("model", "s21_ext_db", "extracted S21 at 4 GHz (dB)"),
    ("model", "s21_sch_less_ext_db", "schematic less extracted S21 (dB)"),
    ("model", "op1db_dbm", "OP1dB (dBm)"), ("model", "psat_dbm", "Psat (dBm)"),
    ("model", "pae_p1db_pct", "PAE at OP1dB (%)"),
)
LOGS = ("post.log", "command.log")   # a deck's post step, a command bench
PARAMETERS = "model_parameters.txt"  # the model bench's fit, NAME = VALUE a line
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# rows whose figure compares two netlists
COMPARED = {"model_s21": "model less extracted"}

# configuration, its run folder
RUNS = (("signoff/snare_band.toml", "build/signoff/snare_band/spec/values.csv"),
        ("signoff/snare_core.toml", "build/signoff/snare_core/spec/values.csv"))


def rows_of(config):
    """The [[spec]] rows of a configuration and its included limits, in file order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def values_of(path):
    """{row: [(where, value)]} of a values.csv."""
    table = {}
    with open(path, newline="", encoding="utf-8") as handle:
        for record in csv.DictReader(handle):
            if record["value"] != "":
                table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return table


def worst(row, found):
    """(where, value) of the sample furthest toward the row's limit."""
    if not found:
        return "", None
    pick = min if "min" in row else max
    return pick(found, key=lambda item: item[1])


def bench_figures(spec, bench, corner):
    """{name: value} that a bench printed at a corner of the sign-off run."""
    for log in LOGS:
        path = Path(spec) / bench / corner / log
        if path.is_file():
            found = {}
            for text in path.read_text().splitlines():
                match = FIGURE_LINE.match(text.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
            return found
    return {}


def model_parameters(path):
    """{name: value} of the model bench's fit at one corner; empty if it did not run."""
    if not path.is_file():
        return {}
    pairs = (line.split("=") for line in path.read_text().splitlines() if "=" in line)
    return {name.strip(): float(value) for name, value in pairs}


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def holds(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def status(row, values):
    if not values:
        return "not measured"
    met = all(holds(row, v) for v in values)
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def table(lines, header, body):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * w for w in widths)
    lines += [rule, "  ".join(f"{c:{w}}" for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{c:{w}}" for c, w in zip(cells, widths)).rstrip() for cells in body]
    lines += [rule, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's row tables")
    parser.add_argument("--out", default="doc/tables.rst")
    args = parser.parse_args(argv)

    corner_rows, sample_rows = [], []
    for config, path in RUNS:
        if not Path(path).is_file():
            print(f"error: {path} is missing: run `signoff run {config}` (make test) first")
            return 1
        values = values_of(path)
        for row in rows_of(config):
            bench = row["figure"].split(".")[0]
            kind = COMPARED.get(row["name"], NETLIST.get(bench, "extracted"))
            if "samples" in row:
                where, value = worst(row, values.get(row["name"], []))
                sample_rows.append([row["name"], limit(row), f"{value:.4g}" if value is not None else "",
                                    row.get("unit", ""), where, status(row, [] if value is None else [value])])
                continue
            found = dict(values.get(row["name"], []))
            cells = [f"{found[c]:.4g}" if c in found else "" for c in CORNERS]
            corner_rows.append([row["name"], limit(row), row.get("unit", ""), *cells, kind,
                                status(row, [found[c] for c in CORNERS if c in found])])

    spec = Path(RUNS[0][1]).parent
    printed = {(b, c): bench_figures(spec, b, c)
               for b in {f[0] for f in OPERATING + MODEL} for c in CORNERS}

    def figure_rows(figures):
        return [[heading, bench, *(f"{printed[bench, c][name]:.4g}" if name in printed[bench, c] else ""
                                   for c in CORNERS)] for bench, name, heading in figures]

    fitted = {c: model_parameters(spec / "model" / c / PARAMETERS) for c in CORNERS}
    names = list(next((p for p in fitted.values() if p), {}))

    lines = [".. tables.rst: generated by doc/tables.py (make datasheet) from `signoff run` on each",
             "   configuration; not edited by hand. Each table follows its marker comment.", ""]
    lines += [".. rows", ""]
    table(lines, ["row", "limit", "unit", *CORNERS, "netlist", "status"], corner_rows)
    lines += [".. mismatch", ""]
    table(lines, ["row", "limit", "worst", "unit", "where", "status"], sample_rows)
    lines += [".. operating point", ""]
    table(lines, ["figure", "bench", *CORNERS], figure_rows(OPERATING))
    lines += [".. model figures", ""]
    table(lines, ["figure", "bench", *CORNERS], figure_rows(MODEL))
    lines += [".. model parameters", ""]
    table(lines, ["parameter", *CORNERS],
          [[name, *(f"{fitted[c][name]:.4g}" if name in fitted[c] else "" for c in CORNERS)]
           for name in names])
    lines += [".. end", ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}: {len(corner_rows)} corner rows, {len(sample_rows)} mismatch rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
