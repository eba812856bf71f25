# ------------------------------------------------------------------------------
# test_touchstone.py: tests of the Touchstone writer
# ------------------------------------------------------------------------------
"""An sp run's two-port through a Touchstone file and back, and the runs it refuses."""

import numpy as np
import pytest
import skrf

from conftest import SP_FILES
from rfmeas.cli import main
from rfmeas.touchstone import merge, read_run

LOG_POINTS = 116  # 0.1-20 GHz at 50 points a decade
LIN_POINTS = 69   # 3.1-4.8 GHz every 25 MHz


def two_port(freq, value):
    """A network of constant S on the given grid."""
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                        s=np.full((len(freq), 2, 2), value, dtype=complex), z0=50)


def test_through_round_trips(run_folder, capsys):
    folder = run_folder("through.sp")
    out = folder / "through.s2p"
    assert main(["touchstone", str(folder), str(out), "--corner", "tt",
                 "--command", "make touchstone"]) == 0
    assert capsys.readouterr().out.startswith(f"wrote {out}: {LOG_POINTS + LIN_POINTS} points")

    net = skrf.Network(str(out))
    assert net.f.size == LOG_POINTS + LIN_POINTS
    assert np.all(np.diff(net.f) > 0)
    assert net.f[0] == pytest.approx(0.1e9) and net.f[-1] == pytest.approx(20e9)
    np.testing.assert_array_equal(net.z0, 50)
    np.testing.assert_allclose(net.s, read_run(folder).s, atol=1e-12)
    np.testing.assert_allclose(net.s[:, 1, 0], 1.0, atol=1e-9)
    np.testing.assert_allclose(net.s[:, 0, 0], 0.0, atol=1e-9)
    for words in ("corner tt", "extracted snare_core", "supply lead", "make touchstone"):
        assert words in net.comments


def test_merge_keeps_the_linear_point():
    lin = two_port([2e9, 3e9], 0.5)
    log = two_port([1e9, 3e9 + 0.5, 4e9], 0.25)
    net = merge(lin, log)
    np.testing.assert_array_equal(net.f, [1e9, 2e9, 3e9, 4e9])
    np.testing.assert_array_equal(net.s[:, 1, 0], [0.25, 0.5, 0.5, 0.25])


@pytest.mark.parametrize("name", SP_FILES)
def test_missing_run_file_fails(run_folder, capsys, name):
    folder = run_folder("through.sp")
    (folder / name).unlink()
    out = folder / "through.s2p"
    assert main(["touchstone", str(folder), str(out)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and "missing" in lines[0]
    assert name in lines[0]
    assert not out.exists()
