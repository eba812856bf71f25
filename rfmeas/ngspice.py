# ------------------------------------------------------------------------------
# ngspice.py: run one deck in batch, refuse a failed run
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from rfmeas.errors import MeasError

MINUTES = 10  # one run's time limit

# lines that void a run
ERROR = re.compile(
    r"^[ \t]*((Error|ERROR|Fatal|FATAL)\b(?![ \t]*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^[ \t]*Undefined parameter|Unable to open input file|"
    r"[Cc]ould not find (include file|a valid modelname)|unknown subckt|"
    r"^[ \t]*Too (few|many) parameters for subcircuit|no such vector|"
    r"[Nn]o such (device|parameter)|not available or has zero length")
FALLBACK = re.compile(r"(?i)transient op")


def errors(text):
    """The lines of an ngspice log that void its results, stripped, in order."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def run(folder, name, text, minutes=MINUTES):
    """Run folder/NAME.sp in batch: (log text, True if the op needed the transient fallback)."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise MeasError("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w", encoding="utf-8") as out:
            done = subprocess.run([exe, "-b", deck.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasError(f"ngspice on {deck.name} had not finished after {minutes} minutes") from None
    text = log.read_text(errors="replace")
    found = errors(text)
    if found:
        raise MeasError(f"ngspice on {deck.name}: {found[0][:200]} (see {log.name})")
    if done.returncode != 0:
        raise MeasError(f"ngspice on {deck.name} exited with {done.returncode} (see {log.name})")
    return text, bool(FALLBACK.search(text))


def environment():
    """(run folder, header, netlist, vdd or None) of a command bench, from SIGNOFF_*."""
    paths = []
    for key, is_dir in (("SIGNOFF_DIR", True), ("SIGNOFF_HEADER", False), ("SIGNOFF_NETLIST", False)):
        value = os.environ.get(key)
        if not value:
            raise MeasError(f"{key} is not set")
        path = Path(value)
        if not (path.is_dir() if is_dir else path.is_file()):
            raise MeasError(f"{key}: {value} is not a {'folder' if is_dir else 'file'}")
        paths.append(path)
    vdd = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(vdd) if vdd else None
    except ValueError:
        raise MeasError(f"SIGNOFF_VDD = '{vdd}' is not a number") from None
    return (*paths, vdd)


def fill(template, fields):
    """A deck template's text with each @NAME@ field replaced."""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(key, value)
    return text
