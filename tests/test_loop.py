# ------------------------------------------------------------------------------
# test_loop.py: loop bench, loop gain, margin and cuts
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from rfmeas import MeasError, ngspice  # noqa: E402
from rfmeas.netlist import logical_lines, nets, one_instance, ports, subckt  # noqa: E402

# Tv = (1 - v_load) / v_load cancels where |T| is small, so T read back from
# wrdata's nine digits is good to about this much absolute, far below |T| = 1.
FILE_FLOOR = 1e-7


# ---- synthetic responses -----------------------------------------------------
def two_pole(freq, dc_gain, f1, f2):
    """T = A / ((1 + jf/f1)(1 + jf/f2))."""
    freq = np.asarray(freq, dtype=float)
    return dc_gain / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def sweep(start=loop.F_START, stop=loop.F_STOP, points=loop.POINTS):
    """Log frequencies as ngspice's `ac dec` gives them."""
    decades = math.log10(stop / start)
    return start * 10.0 ** (np.arange(round(decades * points) + 1) / points)


def write_wrdata(path, freq, name, values):
    """One complex vector in ngspice's wrdata layout (wr_singlescale, wr_vecnames)."""
    rows = [f" frequency       {name}       {name}"]
    rows += [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq, values)]
    Path(path).write_text("\n".join(rows) + "\n")


def runs_of(gain_model, freq, drive_impedance, load_impedance):
    """(v_load, i_probe) of the two runs for a loop A(f) from Zs into Zl.

    The drive side's open voltage is -A v_load behind Zs; the gate side is Zl.
    Voltage run: v_load - v_drive = 1. Current run: 1 A into the drive side.
    """
    a = gain_model(freq)
    zs, zl = drive_impedance(freq), load_impedance(freq)
    v_load = 1.0 / (1.0 + a + zs / zl)
    v_node = 1.0 / (1.0 / zl + (1.0 + a) / zs)
    return v_load, -v_node / zl


# ---- loop gain ---------------------------------------------------------------
def test_double_injection_gives_the_return_ratio_of_a_loaded_loop():
    freq = sweep()
    gain = lambda f: two_pole(f, 300.0, 2e4, 5e7)          # noqa: E731
    zs = lambda f: 2.7e3 / (1 + 1j * f / 1e9)               # noqa: E731
    zl = lambda f: 1.0 / (2j * np.pi * f * 0.35e-12)        # noqa: E731
    v_load, i_probe = runs_of(gain, freq, zs, zl)
    measured = loop.loop_gain(loop.voltage_ratio(v_load), loop.current_ratio(i_probe))
    true = gain(freq) * zl(freq) / (zs(freq) + zl(freq))
    assert np.max(np.abs(measured / true - 1)) < 1e-9


def test_double_injection_holds_when_the_cut_is_at_low_impedance():
    freq = sweep()
    gain = lambda f: two_pole(f, 50.0, 1e5, 1e8)            # noqa: E731
    zs = lambda f: np.full(f.shape, 1e6 + 0j)               # noqa: E731
    zl = lambda f: np.full(f.shape, 1e3 + 0j)               # noqa: E731
    v_load, i_probe = runs_of(gain, freq, zs, zl)
    measured = loop.loop_gain(loop.voltage_ratio(v_load), loop.current_ratio(i_probe))
    true = gain(freq) * 1e3 / (1e6 + 1e3)
    assert np.max(np.abs(measured / true - 1)) < 1e-6
    # one injection alone fails here
    assert np.max(np.abs(loop.voltage_ratio(v_load) / true - 1)) > 10


# ---- margin ------------------------------------------------------------------
def test_margin_of_a_two_pole_loop_crossing_at_its_second_pole():
    # |T(f2)| = 1 with A = sqrt(2 (1 + (f2/f1)^2)); PM = 180 - atan(f2/f1) - 45 deg
    f1, f2 = 1e4, 1e7
    dc_gain = math.sqrt(2.0 * (1.0 + (f2 / f1) ** 2))
    freq = sweep(10.0)
    pm, crossover, dc_db = loop.margin(freq, two_pole(freq, dc_gain, f1, f2))
    assert pm == pytest.approx(135.0 - math.degrees(math.atan(f2 / f1)), abs=0.02)
    assert crossover == pytest.approx(f2, rel=2e-3)
    assert dc_db == pytest.approx(20 * math.log10(dc_gain), abs=1e-4)


def test_margin_of_a_single_pole_loop_is_near_ninety_degrees():
    # crossover at f1 sqrt(A^2 - 1), margin 180 - atan(sqrt(A^2 - 1))
    freq = sweep()
    pm, crossover, _ = loop.margin(freq, two_pole(freq, 1000.0, 1e4, 1e15))
    assert pm == pytest.approx(180.0 - math.degrees(math.atan(math.sqrt(1000.0 ** 2 - 1))), abs=1e-3)
    assert crossover == pytest.approx(1e4 * math.sqrt(1000.0 ** 2 - 1), rel=1e-3)


def test_the_least_margin_over_every_crossing_is_taken():
    # first crossing at 1 MHz with 90 deg; a bump above 1 from 100 to 200 MHz with 10 deg
    freq = sweep()
    log_f = np.log10(freq)
    db = np.where(log_f < 7, 20.0 * (6 - log_f), -20.0)
    bump = (log_f > 7.9) & (log_f < 8.4)
    db[bump] = 3.0 - 40.0 * np.abs(log_f[bump] - 8.15)
    phase = np.where(log_f < 7.5, -90.0, -170.0)
    gain = 10 ** (db / 20) * np.exp(1j * np.radians(phase))
    pm, crossover, _ = loop.margin(freq, gain)
    assert pm == pytest.approx(10.0, abs=1e-9)
    assert 1e8 < crossover < 2e8


def test_an_unstable_crossing_gives_a_negative_margin():
    freq = sweep()
    gain = two_pole(freq, 1e4, 1e3, 1e4) / (1 + 1j * freq / 1e4)
    pm, _, _ = loop.margin(freq, gain)
    assert pm < 0


@pytest.mark.parametrize("gain, message", [
    (lambda f: two_pole(f, 0.5, 1e4, 1e8), "never crosses 1"),
    (lambda f: two_pole(f, 1e9, 1e4, 1e15), "still at or above 1"),
    (lambda f: two_pole(f, -100.0, 1e4, 1e8), "not negative feedback"),
    (lambda f: np.where(f > 1e6, np.nan, 1.0) * two_pole(f, 100.0, 1e4, 1e8), "not finite"),
    (lambda f: np.where(f > 1e6, 0.0, 1.0) * two_pole(f, 100.0, 1e4, 1e8), "zero"),
])
def test_a_loop_without_a_true_margin_is_an_error(gain, message):
    freq = sweep()
    with pytest.raises(MeasError, match=message):
        loop.margin(freq, gain(freq))


def test_frequencies_must_rise():
    freq = sweep()[::-1]
    with pytest.raises(MeasError, match="do not rise"):
        loop.margin(freq, two_pole(freq, 100.0, 1e4, 1e8))


def test_figures_name_the_least_loop():
    figures = loop.figures_of({"r3": (62.0, 7.5e6, 51.8), "r1": (48.0, 16.9e6, 21.8)})
    assert set(figures) == set(loop.FIGURES)
    assert figures["pm_deg"] == 48.0 and figures["ugf_mhz"] == pytest.approx(16.9)
    assert figures["pm_r3_deg"] == 62.0 and figures["dc_gain_r1_db"] == 21.8


# ---- output files ------------------------------------------------------------
@pytest.fixture
def good_runs(tmp_path):
    """A folder holding both runs of loop r3 for a known loaded two-pole loop."""
    freq = sweep()
    gain = lambda f: two_pole(f, 300.0, 2e4, 5e7)          # noqa: E731
    v_load, i_probe = runs_of(gain, freq, lambda f: np.full(f.shape, 2.7e3 + 0j),
                              lambda f: np.full(f.shape, 1e9 + 0j))
    write_wrdata(tmp_path / "loop_r3_v.dat", freq, "vload", v_load)
    write_wrdata(tmp_path / "loop_r3_i.dat", freq, "iprobe", i_probe)
    return tmp_path, gain(freq) * 1e9 / (1e9 + 2.7e3)


def test_files_give_the_loop_gain(good_runs):
    folder, true = good_runs
    freq, gain = loop.loop_response(folder, "r3")
    assert len(freq) == 701
    assert np.all(np.abs(gain - true) <= 1e-6 * np.abs(true) + FILE_FLOOR)


def test_a_missing_file_fails(good_runs):
    folder, _ = good_runs
    (folder / "loop_r3_i.dat").unlink()
    with pytest.raises(MeasError, match="missing"):
        loop.loop_response(folder, "r3")


def test_a_garbled_file_fails(good_runs):
    folder, _ = good_runs
    path = folder / "loop_r3_v.dat"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError, match="garbled"):
        loop.loop_response(folder, "r3")


def test_a_truncated_file_fails(good_runs):
    folder, _ = good_runs
    path = folder / "loop_r3_v.dat"
    path.write_text(path.read_text()[:-7])
    with pytest.raises(MeasError, match="truncated"):
        loop.loop_response(folder, "r3")


def test_an_empty_file_fails(good_runs):
    folder, _ = good_runs
    (folder / "loop_r3_i.dat").write_text("")
    with pytest.raises(MeasError, match="empty"):
        loop.loop_response(folder, "r3")


def test_runs_on_different_frequencies_fail(good_runs):
    folder, _ = good_runs
    freq = sweep() * 1.01
    write_wrdata(folder / "loop_r3_i.dat", freq, "iprobe", np.full(freq.shape, -0.5 + 0j))
    with pytest.raises(MeasError, match="different frequencies"):
        loop.loop_response(folder, "r3")


def test_a_short_sweep_fails(tmp_path):
    freq = sweep(stop=1e9)
    write_wrdata(tmp_path / "loop_r3_v.dat", freq, "vload", np.full(freq.shape, 0.01 + 0j))
    write_wrdata(tmp_path / "loop_r3_i.dat", freq, "iprobe", np.full(freq.shape, -0.5 + 0j))
    with pytest.raises(MeasError, match="the sweep covers"):
        loop.loop_response(tmp_path, "r3")


# ---- checks of the copy and the bias -----------------------------------------
def test_the_copy_must_hold_the_operating_point():
    whole = {"iref_ua": 64.0, "vg1": 0.93, "vg3": 1.15}
    loop.check_copy(whole, dict(whole, vg3=1.15 + 0.5e-6))
    with pytest.raises(MeasError, match="moves vg3"):
        loop.check_copy(whole, dict(whole, vg3=1.15 + 2e-6))
    with pytest.raises(MeasError, match="moves vg1"):
        loop.check_copy(whole, dict(whole, vg1=math.nan))


def test_the_copy_must_hold_the_closed_loop_impedance():
    z = {"vg1": np.array([1e4 + 1e3j, 5e2 - 3e3j]), "vg3": np.array([2e5 + 0j, 1e3 - 1e4j])}
    assert max(loop.check_impedance(z, {k: v * (1 + 1e-9) for k, v in z.items()}).values()) < 1e-8
    with pytest.raises(MeasError, match="impedance at vg3"):
        loop.check_impedance(z, dict(z, vg3=z["vg3"] * 1.001))
    with pytest.raises(MeasError, match="no finite"):
        loop.check_impedance(z, dict(z, vg1=z["vg1"] * math.nan))


def test_a_dead_bias_is_an_error():
    loop.check_bias({"iref_ua": 37.0}, "whole IP")
    for dead in (14.9, 0.0, -3.0, math.nan):
        with pytest.raises(MeasError, match="dead bias"):
            loop.check_bias({"iref_ua": dead}, "whole IP")


# ---- cuts in the mirror schematic --------------------------------------------
def mirror_lines():
    return logical_lines((ROOT / "ip" / "bias_mirror.spice").read_text())


def schematic_fingers(names=None):
    return {key: loop.unit_finger(mirror_lines(), unit, names) for key, unit in loop.STACKS.items()}


def changed_lines(new, old):
    """{instance: (new tokens, old tokens)} of the lines that differ, same count."""
    assert len(new) == len(old)
    return {a.split()[0]: (a.split(), b.split()) for a, b in zip(new, old) if a.split() != b.split()}


def test_the_units_of_the_stacks_come_from_the_schematic():
    fingers = schematic_fingers()
    nfet = "sky130_fd_pr__nfet_01v8"
    assert fingers["r1"] == loop.Finger(nfet, "m1d", "vg1", "vss", "vss", 1, 2.0, 0.15)
    assert fingers["r3"] == loop.Finger(nfet, "m3d", "vg3", "vss", "vss", 1, 2.0, 0.15)


def test_the_mirror_cut_moves_only_the_gates_of_the_units():
    lines = mirror_lines()
    start, end = subckt(lines, "bias_mirror")
    copy = loop.cut(lines, "bias_mirror", schematic_fingers())
    assert copy[:start + 1] == lines[:start + 1] and copy[-1] == lines[end]
    assert copy[-5:-1] == ["vloop_r1 vg1_r1 vg1 dc 0 ac 0", "iloop_r1 0 vg1 dc 0 ac 0",
                           "vloop_r3 vg3_r3 vg3 dc 0 ac 0", "iloop_r3 0 vg3 dc 0 ac 0"]
    changed = changed_lines(copy[:-5], lines[:-1])
    assert sorted(changed) == ["xm1u", "xm3u"]
    for name, (new, old) in changed.items():
        assert [k for k in range(len(new)) if new[k] != old[k]] == [2]
        assert new[2] == old[2] + ("_r1" if name == "xm1u" else "_r3")


@pytest.mark.parametrize("text, unit, message", [
    (".subckt bias_mirror vg1 vss\nxm2u vg1 c m vss nfet w=2 l=0.15\n.ends\n", "xm1u", "0 instances xm1u"),
    (".subckt bias_mirror vg1 vss\nxm1u m vg1 vss vss nfet w=2 l=0.15\nxm1u m vg1 vss vss nfet w=2 l=0.15\n"
     ".ends\n", "xm1u", "2 instances xm1u"),
    (".subckt bias_mirror vg1 vss\nxm1u m a vss vss nfet w=2 l=0.15\n.ends\n", "xm1u",
     "xm1u is no MOS with its gate on vg1 or vg3"),
    (".subckt bias_mirror vg1 vss\nxm1u m vg1 vss vss nfet w=2 l=0.15 nf=1.5\n.ends\n", "xm1u",
     "not whole counts"),
    (".subckt other a\n.ends other\n", "xm1u", "bias_mirror is defined 0 times"),
])
def test_a_unit_that_does_not_fit_the_mirror_is_an_error(text, unit, message):
    with pytest.raises(MeasError, match=message):
        loop.unit_finger(logical_lines(text), unit)


def test_a_cut_that_is_no_gate_of_a_mos_is_an_error():
    with pytest.raises(MeasError, match="xrc is no MOS"):
        loop.unit_finger(mirror_lines(), "xrc")


def test_a_cut_onto_a_net_that_exists_is_an_error():
    lines = mirror_lines()
    lines.insert(2, "xextra vg3_r3 vss vss sky130_fd_pr__res_high_po w=0.69 l=54")
    with pytest.raises(MeasError, match="already has a net vg3_r3"):
        loop.cut(lines, "bias_mirror", schematic_fingers())


# ---- cuts in the extracted core ----------------------------------------------
FLAT_CASE = ROOT / "tests" / "cases" / "loop_flat_core.spice"


def flat_fingers():
    """The units' fingers as the bench names them in the flat core, through xmir's nodes."""
    core = logical_lines((ROOT / "ip" / "snare_core.spice").read_text())
    _, name, nodes = one_instance(core, "snare_core", "bias_mirror")
    mirror_ports = ports(mirror_lines()[subckt(mirror_lines(), "bias_mirror")[0]])
    outside = dict(zip(mirror_ports, nodes))
    return schematic_fingers({net: outside.get(net, f"{name}_{net}") for net in nets(mirror_lines(), "bias_mirror")})


def test_the_flat_fingers_take_the_core_names():
    fingers = flat_fingers()
    assert fingers["r1"][1:5] == ("xmir_m1d", "vg1", "vss", "vss")
    assert fingers["r3"][1:5] == ("xmir_m3d", "vg3", "vss", "vss")


def test_the_flat_cut_moves_only_the_gates_of_the_units():
    lines = logical_lines(FLAT_CASE.read_text())
    copy = loop.cut(lines, "snare_core", flat_fingers())
    assert copy[0] == lines[0] and copy[-1] == ".ends snare_core"
    assert copy[-5:-1] == ["vloop_r1 vg1_r1 vg1 dc 0 ac 0", "iloop_r1 0 vg1 dc 0 ac 0",
                           "vloop_r3 vg3_r3 vg3 dc 0 ac 0", "iloop_r3 0 vg3 dc 0 ac 0"]
    changed = changed_lines(copy[:-5], lines[:-1])
    assert sorted(changed) == ["X3", "X5"]
    for name, (new, old) in changed.items():
        assert [k for k in range(len(new)) if new[k] != old[k]] == [2]
        assert new[2] == ("vg1_r1" if name == "X3" else "vg3_r3")


def test_a_unit_split_into_fingers_is_cut_whole():
    # a two-finger unit drawn as two lines, or as one line with nf=2
    fingers = dict(flat_fingers(), r3=flat_fingers()["r3"]._replace(count=2))
    text = FLAT_CASE.read_text()
    split = text.replace(".ends", "X99 xmir_m3d vg3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends")
    changed = changed_lines(loop.cut(logical_lines(split), "snare_core", fingers)[:-5],
                            logical_lines(split)[:-1])
    assert sorted(changed) == ["X3", "X5", "X99"]
    one_line = text.replace("ps=4.58 w=2 l=0.15\nX6", "ps=4.58 w=4 l=0.15 nf=2\nX6")
    assert one_line != text
    changed = changed_lines(loop.cut(logical_lines(one_line), "snare_core", fingers)[:-5],
                            logical_lines(one_line)[:-1])
    assert sorted(changed) == ["X3", "X5"]


@pytest.mark.parametrize("old, new, message", [
    ("X5 vss vg3 xmir_m3d vss", "X5 vss vg3 xmir_m3d xmir_s4r", "0 fingers .* gate vg3 .* 1 are needed"),
    ("X3 vss vg1 xmir_m1d vss", "X3 vss g3 xmir_m1d vss", "0 fingers .* gate vg1 .* 1 are needed"),
    (".ends snare_core", "X99 vss vg1 xmir_m1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends",
     "2 fingers .* gate vg1 .* 1 are needed"),
    ("ps=4.58 w=2 l=0.15\nX6", "ps=4.58 w=3 l=0.15\nX6", "X5 has w 3 a finger, not 2"),
    ("ps=4.58 w=2 l=0.15\nX4", "ps=4.58 w=2 l=0.5\nX4", "X3 has l 0.5 a finger, not 0.15"),
    ("Cw1 vg1", "Cw1 vg1_r1", "already has a net vg1_r1"),
])
def test_a_flat_cut_that_does_not_find_the_schematic_fingers_is_an_error(old, new, message):
    text = FLAT_CASE.read_text()
    assert text.count(old) == 1
    with pytest.raises(MeasError, match=message):
        loop.cut(logical_lines(text.replace(old, new)), "snare_core", flat_fingers())


# ---- the bench on either netlist ---------------------------------------------
def models(folder):
    header = Path(folder) / "header.spice"
    header.write_text("* models\n")
    return header


def test_the_bench_cuts_an_extracted_core(tmp_path):
    bench = loop.Bench(tmp_path, models(tmp_path), FLAT_CASE, ROOT / "ip")
    try:
        assert bench.extracted and bench.probe_path == "xdut.xcore"
        assert bench.cut_nets == {"r1": "vg1", "r3": "vg3"}
        assert bench.held == {"vg1": "xdut.xcore.vg1", "vg3": "xdut.xcore.vg3"}
        assert [path.name for path in bench.levels] == ["ind_q10.spice", "snare_band.spice"]
    finally:
        bench.close()
    copy = logical_lines((tmp_path / "loop_cut.spice").read_text())
    assert sorted(changed_lines(copy[:-5], logical_lines(FLAT_CASE.read_text())[:-1])) == ["X3", "X5"]


def test_the_bench_cuts_the_mirror_schematic(tmp_path):
    leaves = ("bias_ref", "bias_mirror", "driver", "interstage", "power_stage", "snare_core")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "ip" / f"{leaf}.spice").read_text() for leaf in leaves))
    bench = loop.Bench(tmp_path, models(tmp_path), cells, ROOT / "ip")
    try:
        assert not bench.extracted and bench.probe_path == "xdut.xcore.xmir"
        assert bench.cut_nets == {"r1": "vg1", "r3": "vg3"}
        assert bench.held == {"vg1": "xdut.xcore.vg1", "vg3": "xdut.xcore.vg3"}
    finally:
        bench.close()
    copy = logical_lines((tmp_path / "loop_cut.spice").read_text())
    original = logical_lines(cells.read_text())
    _, end = subckt(original, "bias_mirror")
    assert copy[end:end + 4] == ["vloop_r1 vg1_r1 vg1 dc 0 ac 0", "iloop_r1 0 vg1 dc 0 ac 0",
                                 "vloop_r3 vg3_r3 vg3 dc 0 ac 0", "iloop_r3 0 vg3 dc 0 ac 0"]
    assert sorted(changed_lines(copy[:end] + copy[end + 4:], original)) == ["xm1u", "xm3u"]


# ---- the bench's command -----------------------------------------------------
def test_no_environment_is_an_error_without_figures(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert loop.main([]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert out == ["error: SIGNOFF_DIR is not set"]


@pytest.mark.parametrize("text, message", [
    (".subckt driver vdd vss\n.ends driver\n", "error: the netlist defines neither snare_core"),
    (FLAT_CASE.read_text().replace("X5 vss", "* X5 vss"),
     "error: snare_core holds 0 fingers of sky130_fd_pr__nfet_01v8 with gate vg3"),
    (FLAT_CASE.read_text() + (ROOT / "ip" / "snare_band.spice").read_text(),
     "error: the netlist defines snare_band"),
])
def test_a_netlist_without_the_cuts_is_an_error(tmp_path, monkeypatch, capsys, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(models(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert loop.main(["--ip-dir", str(ROOT / "ip")]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith(message)


# ---- the probes in ngspice ---------------------------------------------------
# An inverting stage, drawn as a four-terminal device, driving two RC sections
# back to its own 1 Mohm input; cut and probed with the bench's own functions
TOY = """\
.subckt stage d g s b w=1 l=1
rin g s 1meg
e1 x s g s -1000
r1 x d 1k
.ends stage
.subckt toy vss
xin n2 n1 vss vss stage w=1 l=1
c1 n2 vss 1n
r2 n2 n1 1k
c2 n1 vss 1p
.ends toy
"""


def toy_gain(freq):
    """The toy's return ratio at the cut, by hand: 1000 through the RC ladder into 1 Mohm."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    z_n1 = 1.0 / (s * 1e-12 + 1.0 / 1e6)
    z_branch = 1e3 + z_n1
    z_n2 = 1.0 / (s * 1e-9 + 1.0 / z_branch)
    return 1000.0 * z_n2 / (1e3 + z_n2) * z_n1 / z_branch


def test_the_probes_measure_a_known_loop_in_ngspice(tmp_path):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the suite needs it and never skips")
    fingers = {"t": loop.Finger("stage", "n2", "n1", "vss", "vss", 1, 1.0, 1.0)}
    copy = loop.cut(logical_lines(TOY), "toy", fingers)
    control = loop.ac_control("xdut", {"t": "n1"})
    deck = "\n".join(["* toy loop", *copy, "xdut 0 toy", ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, ".endc", ".end", ""])
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run([exe, "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and not ngspice.errors(done.stdout + done.stderr)

    freq, gain = loop.loop_response(tmp_path, "t")
    assert np.all(np.abs(gain - toy_gain(freq)) <= 1e-5 * np.abs(toy_gain(freq)) + FILE_FLOOR)
    pm, crossover, dc_db = loop.margin(freq, gain)
    pm_true, crossover_true, dc_true = loop.margin(freq, toy_gain(freq))
    assert pm == pytest.approx(pm_true, abs=1e-3) and 0 < pm < 90
    assert crossover == pytest.approx(crossover_true, rel=1e-5)
    assert dc_db == pytest.approx(dc_true, abs=1e-4)
