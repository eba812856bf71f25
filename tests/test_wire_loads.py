# ------------------------------------------------------------------------------
# test_wire_loads.py: the model decks' wire loads cover every RF net
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RF_LEAVES = ("driver", "interstage", "power_stage")
SUPPLIES = {"vdd", "vss"}
LEAST_FF = 10.0                    # fF on an RF net
MIM_AREA_FF, MIM_EDGE_FF = 2.0, 0.19  # cap_mim_m3_1 at tt: fF/um^2, fF/um


def subcircuits(text):
    """{name: (ports, [element lines])} of a netlist's .subckt blocks."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        lines = [line for line in body.splitlines() if line.strip() and not line.startswith("*")]
        found[name] = (ports.split(), lines)
    return found


def nodes(line):
    """The nodes of an instance line: the words between its name and its subcircuit."""
    words = [w for w in line.split() if "=" not in w]
    return words[1:-1]


def wire_loads():
    """{(wrapper, net): fF} of model/wire_loads.spice."""
    loads = {}
    for name, (_, lines) in subcircuits((ROOT / "model" / "wire_loads.spice").read_text()).items():
        for line in lines:
            if "cap_mim_m3_1" in line:
                w = float(re.search(r"\bw=(\S+)", line).group(1))
                l = float(re.search(r"\bl=(\S+)", line).group(1))  # noqa: E741
                net, ground = nodes(line)
                assert ground == "vss", line
                loads[name, net] = MIM_AREA_FF * w * l + MIM_EDGE_FF * 2 * (w + l)
    return loads


@pytest.mark.parametrize("leaf", RF_LEAVES)
def test_every_rf_net_has_its_wire_load(leaf):
    ports, lines = subcircuits((ROOT / "ip" / f"{leaf}.spice").read_text())[leaf]
    nets = {n for line in lines for n in nodes(line)} | set(ports)
    loads = wire_loads()
    missing = []
    for net in sorted(nets - SUPPLIES):
        if net in ports:
            found = [c for (_, n), c in loads.items() if n == net]
        else:
            found = [c for (w, n), c in loads.items() if w == f"{leaf}_wl" and n == f"xleaf.{net}"]
        if not found or max(found) < LEAST_FF:
            missing.append(net)
    assert not missing, f"{leaf}: no wire load of {LEAST_FF:g} fF on {', '.join(missing)}"


def test_wrappers_keep_the_leaves_ports():
    leaves = {}
    for leaf in (*RF_LEAVES, "bias_mirror", "bias_ref"):
        leaves.update(subcircuits((ROOT / "ip" / f"{leaf}.spice").read_text()))
    wrappers = subcircuits((ROOT / "model" / "wire_loads.spice").read_text())
    for leaf, (ports, _) in leaves.items():
        assert wrappers[f"{leaf}_wl"][0] == ports
