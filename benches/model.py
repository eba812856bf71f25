#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py: block fits and the Verilog-A model
# ------------------------------------------------------------------------------
"""The model bench, and the model's sweep over the band."""

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from rfmeas import MeasError, cli, fit, ngspice, oppoint, tran, wake, wrdata  # noqa: E402
from rfmeas.band import db20, value_at  # noqa: E402

# ---- the bench's numbers --------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "snare_band.osdi"
SOURCE = ROOT / "model" / "snare_band.va"

F0 = 4e9                       # Hz, the spot frequency
R0 = 50.0                      # ohm
BLOCK_TSTEP = 2.5e-12          # s, block transients: 100 points a period
BLOCK_TSTOP = 8e-9             # s
BLOCK_WINDOW = (4e-9, 8e-9)    # s, 16 whole periods; L2 and LD3 settle in 0.1 ns
BLOCK_AC = "ac lin 200 0.1e9 20e9"  # 0.1 GHz steps, 4 GHz on the grid, the roll-off in view
RFIN_DRIVE = np.geomspace(0.02, 1.2, 12)       # V peak EMF at rfin, linear to past saturation
MODEL_PAVAIL = np.arange(-20.0, 20.5, 1.0)     # dBm available at the model's input
MODEL_TSTEP = 2e-12            # s
MODEL_TSTOP = 3e-9             # s
MODEL_WINDOW = (1e-9, 3e-9)    # s, the model's poles settle in well under 1 ns
SWEEP = np.round(np.arange(3.1, 4.85, 0.1), 1) * 1e9  # Hz, the sweep's carriers
OP1DB_MIN = 2.0                # dBm, the op1db row, marked in the sweep table

# ---- power-down runs ----------------------------------------------------------------
PD_RAMP = 1e-6                 # s, supply 0 -> vdd; the reference settles within 2 us
PD_FALL = 3e-6                 # s, pd's fall in the block run
PD_LOW = 200e-9                # s, pd low: the wake window and its settled span
PD_EDGE = 100e-12              # s
PD_TAIL = 60e-9                # s, after pd rises: the stages' sleep
PD_TSTEP = 0.25e-9             # s, no RF in the block run
MODEL_PD_FALL = 110e-9         # s, pd's fall in the model run, after the standby span
MODEL_PD_PAVAIL = -20.0        # dBm, the wake bench's tone

FIGURES = ("s21_err_db", "s21_sch_less_ext_db", "s21_model_db", "s21_ext_db",
           "fp1_ghz", "fp2_ghz", "op1db_dbm", "psat_dbm", "pae_p1db_pct",
           "wake_model_ns", "wake_block_ns", "pd_current_model_ma")

# ---- cells of the project's own -------------------------------------------------
LEAVES = ("bias_ref", "bias_mirror", "driver", "interstage", "power_stage")
INDUCTORS = ("xlg1", "xl2", "xl3", "xld3", "xlout")
BIAS_BYPASS = ("xcbg1", "xcbg3", "xcbc", "xcbc3")


def element_lines(path, names):
    """{name: line} of the named element lines of a netlist file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = line
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasError(f"{path}: no element {', '.join(missing)}")
    return found


def schematic_levels():
    """snare_core and snare_band of ip/, renamed *_schematic, built of the wired leaves."""
    text = (ROOT / "ip" / "snare_core.spice").read_text() + (ROOT / "ip" / "snare_band.spice").read_text()
    text = re.sub(r"\b(snare_core|snare_band)\b", r"\1_schematic", text)
    return re.sub(r"\b(" + "|".join(LEAVES) + r")\s*$", r"\1_wl", text, flags=re.MULTILINE)


# ---- runs -------------------------------------------------------------------------
class Bench:
    """One corner's runs in its folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.vdd = folder, vdd
        inductors = element_lines(ROOT / "ip" / "snare_band.spice", INDUCTORS)
        bypass = element_lines(ROOT / "ip" / "snare_core.spice", BIAS_BYPASS)
        self.fields = {
            "@HEADER@": str(header), "@NETLIST@": str(netlist), "@ROOT@": str(ROOT), "@AC@": BLOCK_AC,
            "@BYPASS@": "\n".join(bypass.values()),
            **{f"@{name.upper()}@": line for name, line in inductors.items()},
        }

    def run(self, name, fields=None):
        text = ngspice.fill(DECKS / f"{name}.sp", {**self.fields, **(fields or {})})
        _, fallback = ngspice.run(self.folder, name, text)
        if fallback:
            raise MeasError(f"{name}: the operating point converged only by the transient fallback")

    def blocks(self):
        """Run the two block decks; the fitted parameters."""
        drives = []
        for k, amp in enumerate(RFIN_DRIVE):
            drives += [f"alter @v1[sin] = [ 0 {amp:.6g} {F0:g} ]",
                       f"tran {BLOCK_TSTEP:g} {BLOCK_TSTOP:g} 0 {BLOCK_TSTEP:g}",
                       f"wrdata driver_tran_{k}.dat v(rfin) v(d3) i(vdd)"]
        self.run("block_driver", {"@DRIVES@": "\n".join(drives)})

        # the power stage driven with d3 as the driver gave it, harmonics and all. The
        # time origin moves to the fundamental's rising zero, so that d3 starts near its
        # mean: a start away from it would shift g3's DC through CINT for 20 ns.
        drives = []
        for k, tones in enumerate(fit.driver_harmonics(self.folder, RFIN_DRIVE.size, F0, BLOCK_WINDOW)):
            shift = np.angle(tones[0]) + math.pi / 2   # cos(wt + phi1) = sin(wt + shift)
            for h, tone in enumerate(tones, 1):
                phase = math.degrees(np.angle(tone) + math.pi / 2 - h * shift)
                drives.append(f"alter @vd3h{h}[sin] = [ 0 {abs(tone):.6g} {h * F0:g} 0 0 {phase:.4f} ]")
            drives += [f"tran {BLOCK_TSTEP:g} {BLOCK_TSTOP:g} 0 {BLOCK_TSTEP:g}",
                       f"wrdata power_tran_{k}.dat v(d3) v(rfout) i(vdd)"]
        self.run("block_power", {"@DRIVES@": "\n".join(drives)})
        blocks = fit.read_blocks(self.folder, RFIN_DRIVE.size, F0, BLOCK_WINDOW)
        oppoint.check(blocks["iref"] * 1e6, blocks["i1"] * 1e3, blocks["i3"] * 1e3)
        return fit.parameters(blocks, F0)

    def power_down(self):
        """The block run through pd's fall and rise; fit.power_down's figures."""
        fields = {"@RAMP@": f"{PD_RAMP:g}", "@WAKE@": f"{PD_FALL:g}", "@WAKE_END@": f"{PD_FALL + PD_EDGE:g}",
                  "@SLEEP@": f"{PD_FALL + PD_LOW:g}", "@SLEEP_END@": f"{PD_FALL + PD_LOW + PD_EDGE:g}",
                  "@STEP@": f"{PD_TSTEP:g}", "@STOP@": f"{PD_FALL + PD_LOW + PD_TAIL:g}"}
        self.run("block_wake", fields)
        run = wrdata.read(self.folder / "block_wake.dat", names=("time", "v(pd)", "ivdd", "i1", "i3"), min_rows=2)
        return fit.power_down(run["time"], run["v(pd)"], run["i1"] + run["i3"], -run["ivdd"], PD_RAMP)

    def chains(self):
        """S21 at F0 of the extracted chain and of the schematic chain, in dB."""
        self.run("chains", {"@SCHEMATIC@": schematic_levels()})
        names = ("iref_ext", "i1_ext", "i3_ext", "iref_sch", "i1_sch", "i3_sch")
        op = wrdata.read(self.folder / "chains_op.dat", names=names)
        for kind in ("ext", "sch"):
            oppoint.check(op[f"iref_{kind}"][0] * 1e6, op[f"i1_{kind}"][0] * 1e3, op[f"i3_{kind}"][0] * 1e3)
        ac = wrdata.read(self.folder / "chains_ac.dat", names=("frequency", "v(pe2)", "v(ps2)"))
        return (float(db20(2 * value_at(ac["frequency"], ac["v(pe2)"], F0))),
                float(db20(2 * value_at(ac["frequency"], ac["v(ps2)"], F0))))

    def model_wake(self, params):
        """The model with pd falling under the wake bench's tone: (wake in s, power-down supply in A)."""
        card = " ".join(f"{key}={value:.8g}" for key, value in params.items())
        emf = math.sqrt(8 * R0 * 1e-3 * 10 ** (MODEL_PD_PAVAIL / 10))
        fall = MODEL_PD_FALL + PD_EDGE
        fields = {"@OSDI@": str(OSDI), "@CARD@": card, "@EMF@": f"{emf:.8g}", "@F0@": f"{F0:g}",
                  "@VDD@": f"{self.vdd:g}", "@FALL@": f"{MODEL_PD_FALL:g}", "@FALL_END@": f"{fall:g}",
                  "@STEP@": f"{MODEL_TSTEP:g}", "@STOP@": f"{fall + wake.WAKE_WINDOW + 1e-9:g}"}
        ngspice.run(self.folder, "model_wake", ngspice.fill(DECKS / "model_wake.sp", fields))
        run = wrdata.read(self.folder / "model_wake.dat", names=("time", "v(out)", "v(pd)", "i(vdd)"), min_rows=2)
        t = run["time"]
        t_fall, _, _ = fit.pd_edges(t, run["v(pd)"], 0.0)
        standby = -tran.window_mean(t, run["i(vdd)"], t_fall - wake.STANDBY_SPAN, t_fall)
        return wake.wake_time(t, run["v(out)"], t_fall, t_fall + wake.WAKE_WINDOW), standby

    def model(self, params, f0, name="model"):
        """Drive the model at f0 over MODEL_PAVAIL; (S21 at f0 in dB, compression figures)."""
        card = " ".join(f"{key}={value:.8g}" for key, value in params.items())
        copies, vectors = [], []
        for k, pavail in enumerate(MODEL_PAVAIL):
            emf = math.sqrt(8 * R0 * 1e-3 * 10 ** (pavail / 10))
            ac = " ac 1" if k == 0 else ""
            copies += [f"vs{k} src{k} 0 dc 0{ac} sin(0 {emf:.8g} {f0:.8g})",
                       f"rs{k} src{k} in{k} {R0:g}",
                       f"n{k} in{k} out{k} vdd{k} 0 0 pa {card}",
                       f"rl{k} out{k} 0 {R0:g}",
                       f"vdd{k} vdd{k} 0 {self.vdd:g}"]
            vectors += [f"v(src{k})", f"v(in{k})", f"v(out{k})", f"i(vdd{k})"]
        fields = {"@OSDI@": str(OSDI), "@COPIES@": "\n".join(copies), "@VECTORS@": " ".join(vectors),
                  "@STEP@": f"{MODEL_TSTEP:g}", "@STOP@": f"{MODEL_TSTOP:g}", "@NAME@": name}
        ngspice.run(self.folder, name, ngspice.fill(DECKS / "model.sp", fields))

        ac = wrdata.read(self.folder / f"{name}_ac.dat", names=("frequency", "v(in0)", "v(out0)"))
        s21 = float(db20(2 * value_at(ac["frequency"], ac["v(out0)"], f0)))
        run = wrdata.read(self.folder / f"{name}_tran.dat", names=("time", *vectors), min_rows=2)
        t = run["time"]
        pout, pin, pdc = [], [], []
        for k in range(MODEL_PAVAIL.size):
            vs, vi, vo = (tran.fundamental(t, run[f"v({n}{k})"], f0, *MODEL_WINDOW) for n in ("src", "in", "out"))
            pout.append(abs(vo) ** 2 / (2 * R0))
            pin.append((vi * np.conj((vs - vi) / R0)).real / 2)
            pdc.append(-self.vdd * tran.window_mean(t, run[f"i(vdd{k})"], *MODEL_WINDOW))
        pout_dbm = 10 * np.log10(np.array(pout) / 1e-3)
        return s21, fit.compression(MODEL_PAVAIL, pout_dbm, np.array(pin), np.array(pdc))


def check_osdi():
    """MeasError unless the OSDI file exists and is newer than its source."""
    if not OSDI.is_file():
        raise MeasError(f"{OSDI.relative_to(ROOT)} is missing: `make model` compiles it with OpenVAF")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasError(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}: run `make model`")


def write_parameters(folder, params):
    with open(folder / "model_parameters.txt", "w", encoding="utf-8") as out:
        for key, value in params.items():
            out.write(f"{key:9s} = {value:.8g}\n")


def write_sweep(path, corner, rows):
    """One corner's sweep: a row a carrier, misses marked."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as out:
        table = csv.writer(out)
        for f0, s21, (op1db, psat, pae) in rows:
            status = "met" if op1db >= OP1DB_MIN else f"missed: op1db under {OP1DB_MIN:g} dBm"
            table.writerow([corner, f"{f0 / 1e9:.1f}", f"{s21:.3f}", f"{op1db:.3f}", f"{psat:.3f}",
                            f"{pae:.3f}", status])


def join(folder, corners, out):
    """results/compression_sweep.csv from the corners' tables, in the order given."""
    rows = []
    for corner in corners:
        path = Path(folder) / f"{corner}.csv"
        if not path.is_file():
            raise MeasError(f"{path}: missing (the sweep at {corner} did not finish)")
        rows += list(csv.reader(path.open(encoding="utf-8")))
    with open(out, "w", newline="", encoding="utf-8") as table:
        table.write("# compression_sweep.csv: generated by `make sweep` (benches/model.py --sweep, then --join)\n"
                    "# The Verilog-A model fitted to the block runs of each corner, driven from 50 ohm into 50 ohm.\n"
                    f"# status: op1db_dbm against the op1db row, {OP1DB_MIN:g} dBm or more; misses are kept.\n")
        writer = csv.writer(table)
        writer.writerow(["corner", "freq_ghz", "s21_db", "op1db_dbm", "psat_dbm", "pae_p1db_pct", "status"])
        writer.writerows(rows)
    return len(rows)


def measure(args):
    """The bench's figures, or MeasError."""
    check_osdi()
    folder, header, netlist, vdd = ngspice.environment()
    if vdd is None:
        raise MeasError("SIGNOFF_VDD is not set")
    bench = Bench(folder, header, netlist, vdd)
    params = bench.blocks()
    standby = bench.power_down()
    params.update({key: standby[key] for key in ("iq_pd", "tau_wake", "tau_sleep")})
    write_parameters(folder, params)
    s21_ext, s21_sch = bench.chains()
    s21_model, (op1db, psat, pae) = bench.model(params, F0)
    wake_model, pd_current_model = bench.model_wake(params)
    if args.sweep:
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        rows = [(f0, *bench.model(params, f0, f"sweep_{k}")) for k, f0 in enumerate(SWEEP)]
        write_sweep(Path(args.sweep) / f"{corner}.csv", corner, rows)
    return {
        "s21_err_db": abs(s21_model - s21_ext),
        "s21_sch_less_ext_db": s21_sch - s21_ext,
        "s21_model_db": s21_model,
        "s21_ext_db": s21_ext,
        "fp1_ghz": params["fp1"] / 1e9,
        "fp2_ghz": params["fp2"] / 1e9,
        "op1db_dbm": op1db,
        "psat_dbm": psat,
        "pae_p1db_pct": pae,
        "wake_model_ns": wake_model * 1e9,
        "wake_block_ns": standby["wake_s"] * 1e9,
        "pd_current_model_ma": pd_current_model * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", metavar="DIR",
                        help="also sweep 3.1-4.8 GHz on the model and write DIR/CORNER.csv")
    parser.add_argument("--join", nargs=2, metavar=("DIR", "OUT"),
                        help="join DIR/CORNER.csv of --corners into the sweep table OUT, and stop")
    parser.add_argument("--corners", default="tt ss_cold ss_hot ff_cold ff_hot")
    args = parser.parse_args(argv)
    if args.join:
        try:
            print(f"{join(args.join[0], args.corners.split(), args.join[1])} rows written to {args.join[1]}")
        except MeasError as exc:
            print(f"error: {exc}")
            return 1
        return 0
    return cli.report(lambda: measure(args), FIGURES)


if __name__ == "__main__":
    sys.exit(main())
