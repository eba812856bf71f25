# ------------------------------------------------------------------------------
# netlist.py: SPICE netlist lines, subcircuits and MOS fingers
# ------------------------------------------------------------------------------

import math
import re

from rfmeas.errors import MeasError


# ---- lines and subcircuits ---------------------------------------------------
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


def nets(lines, name):
    """Every name on the node side of subcircuit NAME's lines, lower case (a superset)."""
    start, end = subckt(lines, name)
    found = set(ports(lines[start]))
    for line in lines[start + 1:end]:
        found.update(token.lower() for token in line.split()[1:] if "=" not in token)
    return found


# ---- instances ---------------------------------------------------------------
def nodes(tokens):
    """Nodes of an instance line's tokens, lower case: those between its name and its model."""
    return [token.lower() for token in tokens if "=" not in token][1:-1]


def model(tokens):
    """The model or subcircuit of an instance line's tokens, lower case."""
    return [token for token in tokens if "=" not in token][-1].lower()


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


def instances_of(lines, parent, child):
    """[(index, name, nodes)] of the instances of subcircuit CHILD inside PARENT."""
    start, end = subckt(lines, parent)
    found = []
    for k in range(start + 1, end):
        tokens = lines[k].split()
        if tokens[0][0].lower() == "x" and len(nodes(tokens)) > 0 and model(tokens) == child.lower():
            found.append((k, tokens[0].lower(), nodes(tokens)))
    return found


def one_instance(lines, parent, child):
    """The single instance of CHILD inside PARENT; MeasError otherwise."""
    found = instances_of(lines, parent, child)
    if len(found) != 1:
        raise MeasError(f"{parent} holds {len(found)} instances of {child}, one is needed")
    return found[0]


# ---- MOS fingers -------------------------------------------------------------
def finger_count(tokens, what):
    """nf x m of a MOS instance line; MeasError unless whole counts."""
    params = parameters(tokens)
    fingers = number(params.get("nf", "1"), f"{what} nf")
    copies = number(params.get("m", "1"), f"{what} m")
    if fingers < 1 or copies < 1 or fingers != round(fingers) or copies != round(copies):
        raise MeasError(f"{what} has nf {fingers:g} and m {copies:g}, not whole counts")
    return int(fingers * copies)


def mos_lines(lines, name, kind, drain, gate, source, body=None):
    """Indices of subcircuit NAME's MOS lines of model KIND between those nets.

    Magic writes drain and source either way round, so either order matches.
    """
    start, end = subckt(lines, name)
    found = []
    for k in range(start + 1, end):
        tokens = lines[k].split()
        terminals = nodes(tokens)
        if (tokens[0][0].lower() == "x" and len(terminals) == 4 and model(tokens) == kind
                and terminals[1] == gate and sorted((terminals[0], terminals[2])) == sorted((drain, source))
                and (body is None or terminals[3] == body)):
            found.append(k)
    return found
