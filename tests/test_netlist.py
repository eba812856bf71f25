# ------------------------------------------------------------------------------
# test_netlist.py: tests of the netlist reader
# ------------------------------------------------------------------------------

import pytest

from rfmeas import MeasError
from rfmeas.netlist import (defined, finger_count, logical_lines, mos_lines, nets, nodes, one_instance,
                            ports, subckt)

NFET = "sky130_fd_pr__nfet_01v8"
STAGE = f"""\
* a cascode stage, written as Magic writes a flat core
.subckt stage vdd vss g3 vcas3 dout
X0 xps_c3 g3 vss vss {NFET} w=2 l=0.15
X1 vss g3 xps_c3 vss {NFET} w=2 l=0.15
X2 dout vcas3 xps_c3 vss {NFET}
+ w=2 l=0.15 $ continued
X3 xps_c3 vcas3 dout vss sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 dout g3 vss vss {NFET} w=2 l=0.15
R0 dout vdd 105
.ends stage
"""


# ---- lines and subcircuits ---------------------------------------------------
def test_logical_lines_join_continuations_and_drop_comments():
    text = ("* title\n.subckt amp a b vss\n* a comment\nxm1 a b\n+ vss vss nfet w = 2 l=0.15 $ sized\n"
            "r1 a b 1k ; inline\n.ends amp\n")
    assert logical_lines(text) == [".subckt amp a b vss", "xm1 a b vss vss nfet w=2 l=0.15",
                                   "r1 a b 1k", ".ends amp"]
    with pytest.raises(MeasError, match="continuation line opens"):
        logical_lines("+ a b\n")


def test_subcircuits_are_found_once_with_their_ports_and_nets():
    lines = logical_lines(STAGE)
    assert defined(lines) == {"stage"}
    start, end = subckt(lines, "STAGE")
    assert (start, end) == (0, len(lines) - 1)
    assert ports(lines[start]) == ["vdd", "vss", "g3", "vcas3", "dout"]
    assert {"xps_c3", "dout", "vcas3"} <= nets(lines, "stage")


@pytest.mark.parametrize("text, message", [
    (".subckt a x\n.ends a\n.subckt a x\n.ends a\n", "defined 2 times"),
    (".subckt a x\nr1 x 0 1\n", "has no .ends"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "holds another definition"),
])
def test_a_subcircuit_that_is_not_one_whole_definition_is_an_error(text, message):
    with pytest.raises(MeasError, match=message):
        subckt(logical_lines(text), "a")


def test_one_instance_of_a_child():
    lines = logical_lines(".subckt top a b\nxu1 a b mid cell w=1\nr1 a b 1k\n.ends top\n")
    assert one_instance(lines, "top", "cell") == (1, "xu1", ["a", "b", "mid"])
    assert nodes("xu1 a B mid cell w=1".split()) == ["a", "b", "mid"]
    with pytest.raises(MeasError, match="2 instances of cell"):
        one_instance(lines[:2] + ["xu2 a b c cell"] + lines[2:], "top", "cell")


# ---- MOS fingers -------------------------------------------------------------
def test_fingers_are_found_by_their_nets_either_way_round():
    lines = logical_lines(STAGE)
    names = lambda found: [lines[k].split()[0] for k in found]   # noqa: E731
    assert names(mos_lines(lines, "stage", NFET, "xps_c3", "g3", "vss")) == ["X0", "X1"]
    assert names(mos_lines(lines, "stage", NFET, "dout", "vcas3", "xps_c3", "vss")) == ["X2"]
    assert mos_lines(lines, "stage", NFET, "dout", "vcas3", "xps_c3", "vdd") == []
    assert names(mos_lines(lines, "stage", "sky130_fd_pr__pfet_01v8", "dout", "vcas3", "xps_c3")) == ["X3"]


@pytest.mark.parametrize("line, count", [
    ("X0 d g s b nfet w=2 l=0.15", 1),
    ("X0 d g s b nfet w=512 l=0.15 nf=256", 256),
    ("X0 d g s b nfet w=4 l=0.15 nf=2 m=3", 6),
])
def test_finger_count_is_nf_times_m(line, count):
    assert finger_count(line.split(), "X0") == count


@pytest.mark.parametrize("line", ["X0 d g s b nfet nf=0", "X0 d g s b nfet m=1.5", "X0 d g s b nfet nf={n}"])
def test_a_finger_count_that_is_no_whole_number_is_an_error(line):
    with pytest.raises(MeasError, match="X0"):
        finger_count(line.split(), "X0")
