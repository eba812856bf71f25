# ------------------------------------------------------------------------------
# touchstone.py: Touchstone file of an sp bench run
# ------------------------------------------------------------------------------
"""The sp bench's two sweeps merged into one two-port, written as a Touchstone file.

The log sweep (0.1-20 GHz, 50 points a decade) and the linear band sweep (3.1-4.8 GHz
every 25 MHz) go into one rising grid; where both hold a point within 1 Hz, the linear
sweep's is kept. The file is Touchstone 1.0, S in real and imaginary parts,
frequency in Hz, reference 50 ohm.
"""

import os

import numpy as np
import skrf

from rfmeas import sparams, wrdata
from rfmeas.benches import SP_LIN, SP_LIN_MIN_ROWS, SP_LOG, SP_PORTS
from rfmeas.errors import MeasError

NETLIST = ("extracted snare_core (Magic, with capacitance), the five inductors "
           "(ind_q10, Q = 10 at 4 GHz) and the supply lead")


def merge(first, second):
    """One network on the rising union of both grids; first's point wins a duplicate."""
    distance = np.abs(second.f[:, None] - first.f[None, :]).min(axis=1)
    extra = distance > sparams.FREQ_ATOL
    freq = np.concatenate([first.f, second.f[extra]])
    s = np.concatenate([first.s, second.s[extra]])
    order = np.argsort(freq)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq[order], unit="hz"),
                        s=s[order], z0=sparams.Z0)


def read_run(folder):
    """The merged two-port of an sp run folder; MeasError for a missing or bad file."""
    def sweep(names, min_rows):
        runs = (wrdata.read(os.path.join(folder, n), names=SP_PORTS, min_rows=min_rows)
                for n in names)
        return sparams.network(*runs)

    return merge(sweep(SP_LIN, SP_LIN_MIN_ROWS), sweep(SP_LOG, 1))


def comments(corner, command=None):
    """The comment lines of the file: corner, netlist, ports, grid and the command."""
    lines = [
        f" snare-band S-parameters, corner {corner}",
        f" netlist: {NETLIST}",
        " ports: 1 rfin, 2 rfout, both 50 ohm",
        " grid: 0.1-20 GHz at 50 points a decade, with 3.1-4.8 GHz every 25 MHz",
    ]
    if command:
        lines.append(f" simulated by: {command}")
    return "\n".join(lines)


def write(network, path, text):
    """Write network to path (.s2p) with text as its comment lines; MeasError on a fault.

    A file left half-written by a failed write is removed.
    """
    path = os.fspath(path)
    if not path.endswith(".s2p"):
        raise MeasError(f"{path}: a two-port file must end in .s2p")

    # skrf puts one '!' before each comment line, then its own "Created with skrf" line
    network.comments = text
    try:
        network.write_touchstone(filename=path, form="ri")
    except (OSError, ValueError) as exc:
        if os.path.isfile(path):
            os.remove(path)
        raise MeasError(f"{path}: not written ({exc})") from None
    return path


def convert(folder, path, corner=None, command=None):
    """The run folder's two-port written to path; returns the network written."""
    network = read_run(folder)
    corner = corner or os.path.basename(os.path.normpath(folder))
    write(network, path, comments(corner, command))
    return network
