#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comp.py: gain compression at 2 dBm out, 4 GHz
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from rfmeas import MeasError, cli, netlist, ngspice, oppoint, tran, wrdata  # noqa: E402
from rfmeas.benches import check_finite  # noqa: E402

# ---- bench numbers -----------------------------------------------------------
F0             = 4e9              # Hz
R0             = 50.0             # ohm, source and load
TARGET_DBM     = 2.0              # dBm out
TOL_DB         = 0.05             # search stops within this of the target
LAST_TOL_DB    = 0.2              # the last transient still reports within this
MAX_TRANSIENTS = 4
TSTEP          = 2.5e-12          # s, 100 points a period
TSTOP          = 20e-9            # s
TSAVE          = 11e-9            # s, just before the settling window
WINDOW         = (16e-9, 20e-9)   # s, 16 whole periods for the figures
EARLY          = (12e-9, 16e-9)   # s, compared with WINDOW for settling
SETTLE_DB      = 0.1              # Pout drift between EARLY and WINDOW that draws a note
SLOPE_RANGE    = (0.1, 3.0)       # dB/dB, secant slope limits
MAX_STEP_DB    = 6.0              # largest drive change between transients
MAX_PAVAIL_DBM = 10.0             # no chain that works needs more drive
SRC_TOL_DB     = 0.01             # measured source against the drive asked for
P1DB_DB        = -1.0             # gain change at the output 1-dB compression point
P1DB_START_DB  = 4.0              # first drive, this far above the 2 dBm drive
P1DB_SLOPE     = (-1.0, -0.02)    # dB of gain change a dB of drive, secant limits
P1DB_FIRST_SLOPE = -0.2           # dB/dB, before two points give a secant
P1DB_TRANSIENTS = 8

# ---- probes (schematic names) ------------------------------------------------
# RF devices: drain, gate, source
DEVICES = {
    "M1": ("xdut.xcore.xdrv.s2", "xdut.xcore.xdrv.g1i", "0"),
    "M2": ("xdut.d2", "xdut.xcore.vcas", "xdut.xcore.xdrv.s2"),
    "M3": ("xdut.xcore.xps.c3", "xdut.xcore.g3", "0"),
    "M4": ("xdut.dout", "xdut.xcore.vcas3", "xdut.xcore.xps.c3"),
}
PAIRS = (("vds", 0, 2), ("vgd", 1, 0), ("vgs", 1, 2))
NODES = list(dict.fromkeys(node for terminals in DEVICES.values() for node in terminals
                           if node != "0"))
COLUMNS = {node: f"n{k + 1}" for k, node in enumerate(NODES)}
# vdsat: the schematic instance under DRAWN_AT or, in the flat extraction whose
# devices are renumbered, the first finger listed with these drain, gate and
# source nets (M3 between c3 and vss under g3, M4 between dout and c3 under
# vcas3); every finger of a device shares its nets and bias
SATURATION = {
    "M3": ("xps.xm3", ("xps_c3", "g3", "vss")),
    "M4": ("xps.xm4", ("dout", "vcas3", "xps_c3")),
}
NFET        = "sky130_fd_pr__nfet_01v8"
L2          = "l.xdut.xl2.l1"      # driver feed, I1
LD3         = "l.xdut.xld3.l1"     # power-stage feed, I3
DRAWN_AT    = "xdut.xcore"
CORE        = "snare_core"
POWER_STAGE = "power_stage"        # a netlist that defines it is no extraction
LEVELS      = ("ind_q10", "snare_core", "snare_band")
TEMPLATE    = Path(__file__).resolve().parent / "comp_deck.sp"
LEAD        = Path(__file__).resolve().parent / "supply_lead.spice"

P1DB_FIGURES = ("op1db_dbm", "gain_delta_db", "pin_dbm", "s21_4g_db", "pdc_mw", "vstress_v",
                "vds2_peak_v", "vds4_peak_v")
FIGURES = ("gain_delta_db", "pout_dbm", "pin_dbm", "s21_4g_db", "pdc_mw", "i3_ma",
           "vstress_v", "vds2_peak_v", "vds4_peak_v", "iref_ua", "op_vdd_v", "op_vds2_v",
           "op_vds3_v", "op_vs4_v", "op_vgs3_v", "op_vdsat3_v", "op_vdsat4_v")


# ---- search and figures ------------------------------------------------------
def node_name(node, extracted=False):
    """Name of a schematic node in the simulated netlist.

    The extraction flattens snare_core: DRAWN_AT.x.y.n becomes DRAWN_AT.x_y_n.
    """
    prefix = DRAWN_AT + "."
    if not extracted or not node.startswith(prefix):
        return node
    return prefix + node[len(prefix):].replace(".", "_")


def dbm(watts):
    if not watts > 0:
        raise MeasError(f"power {watts!r} W has no value in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def pout_dbm(v_peak):
    """Power into the load: |V|^2 / (2 R0)."""
    return dbm(abs(v_peak) ** 2 / (2.0 * R0))


def pavail_dbm(emf_peak):
    """Available power of the source: |EMF|^2 / (8 R0)."""
    return dbm(abs(emf_peak) ** 2 / (8.0 * R0))


def emf_for(pavail):
    return math.sqrt(8.0 * R0 * 1e-3 * 10.0 ** (pavail / 10.0))


def secant(history, target, slopes, first_slope):
    """Next drive in dBm from [(Pavail, y), ...] toward y = target.

    The secant of the last two points, first_slope before there are two, held
    to slopes; the step is held to MAX_STEP_DB and the drive to MAX_PAVAIL_DBM.
    """
    x1, y1 = history[-1]
    slope = first_slope
    if len(history) > 1:
        x0, y0 = history[-2]
        slope = (y1 - y0) / (x1 - x0) if x1 != x0 else first_slope
        slope = min(max(slope, slopes[0]), slopes[1])
    step = min(max((target - y1) / slope, -MAX_STEP_DB), MAX_STEP_DB)
    return min(x1 + step, MAX_PAVAIL_DBM)


def next_pavail(history):
    """Next drive from [(Pavail, Pout), ...] in dBm: a secant, slope 1 at first.

    A compressing chain flattens, and a noisy pair can even fall.
    """
    return secant(history, TARGET_DBM, SLOPE_RANGE, 1.0)


def search(measure, s21_db):
    """[(Pavail, Pout), ...] of the transients run; measure(Pavail) gives Pout.

    The last transient is reported; MeasError when it is off by more than LAST_TOL_DB.
    """
    pavail = TARGET_DBM - s21_db
    if pavail > MAX_PAVAIL_DBM:
        raise MeasError(f"S21 = {s21_db:.3f} dB: {TARGET_DBM:g} dBm out would need {pavail:.2f} dBm "
                        f"available, over the {MAX_PAVAIL_DBM:g} dBm the bench drives")
    history = [(pavail, measure(pavail))]
    while abs(history[-1][1] - TARGET_DBM) > TOL_DB and len(history) < MAX_TRANSIENTS:
        pavail = next_pavail(history)
        history.append((pavail, measure(pavail)))
    pavail, pout = history[-1]
    if abs(pout - TARGET_DBM) > LAST_TOL_DB:
        raise MeasError(
            f"the drive search did not reach {TARGET_DBM:g} dBm: {len(history)} transients, the last "
            f"at {pavail:.3f} dBm available gave {pout:.3f} dBm out ({pout - TARGET_DBM:+.3f} dB; "
            f"a chain that cannot give {TARGET_DBM:g} dBm fails the row)")
    return history


def search_compression(measure, s21_db):
    """[(Pavail, gain change), ...] up to the 1-dB compression point.

    measure(Pavail) gives the gain change in dB; a secant on it, whose slope is held
    negative, stops within TOL_DB of P1DB_DB or raises MeasError.
    """
    pavail = TARGET_DBM - s21_db + P1DB_START_DB
    history = [(pavail, measure(pavail))]
    while abs(history[-1][1] - P1DB_DB) > TOL_DB and len(history) < P1DB_TRANSIENTS:
        pavail = secant(history, P1DB_DB, P1DB_SLOPE, P1DB_FIRST_SLOPE)
        history.append((pavail, measure(pavail)))
    pavail, delta = history[-1]
    if abs(delta - P1DB_DB) > LAST_TOL_DB:
        raise MeasError(f"the compression search did not reach {P1DB_DB:g} dB: {len(history)} "
                        f"transients, the last at {pavail:.3f} dBm available gave {delta:+.3f} dB")
    return history


def peaks(t, volts):
    """{(device, pair): largest |v(a) - v(b)| in WINDOW} of DEVICES and PAIRS."""
    t = np.asarray(t, dtype=float)
    inner = (t > WINDOW[0]) & (t < WINDOW[1])
    found = {}
    for device, terminals in DEVICES.items():
        traces = [np.zeros_like(t) if node == "0" else np.asarray(volts[node], dtype=float)
                  for node in terminals]
        for pair, a, b in PAIRS:
            diff = traces[a] - traces[b]
            edges = np.interp(WINDOW, t, diff)
            found[device, pair] = float(np.max(np.abs(np.concatenate((edges, diff[inner])))))
    return found


def reduce_transient(data):
    """Figures of one transient's wrdata columns over WINDOW, and where the stress peaks."""
    t = data["time"]
    vout = tran.fundamental(t, data["vout"], F0, *WINDOW)
    vsrc = tran.fundamental(t, data["vsrc"], F0, *WINDOW)
    p_supply = tran.window_mean(t, -data["vsup"] * data["isup"], *WINDOW)
    if not p_supply > 0:
        raise MeasError(f"the supply delivers {p_supply * 1e3:.4g} mW, no DC power")
    found = peaks(t, {node: data[column] for node, column in COLUMNS.items()})
    worst = max(found, key=found.get)
    figures = {
        "pout_dbm": pout_dbm(vout),
        "pin_dbm": pavail_dbm(vsrc),
        "pdc_mw": p_supply * 1e3,
        "i3_ma": abs(tran.window_mean(t, data["i3"], *WINDOW)) * 1e3,
        "iref_ua": tran.window_mean(t, data["iref"], *WINDOW) * 1e6,
        "vstress_v": found[worst],
        "vds2_peak_v": found["M2", "vds"],
        "vds4_peak_v": found["M4", "vds"],
        "vdd_v": tran.window_mean(t, data["vsup"], *WINDOW),
    }
    return figures, " ".join(worst)


# ---- ngspice -----------------------------------------------------------------
def saturation_paths(lines, extracted):
    """{device: its MOS instance under the DUT} for SATURATION, by path or, extracted, by nets."""
    if not extracted:
        return {device: f"{DRAWN_AT}.{path}" for device, (path, _) in SATURATION.items()}
    found = {}
    for device, (_, (drain, gate, source)) in SATURATION.items():
        hits = netlist.mos_lines(lines, CORE, NFET, drain, gate, source)
        if not hits:
            raise MeasError(f"the extracted {CORE} has no {NFET} with gate {gate} between {drain} and "
                            f"{source}, a finger of {device}")
        found[device] = f"{DRAWN_AT}.{lines[hits[0]].split()[0].lower()}"
    return found


class Bench:
    """One corner's runs in the run folder, with their log comp.log."""

    def __init__(self, folder, header, netlist_path, ip_dir):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist_path).resolve()

        # schematic or flat extraction, and the levels the netlist lacks
        lines = netlist.logical_lines(self.netlist.read_text(errors="replace"))
        defined = netlist.defined(lines)
        self.extracted = CORE in defined and POWER_STAGE not in defined
        self.probes = {node: node_name(node, self.extracted) for node in NODES}
        self.saturation = saturation_paths(lines, self.extracted)
        self.levels = [Path(ip_dir).resolve() / f"{level}.spice" for level in LEVELS
                       if level not in defined]
        for path in self.levels:
            if not path.is_file():
                raise MeasError(f"{path}: missing (a level of the IP that the bench includes)")
        self.log = open(self.folder / "comp.log", "w", encoding="utf-8")

    def note(self, text, echo=False):
        self.log.write(text + "\n")
        self.log.flush()
        if echo:
            print(f"note: {text}", file=sys.stderr)

    def run(self, name, amp, control):
        deck = ngspice.fill(TEMPLATE, {
            "@HEADER@": str(self.header),
            "@NETLIST@": str(self.netlist),
            "@LEVELS@": "\n".join(f'.include "{path}"' for path in self.levels),
            "@LEAD@": str(LEAD),
            "@AMP@": f"{amp:.9g}",
            "@CONTROL@": "\n".join(control),
        })
        _, fallback = ngspice.run(self.folder, name, deck)
        if fallback:
            self.note(f"{name}.sp: the operating point converged only by ngspice's transient fallback")

    def small_signal(self):
        """S21 at 4 GHz in dB, after the operating point passes its windows.

        The stress nodes are written here too, so that a wrong node name fails before
        any transient; so is each vdsat, whose device ngspice must find.
        """
        vdsat = {f"vdsat{device[1:]}": f"@m.{path}.m{NFET}[vdsat]"
                 for device, path in self.saturation.items()}
        self.run("comp_ac", 0.0, [
            "op",
            "let iref_ua = i(vmon) * 1e6",
            f"let i1_ma = abs(i({L2})) * 1e3",
            f"let i3_ma = abs(i({LD3})) * 1e3",
            "let vdd_core = v(vdd)",
            *(f"let {name} = {vector}" for name, vector in vdsat.items()),
            "wrdata comp_op.dat iref_ua i1_ma i3_ma vdd_core " + " ".join(vdsat),
            *(f"let {COLUMNS[node]} = v({name})" for node, name in self.probes.items()),
            "wrdata comp_op_nodes.dat " + " ".join(COLUMNS.values()),
            f"ac lin 1 {F0:g} {F0:g}",
            "let s21 = 2 * v(p2)",
            "wrdata comp_ac.dat s21",
        ])
        names = ("iref_ua", "i1_ma", "i3_ma", "vdd_core", *vdsat)
        op = {name: float(column[0]) for name, column in
              wrdata.read(self.folder / "comp_op.dat", names=names).items()}
        self.note(f"operating point: I_ref {op['iref_ua']:.4g} uA, I1 {op['i1_ma']:.4g} mA, "
                  f"I3 {op['i3_ma']:.4g} mA, core vdd {op['vdd_core']:.4f} V, vdsat of "
                  + ", ".join(f"{device} ({path}) {op[f'vdsat{device[1:]}']:.4f} V"
                              for device, path in self.saturation.items()))
        nodes = wrdata.read(self.folder / "comp_op_nodes.dat", names=list(COLUMNS.values()))
        volts = {node: float(nodes[COLUMNS[node]][0]) for node in NODES}
        self.note("operating point: " + ", ".join(
            f"{self.probes[node]} {volts[node]:.4f} V" for node in NODES))
        volts["0"] = 0.0
        terminal = {device: [volts[node] for node in nodes] for device, nodes in DEVICES.items()}
        self.op = {
            "op_vdd_v": op["vdd_core"],
            "op_vds2_v": terminal["M2"][0] - terminal["M2"][2],
            "op_vds3_v": terminal["M3"][0] - terminal["M3"][2],
            "op_vs4_v": terminal["M4"][2],
            "op_vgs3_v": terminal["M3"][1] - terminal["M3"][2],
            "op_vdsat3_v": op["vdsat3"],
            "op_vdsat4_v": op["vdsat4"],
        }
        oppoint.check(op["iref_ua"], op["i1_ma"], op["i3_ma"])

        s21 = complex(wrdata.read(self.folder / "comp_ac.dat", names=("s21",))["s21"][0])
        if not abs(s21) > 0:
            raise MeasError("S21 at 4 GHz is zero: no small-signal gain")
        s21_db = 20.0 * math.log10(abs(s21))
        self.note(f"S21 at 4 GHz: {s21_db:.4f} dB, {math.degrees(np.angle(s21)):.2f} deg")
        return s21_db

    def transient(self, index, pavail):
        """Figures of transient `index` at pavail dBm available."""
        amp = emf_for(pavail)
        columns = {"vout": "v(p2)", "vsrc": "v(src)", "vsup": "v(supply)", "isup": "i(vdd)",
                   "iref": "i(vmon)", "i3": f"i({LD3})",
                   **{COLUMNS[node]: f"v({name})" for node, name in self.probes.items()}}
        self.run(f"comp_tran{index}", amp, [
            "save " + " ".join(columns.values()),
            f"tran {TSTEP:g} {TSTOP:g} {TSAVE:g} {TSTEP:g}",
            *(f"let {column} = {vector}" for column, vector in columns.items()),
            f"wrdata comp_tran{index}.dat " + " ".join(columns),
        ])
        data = wrdata.read(self.folder / f"comp_tran{index}.dat", names=("time", *columns),
                           min_rows=2)
        figures, where = reduce_transient(data)
        if abs(figures["pin_dbm"] - pavail) > SRC_TOL_DB:
            raise MeasError(f"transient {index}: the source's 4 GHz EMF gives {figures['pin_dbm']:.4f} dBm "
                            f"available, {pavail:.4f} dBm was asked for")
        drift = figures["pout_dbm"] - pout_dbm(tran.fundamental(data["time"], data["vout"], F0, *EARLY))
        if abs(drift) > SETTLE_DB:
            self.note(f"transient {index}: Pout moved {drift:+.3f} dB from 12-16 ns to 16-20 ns "
                      "(the output has not settled)", echo=True)
        self.note(f"transient {index}: amp {amp:.6g} V, Pavail {pavail:.6f} dBm, Pout "
                  f"{figures['pout_dbm']:.6f} dBm, peak stress {figures['vstress_v']:.4f} V at {where}",
                  echo=True)
        return figures


def measure(args):
    """The figures in FIGURES order, or MeasError."""
    folder, header, netlist_path, vdd = ngspice.environment()
    bench = Bench(folder, header, netlist_path, args.ip_dir)
    try:
        bench.note(f"header {header}, netlist {netlist_path}, levels "
                   + ", ".join(str(path) for path in bench.levels)
                   + (f", extracted at {DRAWN_AT}" if bench.extracted else ", schematic"))
        s21_db = bench.small_signal()
        runs = []

        def pout(pavail):
            runs.append(bench.transient(len(runs) + 1, pavail))
            return runs[-1]["pout_dbm"]

        def gain_change(pavail):
            return pout(pavail) - runs[-1]["pin_dbm"] - s21_db

        if args.p1db:
            search_compression(gain_change, s21_db)
        else:
            search(pout, s21_db)
        last = runs[-1]
        if not args.p1db and abs(last["pout_dbm"] - TARGET_DBM) > TOL_DB:
            bench.note(f"search: {len(runs)} transients, last within {LAST_TOL_DB:g} dB "
                       f"({last['pout_dbm'] - TARGET_DBM:+.3f} dB)", echo=True)
        if vdd is not None and abs(last["vdd_v"] - vdd) > 1e-3:
            raise MeasError(f"the simulated supply is {last['vdd_v']:.4f} V, SIGNOFF_VDD says {vdd:g} V")
        figures = {
            "gain_delta_db": last["pout_dbm"] - last["pin_dbm"] - s21_db,
            "s21_4g_db": s21_db,
            "op1db_dbm": last["pout_dbm"],
            **last,
            **bench.op,
        }
        return check_finite({name: figures[name]
                             for name in (P1DB_FIGURES if args.p1db else FIGURES)})
    finally:
        bench.log.close()


def join(folder, corners, out):
    """results/p1db.csv from the figure lines of `make p1db`'s corner logs."""
    rows = []
    for corner in corners:
        path = Path(folder) / f"sim_{corner}.log"
        found = re.search(rf"(?m)^p1db {re.escape(corner)}: (.*)$",
                          path.read_text(encoding="utf-8") if path.is_file() else "")
        if not found:
            raise MeasError(f"{path}: no figure line of the p1db bench at {corner}")
        figures = dict(item.split("=", 1) for item in found.group(1).split(", "))
        missing = [name for name in P1DB_FIGURES if name not in figures]
        if missing:
            raise MeasError(f"{path}: no {', '.join(missing)}")
        rows.append([corner, *(figures[name] for name in P1DB_FIGURES)])
    with open(out, "w", newline="", encoding="utf-8") as table:
        table.write("# p1db.csv: generated by `make p1db` (benches/comp.py --p1db at each corner, "
                    "then --join)\n# The extracted core with its inductors at its output 1-dB "
                    "compression point, 4 GHz.\n")
        writer = csv.writer(table, lineterminator="\n")
        writer.writerow(["corner", *P1DB_FIGURES])
        writer.writerows(rows)
    return len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain compression at 2 dBm out, 4 GHz")
    parser.add_argument("--ip-dir", default="ip",
                        help="folder of ind_q10.spice, snare_core.spice, snare_band.spice (default ip)")
    parser.add_argument("--p1db", action="store_true",
                        help="drive to the output 1-dB compression point instead of 2 dBm out")
    parser.add_argument("--join", nargs=2, metavar=("DIR", "OUT"),
                        help="write OUT from make p1db's corner logs in DIR, then stop")
    parser.add_argument("--corners", default="tt ss_cold ss_hot ff_cold ff_hot",
                        help="the corners that --join reads, in order")
    args = parser.parse_args(argv)
    if args.join:
        try:
            print(f"{args.join[1]}: {join(*args.join[:1], args.corners.split(), args.join[1])} corners")
        except MeasError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    return cli.report(lambda: measure(args), P1DB_FIGURES if args.p1db else FIGURES)


if __name__ == "__main__":
    sys.exit(main())
