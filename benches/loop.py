#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py: phase margin of the bias replica loops
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from rfmeas import MeasError, cli, ngspice, wrdata  # noqa: E402
from rfmeas.netlist import (defined, finger_count, logical_lines, model, mos_lines, nets,  # noqa: E402
                            nodes, number, one_instance, parameters, ports, subckt)

# ---- bench numbers -----------------------------------------------------------
F_START         = 1e3     # Hz
F_STOP          = 10e9    # Hz
POINTS          = 100     # a decade; the phase unwraps safely past the GHz poles
IREF_MIN_UA     = 15.0    # uA, below this the reference is dead
OP_TOLERANCE    = 1e-6    # V, cut netlist against the product at the operating point
SIZE_TOLERANCE  = 0.01    # a finger's w and l against the schematic's, as LVS
Z_TOLERANCE     = 1e-6    # closed-loop impedance of the cut netlist, relative to the product's
Z_POINTS        = 20      # a decade, for that comparison
DC_PHASE_MAX    = 90.0    # deg, |arg T| at F_START: more is not negative feedback

# ---- the loops ---------------------------------------------------------------
# Each replica stack is a diode from its top (vg1, vg3) to vss; its loop is cut
# at the gate of the unit under the stack. The beta multiplier stays whole: it is
# positive feedback with a loop gain under 1, not a feedback amplifier.
STACKS = {"r1": "xm1u", "r3": "xm3u"}   # unit RF device under each stack, in bias_mirror
HELD   = ("vg1", "vg3")                 # mirror outputs compared, cut against whole
Finger = namedtuple("Finger", "model drain gate source body count w l")

# ---- the hierarchy -----------------------------------------------------------
MIRROR   = "bias_mirror"
CORE     = "snare_core"
TOP      = "snare_band"
DUT      = "xdut"
LEVELS   = ("ind_q10", "snare_core", "snare_band")
BENCHES  = Path(__file__).resolve().parent
TEMPLATE = BENCHES / "loop_deck.sp"
LEAD     = BENCHES / "supply_lead.spice"

FIGURES = ("pm_deg", "ugf_mhz", "pm_r1_deg", "ugf_r1_mhz", "pm_r3_deg", "ugf_r3_mhz",
           "dc_gain_r1_db", "dc_gain_r3_db")


# ---- loop gain ---------------------------------------------------------------
def voltage_ratio(v_load):
    """Tv = -v_drive / v_load of the voltage run, with v_load - v_drive = 1 V."""
    v_load = np.asarray(v_load, dtype=complex)
    return -(v_load - 1.0) / v_load


def current_ratio(i_probe):
    """Ti = i_drive / i_load of the current run (1 A into the drive side).

    i_probe is ngspice's current through the probe, load side to drive side:
    the load takes -i_probe, the drive side 1 + i_probe.
    """
    i_probe = np.asarray(i_probe, dtype=complex)
    return (1.0 + i_probe) / -i_probe


def loop_gain(tv, ti):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


# ---- margin ------------------------------------------------------------------
def margin(freq, gain, name="loop"):
    """(phase margin in deg, its crossover in Hz, gain in dB at the lowest frequency).

    Every crossing of |T| = 1 counts, and the least margin is the loop's.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or gain.shape != freq.shape:
        raise MeasError(f"{name}: a response needs two points at least, on one frequency scale")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasError(f"{name}: the loop gain is not finite at every frequency")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasError(f"{name}: the frequencies do not rise from above zero")
    if np.any(gain == 0):
        raise MeasError(f"{name}: the loop gain is zero at some frequency")

    db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > DC_PHASE_MAX:
        raise MeasError(f"{name}: the phase of T is {phase[0]:.1f} deg at {freq[0]:.4g} Hz, "
                        "not negative feedback")
    if db[-1] >= 0:
        raise MeasError(f"{name}: |T| is {db[-1]:.2f} dB at {freq[-1]:.4g} Hz, "
                        "still at or above 1 at the top of the sweep")

    # crossings, interpolated in log frequency
    log_freq = np.log10(freq)
    found = []
    for k in np.flatnonzero((db[:-1] >= 0) != (db[1:] >= 0)):
        share = db[k] / (db[k] - db[k + 1])
        crossover = 10.0 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
        found.append((180.0 + phase[k] + share * (phase[k + 1] - phase[k]), crossover))
    if not found:
        raise MeasError(f"{name}: |T| never crosses 1 between {freq[0]:.4g} and {freq[-1]:.4g} Hz "
                        f"({db[0]:.2f} dB at the start)")
    pm, crossover = min(found)
    return pm, crossover, db[0]


def figures_of(margins):
    """The printed figures from {loop: (pm deg, crossover Hz, dc gain dB)}."""
    figures = {}
    for loop, (pm, crossover, dc_db) in margins.items():
        figures[f"pm_{loop}_deg"] = pm
        figures[f"ugf_{loop}_mhz"] = crossover / 1e6
        figures[f"dc_gain_{loop}_db"] = dc_db
    least = min(margins, key=lambda loop: margins[loop][0])
    figures["pm_deg"] = margins[least][0]
    figures["ugf_mhz"] = margins[least][1] / 1e6
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasError("figures without a finite value: " + ", ".join(bad))
    return figures


# ---- the cut -----------------------------------------------------------------
def inner(net, loop):
    """The gate side of a cut net."""
    return f"{net}_{loop}"


def probe_names(loop):
    """(voltage probe, current injector) element names of a loop."""
    return f"vloop_{loop}", f"iloop_{loop}"


def probe_lines(net, loop):
    """The two probe lines of a loop cut on NET, both at 0 V DC and 0 AC."""
    voltage, current = probe_names(loop)
    return [f"{voltage} {inner(net, loop)} {net} dc 0 ac 0", f"{current} 0 {net} dc 0 ac 0"]


def unit_finger(mirror, unit, names=None):
    """The Finger of the stack's unit device UNIT in the bias_mirror lines, its nets renamed by NAMES."""
    start, end = subckt(mirror, MIRROR)
    hits = [line.split() for line in mirror[start + 1:end] if line.split()[0].lower() == unit]
    if len(hits) != 1:
        raise MeasError(f"{MIRROR} holds {len(hits)} instances {unit}, one is needed")
    tokens = hits[0]
    terminals = nodes(tokens)
    if len(terminals) != 4 or terminals[1] not in HELD:
        raise MeasError(f"{MIRROR}: {unit} is no MOS with its gate on {' or '.join(HELD)}")
    where = f"{MIRROR}: {unit}"
    params = parameters(tokens)
    per_line = number(params.get("nf", "1"), f"{where} nf")
    names = names or {}
    return Finger(model(tokens), *(names.get(net, net) for net in terminals),
                  finger_count(tokens, where), number(params.get("w"), f"{where} w") / per_line,
                  number(params.get("l"), f"{where} l"))


def cut(lines, name, fingers):
    """The lines with each loop's fingers in subcircuit NAME moved onto GATE_LOOP behind probes.

    The fingers are found by their nets, model and size, whether NAME is the
    bias_mirror schematic or the flat extracted core; a count or a size other
    than the schematic's is an error.
    """
    _, end = subckt(lines, name)
    present = nets(lines, name)
    out = list(lines)
    for loop, finger in fingers.items():
        moved = inner(finger.gate, loop)
        if moved in present:
            raise MeasError(f"{name} already has a net {moved}, the cut's name")
        hits = mos_lines(lines, name, finger.model, finger.drain, finger.gate, finger.source, finger.body)
        count = sum(finger_count(lines[k].split(), f"{name}: {lines[k].split()[0]}") for k in hits)
        if count != finger.count:
            raise MeasError(f"{name} holds {count} fingers of {finger.model} with gate {finger.gate} "
                            f"between {finger.drain} and {finger.source}, {finger.count} are needed "
                            f"to cut loop {loop}")
        for k in hits:
            tokens = lines[k].split()
            params = parameters(tokens)
            per_line = number(params.get("nf", "1"), f"{name}: {tokens[0]} nf")
            for key, size, scale in (("w", finger.w, per_line), ("l", finger.l, 1.0)):
                drawn = number(params.get(key), f"{name}: {tokens[0]} {key}") / scale
                if not abs(drawn - size) <= SIZE_TOLERANCE * size:
                    raise MeasError(f"{name}: {tokens[0]} has {key} {drawn:g} a finger, not {size:g}, "
                                    f"so it is no finger of loop {loop}'s cut")
            tokens[2] = moved
            out[k] = " ".join(tokens)
    probes = [line for loop, finger in fingers.items() for line in probe_lines(finger.gate, loop)]
    return out[:end] + probes + out[end:]


def ac_control(path, cut_nets):
    """Control lines of two .ac runs a loop, one probe under PATH driven in each."""
    sweep = f"ac dec {POINTS} {F_START:g} {F_STOP:g}"
    lines = []
    for loop, net in cut_nets.items():
        voltage, current = (f"{path}.{probe}" for probe in probe_names(loop))
        lines += [
            f"alter @v.{voltage}[acmag] = 1",
            sweep,
            f"let vload = v({path}.{inner(net, loop)})",
            f"wrdata loop_{loop}_v.dat vload",
            f"alter @v.{voltage}[acmag] = 0",
            f"alter @i.{current}[acmag] = 1",
            sweep,
            f"let iprobe = i(v.{voltage})",
            f"wrdata loop_{loop}_i.dat iprobe",
            f"alter @i.{current}[acmag] = 0",
        ]
    return lines


# ---- ngspice -----------------------------------------------------------------
def ip_file(ip_dir, level):
    """The schematic file of a level of the IP; MeasError when it is missing."""
    path = Path(ip_dir) / f"{level}.spice"
    if not path.is_file():
        raise MeasError(f"{path}: missing (a level of the IP that the bench reads)")
    return path


def injector(port):
    """The bench's current source into a held output, for the comparison."""
    return f"ihold_{port}"


class Bench:
    """One corner's runs: the product whole, and a copy of its netlist with the cuts."""

    def __init__(self, folder, header, netlist, ip_dir):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        ip_dir = Path(ip_dir).resolve()

        # schematic or flat extraction
        cells = logical_lines(self.netlist.read_text(errors="replace"))
        held = defined(cells)
        if TOP in held:
            raise MeasError(f"the netlist defines {TOP}: the bench includes that level itself")
        if MIRROR not in held and CORE not in held:
            raise MeasError(f"the netlist defines neither {CORE}, extracted, nor the {MIRROR} "
                            "schematic: there is no loop to cut")
        self.extracted = MIRROR not in held
        if not LEAD.is_file():
            raise MeasError(f"{LEAD}: missing (the supply lead)")
        self.levels = [ip_file(ip_dir, level) for level in LEVELS if level not in held]

        # hierarchy names from the schematics
        top = logical_lines(ip_file(ip_dir, TOP).read_text())
        core = cells
        if self.extracted or CORE not in held:
            core = logical_lines(ip_file(ip_dir, CORE).read_text())
        mirror = logical_lines(ip_file(ip_dir, MIRROR).read_text()) if self.extracted else cells
        _, core_name, _ = one_instance(top, TOP, CORE)
        _, mirror_name, mirror_nodes = one_instance(core, CORE, MIRROR)
        mirror_ports = ports(mirror[subckt(mirror, MIRROR)[0]])
        if len(mirror_ports) != len(mirror_nodes):
            raise MeasError(f"{CORE}'s {mirror_name} has {len(mirror_nodes)} nodes, "
                            f"{MIRROR} {len(mirror_ports)} ports")
        outside = dict(zip(mirror_ports, mirror_nodes))
        core_ports = ports(core[subckt(core, CORE)[0]])
        self.held = {}
        for port in HELD:
            if outside[port] in core_ports:
                raise MeasError(f"{MIRROR}'s {port} reaches {CORE}'s port {outside[port]}: the bench "
                                "probes it as an inner net of the core")
            if self.extracted and outside[port] not in nets(cells, CORE):
                raise MeasError(f"the extracted {CORE} has no net {outside[port]}, {MIRROR}'s {port}")
            self.held[port] = f"{DUT}.{core_name}.{outside[port]}"

        # the cut netlist: the flat core names the mirror's ports by their nets
        # outside it, and its inner nets INSTANCE_NET
        flat = {}
        self.where, self.probe_path = MIRROR, f"{DUT}.{core_name}.{mirror_name}"
        if self.extracted:
            flat = {net: outside.get(net, f"{mirror_name}_{net}") for net in nets(mirror, MIRROR)}
            self.where, self.probe_path = CORE, f"{DUT}.{core_name}"
        self.fingers = {loop: unit_finger(mirror, unit, flat) for loop, unit in STACKS.items()}
        self.cut_nets = {loop: finger.gate for loop, finger in self.fingers.items()}
        self.cut_netlist = self.folder / "loop_cut.spice"
        self.cut_netlist.write_text("\n".join(cut(cells, self.where, self.fingers)) + "\n")
        self.log = open(self.folder / "loop.log", "w", encoding="utf-8")

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def run(self, name, broken, control):
        """Run NAME.sp, on the cut netlist when BROKEN, in the run folder."""
        text = ngspice.fill(TEMPLATE, {
            "@HEADER@": str(self.header),
            "@NETLIST@": str(self.cut_netlist if broken else self.netlist),
            "@LEVELS@": "\n".join(f'.include "{path}"' for path in self.levels),
            "@LEAD@": str(LEAD),
            "@INJECT@": "\n".join(f"{injector(port)} 0 {node} dc 0 ac 0"
                                  for port, node in self.held.items()),
            "@CONTROL@": "\n".join(control),
        })
        _, fallback = ngspice.run(self.folder, name, text)
        if fallback:
            self.note(f"{name}.sp: the operating point converged only by ngspice's transient fallback")

    def op_lines(self, name):
        """Control lines of an operating point in NAME.dat, then the impedances in NAME_z_PORT.dat."""
        # Tighten the solver first: its defaults (vntol 1 uV, reltol 1e-3) would
        # swamp the 1 uV comparison of the cut netlist with the product.
        lines = ["option reltol=1e-6 vntol=1e-9 abstol=1e-15", "op", "let iref_ua = i(vmon) * 1e6",
                 *(f"let {port} = v({node})" for port, node in self.held.items()),
                 f"wrdata {name}.dat iref_ua " + " ".join(self.held)]
        for port, node in self.held.items():
            lines += [f"alter @{injector(port)}[acmag] = 1", f"ac dec {Z_POINTS} {F_START:g} {F_STOP:g}",
                      f"let z = v({node})", f"wrdata {name}_z_{port}.dat z",
                      f"alter @{injector(port)}[acmag] = 0"]
        return lines

    def read_op(self, name):
        """({iref_ua, vg1, vg3}, frequency, {port: closed-loop impedance}) of NAME's files."""
        data = wrdata.read(self.folder / f"{name}.dat", names=("iref_ua",) + HELD)
        op = {key: float(data[key][0]) for key in ("iref_ua",) + HELD}
        freq, impedance = None, {}
        for port in HELD:
            data = wrdata.read(self.folder / f"{name}_z_{port}.dat", names=("frequency", "z"), min_rows=2)
            if freq is not None and not np.array_equal(freq, data["frequency"]):
                raise MeasError(f"{name}: the impedance runs have different frequencies")
            freq, impedance[port] = data["frequency"], data["z"]
        return op, freq, impedance

    def close(self):
        self.log.close()


# ---- checks ------------------------------------------------------------------
def check_copy(whole, broken, tolerance=OP_TOLERANCE):
    """MeasError unless the cut netlist holds the product's operating point."""
    for port in HELD:
        if not abs(broken[port] - whole[port]) <= tolerance:
            raise MeasError(f"the cut netlist moves {port} by {(broken[port] - whole[port]) * 1e6:.3g} uV "
                            f"at the operating point (at most {tolerance * 1e6:g} uV): it is not "
                            "the product with only the cuts")


def check_impedance(whole, broken, tolerance=Z_TOLERANCE):
    """{port: largest relative difference} of the closed-loop impedances, cut against whole.

    A device or a capacitor lost in the cut shows here even where the operating
    point does not move.
    """
    found = {}
    for port in HELD:
        a = np.asarray(whole[port], dtype=complex)
        b = np.asarray(broken[port], dtype=complex)
        if a.shape != b.shape or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or np.any(a == 0):
            raise MeasError(f"the closed-loop impedance at {port} has no finite, nonzero value "
                            "to compare")
        found[port] = float(np.max(np.abs(b - a) / np.abs(a)))
        if not found[port] <= tolerance:
            raise MeasError(f"the cut netlist changes the closed-loop impedance at {port} by "
                            f"{found[port]:.3g} (relative, at most {tolerance:g}): it is not "
                            "the product with only the cuts")
    return found


def check_bias(op, label):
    """MeasError for a dead reference (I_ref under IREF_MIN_UA)."""
    if not op["iref_ua"] >= IREF_MIN_UA:
        raise MeasError(f"{label}: I_ref is {op['iref_ua']:.4g} uA at the operating point, under "
                        f"{IREF_MIN_UA:g} uA: a dead bias has no loop to measure")


def loop_response(folder, loop):
    """(frequency, T) of one loop from its two .ac files."""
    volt = wrdata.read(Path(folder) / f"loop_{loop}_v.dat", names=("frequency", "vload"), min_rows=2)
    amp = wrdata.read(Path(folder) / f"loop_{loop}_i.dat", names=("frequency", "iprobe"), min_rows=2)
    freq = np.real(volt["frequency"])
    if freq.shape != np.real(amp["frequency"]).shape or np.any(freq != np.real(amp["frequency"])):
        raise MeasError(f"loop {loop}: the voltage and current runs have different frequencies")
    span = math.log10(freq[-1] / freq[0]) if freq[0] > 0 and freq[-1] > freq[0] else 0.0
    if freq[0] > F_START * 1.001 or freq[-1] < F_STOP * 0.999 or len(freq) < POINTS * span:
        raise MeasError(f"loop {loop}: the sweep covers {freq[0]:.4g}-{freq[-1]:.4g} Hz in "
                        f"{len(freq)} points, not {F_START:g}-{F_STOP:g} Hz at {POINTS} a decade")
    return freq, loop_gain(voltage_ratio(volt["vload"]), current_ratio(amp["iprobe"]))


# ---- the bench ---------------------------------------------------------------
def measure(ip_dir="ip"):
    """The figures, or MeasError."""
    folder, header, netlist, _ = ngspice.environment()
    bench = Bench(folder, header, netlist, ip_dir)
    try:
        bench.note(f"loop at {os.environ.get('SIGNOFF_CORNER', '?')}: cut in "
                   + ("the extracted core" if bench.extracted else f"the {MIRROR} schematic")
                   + f", probes at {bench.probe_path}, " + ", ".join(
                       f"{loop} at {STACKS[loop]} on {finger.gate} as {finger.count} x "
                       f"{finger.w:g}/{finger.l:g} um" for loop, finger in bench.fingers.items()))

        # whole product, then the cut netlist
        bench.run("loop_op", False, bench.op_lines("loop_op"))
        whole, freq, z_whole = bench.read_op("loop_op")
        check_bias(whole, "whole IP")
        bench.run("loop_ac", True,
                  bench.op_lines("loop_ac_op") + ac_control(bench.probe_path, bench.cut_nets))
        broken, freq_broken, z_broken = bench.read_op("loop_ac_op")
        check_bias(broken, "cut netlist")
        bench.note("operating point, whole: " + ", ".join(f"{k} {v:.7g}" for k, v in whole.items()))
        bench.note("cut less whole: " + ", ".join(
            f"{port} {(broken[port] - whole[port]) * 1e6:+.4f} uV" for port in HELD))
        check_copy(whole, broken)
        if not np.array_equal(freq, freq_broken):
            raise MeasError("the impedance runs of the two decks have different frequencies")
        bench.note("closed-loop impedance, cut against whole, largest relative difference: "
                   + ", ".join(f"{port} {difference:.3g}"
                               for port, difference in check_impedance(z_whole, z_broken).items()))

        margins = {}
        for loop in STACKS:
            freq, gain = loop_response(folder, loop)
            margins[loop] = margin(freq, gain, f"loop {loop}")
            bench.note(f"loop {loop}: T(0) {margins[loop][2]:.2f} dB, crossover "
                       f"{margins[loop][1] / 1e6:.4g} MHz, margin {margins[loop][0]:.2f} deg")
        return figures_of(margins)
    finally:
        bench.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the bias replica loops")
    parser.add_argument("--ip-dir", default="ip",
                        help="folder of the IP's schematics, snare_core.spice and the rest (default ip)")
    args = parser.parse_args(argv)
    return cli.report(lambda: measure(args.ip_dir), FIGURES)


if __name__ == "__main__":
    sys.exit(main())
