# ------------------------------------------------------------------------------
# cli.py: command line of the benches post steps
# ------------------------------------------------------------------------------

import argparse
import os

from rfmeas import benches, touchstone
from rfmeas.errors import MeasError

FORMAT = "{name} = {value:.6g}"


def _folder(arg):
    """The run folder: the DIR argument, else $SIGNOFF_DIR."""
    folder = arg or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("no run folder: give DIR or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasError(f"run folder {folder} does not exist")
    return folder


def _vdd(arg):
    """The supply in V: --vdd, else $SIGNOFF_VDD."""
    text = arg if arg is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasError("no supply: give --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise MeasError(f"supply '{text}' is not a number") from None


def _parser():
    parser = argparse.ArgumentParser(
        prog="rfmeas", description="figures of the sp, startup, main and wake benches")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, text in (("sp", "S-parameters, group delay, mu and bias from the sp bench"),
                       ("startup", "start-up figures from the startup bench"),
                       ("main", "gain and ring-down from the main bench"),
                       ("wake", "wake-up, sleep and standby figures from the wake bench")):
        cmd = sub.add_parser(name, help=text)
        cmd.add_argument("dir", nargs="?", help="run folder (default $SIGNOFF_DIR)")
        if name == "startup":
            cmd.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")

    cmd = sub.add_parser("touchstone", help="an sp run's two-port as a Touchstone file")
    cmd.add_argument("dir", help="run folder of the sp bench")
    cmd.add_argument("out", help="file to write, ending in .s2p")
    cmd.add_argument("--corner", help="corner named in the file (default: the run folder's name)")
    cmd.add_argument("--command", dest="sim_command",
                     help="the simulation command, named in the file")
    return parser


def _touchstone(args):
    """The touchstone sub-command: one line naming the file, or one error line."""
    try:
        network = touchstone.convert(_folder(args.dir), args.out, args.corner, args.sim_command)
    except MeasError as exc:
        print(f"error: {exc}")
        return 1
    except Exception as exc:  # anything unforeseen is an error too, never a file
        print(f"error: {type(exc).__name__}: {exc}")
        return 1
    f = network.f
    print(f"wrote {args.out}: {f.size} points, {f[0] / 1e9:g}-{f[-1] / 1e9:g} GHz")
    return 0


def main(argv=None):
    """0 with the figures printed, or 1 with one error line and no figure."""
    args = _parser().parse_args(argv)
    if args.command == "touchstone":
        return _touchstone(args)
    try:
        folder = _folder(args.dir)
        if args.command == "sp":
            figures = benches.sp_figures(folder)
        elif args.command == "startup":
            figures = benches.startup_figures(folder, _vdd(args.vdd))
        elif args.command == "main":
            figures = benches.main_figures(folder)
        else:
            figures = benches.wake_figures(folder)
        benches.check_finite(figures)
    except MeasError as exc:
        print(f"error: {exc}")
        return 1
    for name, value in figures.items():
        print(FORMAT.format(name=name, value=value))
    return 0


def report(measure, names):
    """A command bench's output: measure()'s figures in names' order, or one error line."""
    try:
        figures = measure()
    except MeasError as exc:
        print(f"error: {exc}")
        return 1
    except Exception as exc:  # never a figure
        print(f"error: {type(exc).__name__}: {exc}")
        return 1
    for name in names:
        print(FORMAT.format(name=name, value=figures[name]))
    return 0
