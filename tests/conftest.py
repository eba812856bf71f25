# ------------------------------------------------------------------------------
# conftest.py: shared helpers of the test suite
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NGSPICE_TIMEOUT = 120  # s, a test deck takes well under a second
SP_FILES = ("sp_p1_log.dat", "sp_p2_log.dat", "sp_p1_lin.dat", "sp_p2_lin.dat")


def run_deck(deck, folder):
    """Run tests/cases/<deck> with `ngspice -b` in folder; fail the test if it fails."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the rfmeas suite needs it and never skips")
    result = subprocess.run([exe, "-b", str(CASES / deck)], cwd=folder, capture_output=True,
                            text=True, timeout=NGSPICE_TIMEOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck} ({result.returncode}):\n{result.stdout[-2000:]}"
                    f"\n{result.stderr[-2000:]}")
    return Path(folder)


@pytest.fixture(scope="session")
def deck_run(tmp_path_factory):
    """deck_run(name) -> the folder holding what tests/cases/<name> wrote (run once)."""
    done = {}

    def get(deck):
        if deck not in done:
            done[deck] = run_deck(deck, tmp_path_factory.mktemp(deck.removesuffix(".sp")))
        return done[deck]

    return get


@pytest.fixture
def run_folder(tmp_path, deck_run):
    """run_folder(*decks) -> tmp_path holding copies of every file the decks wrote."""

    def make(*decks):
        for deck in decks:
            for path in deck_run(deck).iterdir():
                shutil.copy(path, tmp_path / path.name)
        return tmp_path

    return make


def run_cli(*args, env=None):
    """Run `python3 -m rfmeas ARGS` from the project root as signoff does.

    Returns (exit status, stdout). env adds to the environment (SIGNOFF_DIR, SIGNOFF_VDD).
    """
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update(env or {})
    result = subprocess.run([sys.executable, "-m", "rfmeas", *map(str, args)], cwd=ROOT,
                            env=full, capture_output=True, text=True, timeout=60,
                            stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout


def parse_figures(stdout):
    """{name: float} from `name = number` lines."""
    figures = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return figures
