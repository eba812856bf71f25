#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py: phase margin of the bias feedback amplifiers
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from rfmeas import MeasError, cli, ngspice, wrdata  # noqa: E402

# ---- bench numbers -----------------------------------------------------------
F_START         = 1e3     # Hz
F_STOP          = 10e9    # Hz
POINTS          = 100     # a decade; the phase unwraps safely past the GHz poles
IREF_MIN_UA     = 15.0    # uA, below this the reference is dead
OP_TOLERANCE    = 1e-6    # V, broken copy against the product at the operating point
SIZE_TOLERANCE  = 0.01    # an extracted finger's w and l against the schematic's, as LVS
Z_TOLERANCE     = 1e-6    # closed-loop impedance of the copy, relative to the product's
Z_POINTS        = 20      # a decade, for that comparison
DC_PHASE_MAX    = 90.0    # deg, |arg T| at F_START: more is not negative feedback

# ---- the loops and their cuts ------------------------------------------------
# The beta multiplier stays whole: it is positive feedback with a loop gain
# under 1, not a feedback amplifier.
Cut = namedtuple("Cut", "instance terminal net")
Finger = namedtuple("Finger", "model drain gate source body count w l")
LOOPS = {
    "r3": Cut("xmaa", 1, "d3r"),   # replica amplifier, at the pair's d3r input
    "r1": Cut("xm1u", 1, "vg1"),   # stacked replica, at unit M1's gate
}
HELD = ("vg1", "vg3")              # mirror outputs compared, broken against whole

# ---- the hierarchy -----------------------------------------------------------
MIRROR      = "bias_mirror"
MIRROR_COPY = "bias_mirror_loop"
CORE        = "snare_core"
CORE_COPY   = "snare_core_loop"
TOP         = "snare_band"
DUT         = "xdut"
LEVELS      = ("ind_q10", "snare_core", "snare_band")
BENCHES     = Path(__file__).resolve().parent
TEMPLATE    = BENCHES / "loop_deck.sp"
LEAD        = BENCHES / "supply_lead.spice"

FIGURES = ("pm_deg", "ugf_mhz", "pm_r3_deg", "ugf_r3_mhz", "pm_r1_deg", "ugf_r1_mhz",
           "dc_gain_r3_db", "dc_gain_r1_db")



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


# ---- netlist text ------------------------------------------------------------
def logical_lines(text):
    """SPICE lines, continuations joined, comments, blanks and `k = v` spaces removed."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not lines:
                raise MeasError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def defined(lines):
    """Names of the subcircuits that the lines define, lower case."""
    return {line.split()[1].lower() for line in lines
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def subckt(lines, name):
    """(start, end) indices of `.subckt NAME` and its `.ends`; MeasError unless once."""
    starts = [k for k, line in enumerate(lines)
              if line.lower().startswith(".subckt") and len(line.split()) > 1
              and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise MeasError(f"subcircuit {name} is defined {len(starts)} times, once is needed")
    for end in range(starts[0] + 1, len(lines)):
        word = lines[end].split()[0].lower()
        if word == ".subckt":
            raise MeasError(f"subcircuit {name} holds another definition")
        if word == ".ends":
            return starts[0], end
    raise MeasError(f"subcircuit {name} has no .ends")


def ports(line):
    """Port names of a `.subckt NAME PORTS [PARAMS]` line, lower case."""
    return [token.lower() for token in line.split()[2:] if "=" not in token]


def nodes(tokens):
    """Nodes of an instance line's tokens: those between its name and its model."""
    words = [token for token in tokens if "=" not in token]
    return words[1:-1]


def instances_of(lines, parent, child):
    """[(index, name, nodes)] of the instances of CHILD inside PARENT."""
    start, end = subckt(lines, parent)
    found = []
    for k in range(start + 1, end):
        tokens = lines[k].split()
        words = [token for token in tokens if "=" not in token]
        if tokens[0][0].lower() == "x" and len(words) > 1 and words[-1].lower() == child.lower():
            found.append((k, tokens[0].lower(), [node.lower() for node in nodes(tokens)]))
    return found


def one_instance(lines, parent, child):
    """The single instance of CHILD inside PARENT; MeasError otherwise."""
    found = instances_of(lines, parent, child)
    if len(found) != 1:
        raise MeasError(f"{parent} holds {len(found)} instances of {child}, one is needed")
    return found[0]


def nets(lines, name):
    """Every name on the node side of subcircuit NAME's lines, lower case (a superset)."""
    start, end = subckt(lines, name)
    found = set(ports(lines[start]))
    for line in lines[start + 1:end]:
        found.update(token.lower() for token in line.split()[1:] if "=" not in token)
    return found


def inner(net, loop):
    """The gate side of a cut net."""
    return f"{net}_{loop}"


def injector(port):
    """The bench's current source into a held output, for the comparison."""
    return f"ihold_{port}"


def probe_names(loop):
    """(voltage probe, current injector) element names of a loop."""
    return f"vloop_{loop}", f"iloop_{loop}"


def probe_lines(net, loop):
    """The two probe lines of a loop cut on NET, both at 0 V DC and 0 AC."""
    voltage, current = probe_names(loop)
    return [f"{voltage} {inner(net, loop)} {net} dc 0 ac 0", f"{current} 0 {net} dc 0 ac 0"]


def parameters(tokens):
    """{key: value} of an instance line's `k=v` tokens, keys lower case."""
    pairs = (token.partition("=") for token in tokens if "=" in token)
    return {key.lower(): value for key, _, value in pairs}


def number(text, what):
    """A plain number of a netlist; MeasError otherwise."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasError(f"{what} is {text}, not a plain number") from None
    if not math.isfinite(value):
        raise MeasError(f"{what} is {text}, not a finite number")
    return value


def broken_copy(lines, name=MIRROR, copy=MIRROR_COPY, loops=LOOPS):
    """Text of subcircuit NAME renamed COPY, each loop's gate moved to NET_LOOP behind probes."""
    start, end = subckt(lines, name)
    present = nets(lines, name)
    body = [line.split() for line in lines[start + 1:end]]
    for loop, cut in loops.items():
        if inner(cut.net, loop) in present:
            raise MeasError(f"{name} already has a net {inner(cut.net, loop)}, the cut's name")
        hits = [tokens for tokens in body if tokens[0].lower() == cut.instance]
        if len(hits) != 1:
            raise MeasError(f"{name} holds {len(hits)} instances {cut.instance}, one is needed "
                            f"to cut loop {loop}")
        held = nodes(hits[0])
        if len(held) <= cut.terminal or held[cut.terminal].lower() != cut.net:
            raise MeasError(f"{name}: {cut.instance} terminal {cut.terminal + 1} is not on "
                            f"{cut.net}, so loop {loop} cannot be cut there")
        hits[0][1 + cut.terminal] = inner(cut.net, loop)

    return cut_text(lines[start], copy, body, {loop: cut.net for loop, cut in loops.items()})


def finger_of(lines, cut, mirror_name, mirror_nodes):
    """The Finger that cut.instance of the mirror schematic becomes in the flat core."""
    start, end = subckt(lines, MIRROR)
    mirror_ports = ports(lines[start])
    if len(mirror_ports) != len(mirror_nodes):
        raise MeasError(f"{mirror_name} has {len(mirror_nodes)} nodes, "
                        f"{MIRROR} {len(mirror_ports)} ports")
    hits = [line.split() for line in lines[start + 1:end] if line.split()[0].lower() == cut.instance]
    if len(hits) != 1:
        raise MeasError(f"{MIRROR} holds {len(hits)} instances {cut.instance}, one is needed")
    tokens = hits[0]
    terminals = [node.lower() for node in nodes(tokens)]
    if len(terminals) != 4 or cut.terminal != 1 or terminals[1] != cut.net:
        raise MeasError(f"{MIRROR}: {cut.instance} is no MOS with its gate on {cut.net}, "
                        "the only cut that the extracted core takes")
    flat = [mirror_nodes[mirror_ports.index(net)] if net in mirror_ports else f"{mirror_name}_{net}"
            for net in terminals]

    # one finger's count and size
    where = f"{MIRROR}: {cut.instance}"
    params = parameters(tokens)
    fingers = number(params.get("nf", "1"), f"{where} nf")
    copies = number(params.get("m", "1"), f"{where} m")
    if fingers < 1 or copies < 1 or fingers != round(fingers) or copies != round(copies):
        raise MeasError(f"{where} has nf {fingers:g} and m {copies:g}, not whole counts")
    model = [token for token in tokens if "=" not in token][-1].lower()
    return Finger(model, flat[0], flat[1], flat[2], flat[3], int(fingers * copies),
                  number(params.get("w"), f"{where} w") / fingers, number(params.get("l"), f"{where} l"))


def is_finger(tokens, finger):
    """True when an instance line is one finger of FINGER by its nets and model."""
    words = [token.lower() for token in tokens if "=" not in token]
    # Magic writes drain and source either way round
    return (len(words) == 6 and words[0][0] == "x" and words[5] == finger.model
            and words[2] == finger.gate and words[4] == finger.body
            and sorted((words[1], words[3])) == sorted((finger.drain, finger.source)))


def flat_copy(lines, fingers, name=CORE, copy=CORE_COPY):
    """Text of the flat subcircuit NAME renamed COPY, each loop cut at its fingers' gates.

    A count or a size other than the schematic's is an error.
    """
    start, end = subckt(lines, name)
    present = nets(lines, name)
    body = [line.split() for line in lines[start + 1:end]]
    for loop, finger in fingers.items():
        if inner(finger.gate, loop) in present:
            raise MeasError(f"{name} already has a net {inner(finger.gate, loop)}, the cut's name")
        hits = [tokens for tokens in body if is_finger(tokens, finger)]
        if len(hits) != finger.count:
            raise MeasError(f"{name} holds {len(hits)} fingers of {finger.model} with gate "
                            f"{finger.gate} between {finger.drain} and {finger.source}, "
                            f"{finger.count} are needed to cut loop {loop}")
        for tokens in hits:
            params = parameters(tokens)
            for key, size in (("w", finger.w), ("l", finger.l)):
                drawn = number(params.get(key), f"{name}: {tokens[0]} {key}")
                if not abs(drawn - size) <= SIZE_TOLERANCE * size:
                    raise MeasError(f"{name}: {tokens[0]} has {key} {drawn:g}, not {size:g}, "
                                    f"so it is no finger of loop {loop}'s cut")
            tokens[2] = inner(finger.gate, loop)

    return cut_text(lines[start], copy, body, {loop: finger.gate for loop, finger in fingers.items()})


def cut_text(head, copy, body, gates):
    """Subcircuit text: HEAD's line renamed COPY, the cut BODY, a probe for each loop's gate net."""
    head = head.split()
    text = [" ".join([head[0], copy] + head[2:])]
    text += [" ".join(tokens) for tokens in body]
    for loop, net in gates.items():
        text += probe_lines(net, loop)
    text.append(f".ends {copy}")
    return "\n".join(text) + "\n"


def renamed(lines, name, copy):
    """Lines of subcircuit NAME alone, renamed COPY."""
    start, end = subckt(lines, name)
    head = lines[start].split()
    return [" ".join([head[0], copy] + head[2:])] + lines[start + 1:end] + [f".ends {copy}"]


def repointed(lines, parent=TOP, child=CORE, copy=CORE_COPY):
    """Text of the lines with PARENT's one instance of CHILD turned into COPY."""
    index, _, _ = one_instance(lines, parent, child)
    tokens = lines[index].split()
    model = max(k for k, token in enumerate(tokens) if "=" not in token)
    tokens[model] = copy
    out = list(lines)
    out[index] = " ".join(tokens)
    return "\n".join(out) + "\n"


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


class Bench:
    """One corner's runs, cut in the extracted core or in the bias_mirror schematic."""

    def __init__(self, folder, header, netlist, ip_dir):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        ip_dir = Path(ip_dir).resolve()

        cells = logical_lines(self.netlist.read_text(errors="replace"))
        held = defined(cells)
        self.extracted = CORE in held and MIRROR not in held
        if not self.extracted and MIRROR not in held:
            raise MeasError(f"the netlist defines neither {CORE}, extracted, nor the {MIRROR} "
                            "schematic: there is no loop to cut")
        if TOP in held:
            raise MeasError(f"the netlist defines {TOP}: the bench points its {CORE} at the copy, "
                            "so it includes that level itself")
        if not LEAD.is_file():
            raise MeasError(f"{LEAD}: missing (the supply lead)")
        self.levels = {level: ip_file(ip_dir, level) for level in LEVELS if level not in held}

        # hierarchy names from the schematics
        top = logical_lines(self.levels[TOP].read_text())
        core = cells
        if CORE not in held or self.extracted:
            core = logical_lines(ip_file(ip_dir, CORE).read_text())
        mirror = logical_lines(ip_file(ip_dir, MIRROR).read_text()) if self.extracted else cells
        _, core_name, _ = one_instance(top, TOP, CORE)
        _, mirror_name, mirror_nodes = one_instance(core, CORE, MIRROR)
        self.core_path = f"{DUT}.{core_name}"
        self.mirror_path = f"{self.core_path}.{mirror_name}"
        mirror_ports = ports(mirror[subckt(mirror, MIRROR)[0]])
        if len(mirror_ports) != len(mirror_nodes):
            raise MeasError(f"{CORE}'s {mirror_name} has {len(mirror_nodes)} nodes, "
                            f"{MIRROR} {len(mirror_ports)} ports")
        core_ports = ports(core[subckt(core, CORE)[0]])
        self.held = {}
        for port in HELD:
            net = mirror_nodes[mirror_ports.index(port)]
            if net in core_ports:
                raise MeasError(f"{MIRROR}'s {port} reaches {CORE}'s port {net}: the bench "
                                "probes it as an inner net of the core")
            if self.extracted and net not in nets(cells, CORE):
                raise MeasError(f"the extracted {CORE} has no net {net}, {MIRROR}'s {port}")
            self.held[port] = f"{self.core_path}.{net}"

        # broken copies beside the decks
        if self.extracted:
            self.fingers = {loop: finger_of(mirror, cut, mirror_name, mirror_nodes)
                            for loop, cut in LOOPS.items()}
            self.cut_nets = {loop: finger.gate for loop, finger in self.fingers.items()}
            self.probe_path = self.core_path
            copies = flat_copy(cells, self.fingers)
        else:
            self.fingers = {}
            self.cut_nets = {loop: cut.net for loop, cut in LOOPS.items()}
            self.probe_path = self.mirror_path
            copies = broken_copy(cells) + repointed(renamed(core, CORE, CORE_COPY), CORE_COPY,
                                                    MIRROR, MIRROR_COPY)
        self.copy = self.folder / "loop_copy.spice"
        self.copy.write_text(copies)
        self.top_copy = self.folder / "loop_top.spice"
        self.top_copy.write_text(repointed(top))
        self.log = open(self.folder / "loop.log", "w", encoding="utf-8")

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def deck(self, broken, control):
        """Deck text of the whole product or of the broken copy."""
        paths = dict(self.levels)
        extra = []
        if broken:
            paths[TOP] = self.top_copy
            extra = [self.copy]
        includes = [paths[level] for level in LEVELS if level in paths] + extra
        return ngspice.fill(TEMPLATE, {
            "@HEADER@": str(self.header),
            "@NETLIST@": str(self.netlist),
            "@LEVELS@": "\n".join(f'.include "{path}"' for path in includes),
            "@LEAD@": str(LEAD),
            "@INJECT@": "\n".join(f"{injector(port)} 0 {node} dc 0 ac 0"
                                  for port, node in self.held.items()),
            "@CONTROL@": control,
        })

    def run(self, name, broken, control):
        """Run NAME.sp in the run folder."""
        text, fallback = ngspice.run(self.folder, name, self.deck(broken, control))
        if fallback:
            self.note(f"{name}.sp: the operating point converged only by ngspice's transient fallback")
        return text

    def op_lines(self, name):
        """Control lines of an operating point written to NAME.dat."""
        # Tighten the solver first: its defaults (vntol 1 uV, reltol 1e-3) would
        # swamp the 1 uV comparison of the copy with the product.
        return [
            "option reltol=1e-6 vntol=1e-9 abstol=1e-15",
            "op",
            "let iref_ua = i(vmon) * 1e6",
            *(f"let {port} = v({node})" for port, node in self.held.items()),
            f"wrdata {name}.dat iref_ua " + " ".join(self.held),
        ]

    def impedance_lines(self, name):
        """Control lines of .ac runs, 1 A into each held output in turn: NAME_z_PORT.dat."""
        sweep = f"ac dec {Z_POINTS} {F_START:g} {F_STOP:g}"
        lines = []
        for port, node in self.held.items():
            lines += [f"alter @{injector(port)}[acmag] = 1", sweep, f"let z = v({node})",
                      f"wrdata {name}_z_{port}.dat z", f"alter @{injector(port)}[acmag] = 0"]
        return lines

    def read_impedance(self, name):
        """(frequency, {port: closed-loop impedance}) of the NAME_z_PORT.dat files."""
        found = {}
        freq = None
        for port in HELD:
            data = wrdata.read(self.folder / f"{name}_z_{port}.dat", names=("frequency", "z"), min_rows=2)
            if freq is not None and not np.array_equal(freq, data["frequency"]):
                raise MeasError(f"{name}: the impedance runs have different frequencies")
            freq = data["frequency"]
            found[port] = data["z"]
        return freq, found

    def read_op(self, name):
        """{iref_ua, vg1, vg3} of an operating point file."""
        data = wrdata.read(self.folder / f"{name}.dat", names=("iref_ua",) + HELD)
        return {key: float(data[key][0]) for key in ("iref_ua",) + HELD}

    def close(self):
        self.log.close()


def check_copy(whole, broken, tolerance=OP_TOLERANCE):
    """MeasError unless the broken copy holds the product's operating point."""
    for port in HELD:
        if not abs(broken[port] - whole[port]) <= tolerance:
            raise MeasError(f"the broken copy moves {port} by {(broken[port] - whole[port]) * 1e6:.3g} uV "
                            f"at the operating point (at most {tolerance * 1e6:g} uV): it is not "
                            "the product with only the cuts")


def check_impedance(whole, broken, tolerance=Z_TOLERANCE):
    """{port: largest relative difference} of the closed-loop impedances, copy against product.

    A device or a capacitor lost in the copy shows here even where the operating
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
            raise MeasError(f"the broken copy changes the closed-loop impedance at {port} by "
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
        where = "extracted core" if bench.extracted else f"{MIRROR} schematic"
        cuts = []
        for loop, cut in LOOPS.items():
            cuts.append(f"{loop} at {cut.instance} on {bench.cut_nets[loop]}")
            if bench.extracted:
                finger = bench.fingers[loop]
                cuts[-1] += f" as {finger.count} x {finger.w:g}/{finger.l:g} um"
        bench.note(f"loop at {os.environ.get('SIGNOFF_CORNER', '?')}: cut in the {where}, probes at "
                   f"{bench.probe_path}, " + ", ".join(cuts))

        # whole product, then broken copy
        bench.run("loop_op", False, "\n".join(bench.op_lines("loop_op") + bench.impedance_lines("loop_op")))
        whole = bench.read_op("loop_op")
        check_bias(whole, "whole IP")
        bench.run("loop_ac", True, "\n".join(bench.op_lines("loop_ac_op") + bench.impedance_lines("loop_ac_op")
                                          + ac_control(bench.probe_path, bench.cut_nets)))
        broken = bench.read_op("loop_ac_op")
        check_bias(broken, "broken copy")
        bench.note("operating point, whole: " + ", ".join(f"{k} {v:.7g}" for k, v in whole.items()))
        bench.note("operating point, broken: " + ", ".join(f"{k} {v:.7g}" for k, v in broken.items()))
        bench.note("broken less whole: " + ", ".join(
            f"{port} {(broken[port] - whole[port]) * 1e6:+.4f} uV" for port in HELD))
        check_copy(whole, broken)
        freq, z_whole = bench.read_impedance("loop_op")
        freq_broken, z_broken = bench.read_impedance("loop_ac_op")
        if not np.array_equal(freq, freq_broken):
            raise MeasError("the impedance runs of the two decks have different frequencies")
        bench.note("closed-loop impedance, broken against whole, largest relative difference: "
                   + ", ".join(f"{port} {difference:.3g}"
                               for port, difference in check_impedance(z_whole, z_broken).items()))

        margins = {}
        for loop in LOOPS:
            freq, gain = loop_response(folder, loop)
            margins[loop] = margin(freq, gain, f"loop {loop}")
            bench.note(f"loop {loop}: T(0) {margins[loop][2]:.2f} dB, crossover "
                       f"{margins[loop][1] / 1e6:.4g} MHz, margin {margins[loop][0]:.2f} deg")
        return figures_of(margins)
    finally:
        bench.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the bias feedback amplifiers")
    parser.add_argument("--ip-dir", default="ip",
                        help="folder of the IP's schematics, snare_core.spice and the rest (default ip)")
    args = parser.parse_args(argv)
    return cli.report(lambda: measure(args.ip_dir), FIGURES)


if __name__ == "__main__":
    sys.exit(main())
