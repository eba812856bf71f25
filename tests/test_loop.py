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


# ---- cuts in the netlist text ------------------------------------------------
def mirror_lines():
    return loop.logical_lines((ROOT / "ip" / "bias_mirror.spice").read_text())


def test_the_copy_differs_from_the_mirror_only_by_the_cuts():
    lines = mirror_lines()
    start, end = loop.subckt(lines, "bias_mirror")
    original = lines[start:end + 1]
    copy = loop.broken_copy(lines).splitlines()

    assert copy[0].split()[1] == "bias_mirror_loop" and copy[-1] == ".ends bias_mirror_loop"
    assert copy[0].split()[2:] == original[0].split()[2:]
    probes = copy[-5:-1]
    assert probes == ["vloop_r3 d3r_r3 d3r dc 0 ac 0", "iloop_r3 0 d3r dc 0 ac 0",
                      "vloop_r1 vg1_r1 vg1 dc 0 ac 0", "iloop_r1 0 vg1 dc 0 ac 0"]
    body, before = copy[1:-5], original[1:-1]
    assert len(body) == len(before)
    changed = [(b, a) for b, a in zip(body, before) if b != " ".join(a.split())]
    assert sorted(line.split()[0] for line, _ in changed) == ["xm1u", "xmaa"]
    for line, old in changed:
        new_tokens, old_tokens = line.split(), old.split()
        diff = [k for k in range(len(new_tokens)) if new_tokens[k] != old_tokens[k]]
        assert diff == [2] and new_tokens[2] == old_tokens[2] + ("_r1" if new_tokens[0] == "xm1u" else "_r3")


def test_the_core_copy_points_only_its_mirror_at_the_copy():
    lines = loop.logical_lines((ROOT / "ip" / "snare_core.spice").read_text())
    renamed = loop.renamed(lines, "snare_core", "snare_core_loop")
    copy = loop.repointed(renamed, "snare_core_loop", "bias_mirror", "bias_mirror_loop").splitlines()
    assert copy[0].split()[:2] == [".subckt", "snare_core_loop"] and copy[-1] == ".ends snare_core_loop"
    assert copy[0].split()[2:] == lines[0].split()[2:] and len(copy) == len(lines)
    changed = [(new, old) for new, old in zip(copy[1:-1], lines[1:-1]) if new != old]
    assert len(changed) == 1
    new, old = changed[0]
    assert old.split()[-1] == "bias_mirror" and new.split() == old.split()[:-1] + ["bias_mirror_loop"]


def test_the_top_copy_points_only_its_core_at_the_copy():
    lines = loop.logical_lines((ROOT / "ip" / "snare_band.spice").read_text())
    copy = loop.repointed(lines).splitlines()
    assert len(copy) == len(lines)
    changed = [(new, old) for new, old in zip(copy, lines) if new != old]
    assert len(changed) == 1
    new, old = changed[0]
    assert old.split()[-1] == "snare_core" and new.split() == old.split()[:-1] + ["snare_core_loop"]


def test_logical_lines_join_continuations_and_drop_comments():
    text = ("* title\n.subckt amp a b vss\n* a comment\nxm1 a b\n+ vss vss nfet w = 2 l=0.15 $ sized\n"
            "r1 a b 1k ; inline\n.ends amp\n")
    assert loop.logical_lines(text) == [".subckt amp a b vss", "xm1 a b vss vss nfet w=2 l=0.15",
                                        "r1 a b 1k", ".ends amp"]


@pytest.mark.parametrize("text, message", [
    (".subckt bias_mirror a vss\nxmaa x d3r y vss nfet\n.ends bias_mirror\n", "0 instances xm1u"),
    (".subckt bias_mirror a vss\nxmaa x d3r y vss nfet\nxm1u m a vss vss nfet\n.ends bias_mirror\n",
     "terminal 2 is not on vg1"),
    (".subckt bias_mirror vg1 vss\nxmaa x d3r y vss nfet\nxmaa z d3r y vss nfet\n"
     "xm1u m vg1 vss vss nfet\n.ends bias_mirror\n", "2 instances xmaa"),
    (".subckt bias_mirror vg1 vss\nxmaa x d3r y vss nfet\nxm1u m vg1 vss vss nfet\nr1 d3r_r3 vss 1k\n"
     ".ends bias_mirror\n", "already has a net d3r_r3"),
    (".subckt other a\n.ends other\n", "bias_mirror is defined 0 times"),
])
def test_a_cut_that_does_not_fit_the_mirror_is_an_error(text, message):
    with pytest.raises(MeasError, match=message):
        loop.broken_copy(loop.logical_lines(text))


def test_a_core_without_one_mirror_is_an_error():
    text = ".subckt snare_core vdd vss\nxa vdd vss a b c d e f bias_mirror\nxb vdd vss a b c d e f bias_mirror\n.ends\n"
    with pytest.raises(MeasError, match="2 instances of bias_mirror"):
        loop.repointed(loop.logical_lines(text), "snare_core", "bias_mirror", "bias_mirror_loop")


# ---- cuts in the extracted core ----------------------------------------------
FLAT_CASE = ROOT / "tests" / "cases" / "loop_flat_core.spice"


def schematic_fingers():
    """The cuts' fingers as the bench derives them from ip/bias_mirror.spice and ip/snare_core.spice."""
    core = loop.logical_lines((ROOT / "ip" / "snare_core.spice").read_text())
    _, name, nodes = loop.one_instance(core, "snare_core", "bias_mirror")
    return {key: loop.finger_of(mirror_lines(), cut, name, nodes) for key, cut in loop.LOOPS.items()}


def test_the_fingers_of_the_cuts_come_from_the_schematic():
    fingers = schematic_fingers()
    nfet = "sky130_fd_pr__nfet_01v8"
    assert fingers["r3"] == loop.Finger(nfet, "xmir_ad", "xmir_d3r", "xmir_tl", "vss", 4, 10.0, 1.0)
    assert fingers["r1"] == loop.Finger(nfet, "xmir_m1d", "vg1", "vss", "vss", 1, 2.0, 0.15)


def test_the_flat_copy_moves_only_the_gates_of_the_cut():
    lines = loop.logical_lines(FLAT_CASE.read_text())
    copy = loop.flat_copy(lines, schematic_fingers()).splitlines()

    assert copy[0] == lines[0].replace("snare_core", "snare_core_loop", 1)
    assert copy[-1] == ".ends snare_core_loop"
    assert copy[-5:-1] == ["vloop_r3 xmir_d3r_r3 xmir_d3r dc 0 ac 0", "iloop_r3 0 xmir_d3r dc 0 ac 0",
                           "vloop_r1 vg1_r1 vg1 dc 0 ac 0", "iloop_r1 0 vg1 dc 0 ac 0"]
    body, before = copy[1:-5], lines[1:-1]
    assert len(body) == len(before)
    changed = {new.split()[0]: (new.split(), old.split()) for new, old in zip(body, before) if new != old}
    assert sorted(changed) == ["X1", "X2", "X3", "X4", "X7"]
    for name, (new, old) in changed.items():
        assert [k for k in range(len(new)) if new[k] != old[k]] == [2]
        assert new[2] == ("vg1_r1" if name == "X7" else "xmir_d3r_r3")


@pytest.mark.parametrize("old, new, message", [
    ("X3 xmir_ad xmir_d3r xmir_tl vss", "X3 xmir_ad xmir_d3r vss vss", "3 fingers .* 4 are needed"),
    (".ends snare_core", "X99 xmir_tl xmir_d3r xmir_ad vss sky130_fd_pr__nfet_01v8 w=10 l=1\n.ends",
     "5 fingers .* 4 are needed"),
    ("X7 xmir_m1d vg1 vss vss", "X7 xmir_m1d vg1 vss xmir_tl", "0 fingers .* gate vg1 .* 1 are needed"),
    (".ends snare_core", "X99 vss vg1 xmir_m1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends",
     "2 fingers .* gate vg1 .* 1 are needed"),
    ("ps=10.29 w=10 l=1\nX4", "ps=10.29 w=20 l=1\nX4", "X3 has w 20, not 10"),
    ("ps=4.58 w=2 l=0.15\nX8", "ps=4.58 w=2 l=0.5\nX8", "X7 has l 0.5, not 0.15"),
    ("Cw2 vg1", "Cw2 vg1_r1", "already has a net vg1_r1"),
])
def test_a_flat_cut_that_does_not_find_the_schematic_fingers_is_an_error(old, new, message):
    text = FLAT_CASE.read_text()
    assert text.count(old) == 1
    with pytest.raises(MeasError, match=message):
        loop.flat_copy(loop.logical_lines(text.replace(old, new)), schematic_fingers())


def test_a_cut_that_is_no_gate_of_a_mos_is_an_error():
    core = loop.logical_lines((ROOT / "ip" / "snare_core.spice").read_text())
    _, name, nodes = loop.one_instance(core, "snare_core", "bias_mirror")
    with pytest.raises(MeasError, match="xrc is no MOS with its gate on vg1"):
        loop.finger_of(mirror_lines(), loop.Cut("xrc", 1, "vg1"), name, nodes)


def test_the_bench_cuts_an_extracted_core_in_its_copy(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    bench = loop.Bench(tmp_path, header, FLAT_CASE, ROOT / "ip")
    try:
        assert bench.extracted and bench.probe_path == "xdut.xcore"
        assert bench.cut_nets == {"r3": "xmir_d3r", "r1": "vg1"}
        assert bench.held == {"vg1": "xdut.xcore.vg1", "vg3": "xdut.xcore.vg3"}
        whole, broken = bench.deck(False, ""), bench.deck(True, "")
    finally:
        bench.close()
    assert "snare_core.spice" not in whole + broken
    assert str(ROOT / "ip" / "snare_band.spice") in whole and "loop_copy" not in whole
    assert str(tmp_path / "loop_top.spice") in broken and str(tmp_path / "loop_copy.spice") in broken
    assert str(ROOT / "ip" / "snare_band.spice") not in broken
    assert (tmp_path / "loop_copy.spice").read_text().startswith(".subckt snare_core_loop ")


# ---- the bench's command -----------------------------------------------------
def test_no_environment_is_an_error_without_figures(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert loop.main([]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert out == ["error: SIGNOFF_DIR is not set"]


@pytest.mark.parametrize("text, message", [
    (".subckt driver vdd vss\n.ends driver\n", "error: the netlist defines neither snare_core"),
    (FLAT_CASE.read_text().replace("X3 xmir_ad", "* X3 xmir_ad"),
     "error: snare_core holds 3 fingers of sky130_fd_pr__nfet_01v8 with gate xmir_d3r"),
])
def test_a_netlist_without_the_cuts_is_an_error(tmp_path, monkeypatch, capsys, text, message):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert loop.main(["--ip-dir", str(ROOT / "ip")]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith(message)


# ---- the probes in ngspice ---------------------------------------------------
# An inverting stage driving two RC sections back to its own 1 Mohm input, cut
# and probed with the bench's own functions
TOY = """\
.subckt stage in out
rin in 0 1meg
e1 x 0 in 0 -1000
r1 x out 1k
.ends stage
.subckt toy vss
xin n1 n2 stage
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
    cuts = {"t": loop.Cut("xin", 0, "n1")}
    copy = loop.broken_copy(loop.logical_lines(TOY), name="toy", copy="toy_loop", loops=cuts)
    control = loop.ac_control("xdut", {key: cut.net for key, cut in cuts.items()})
    deck = "\n".join(["* toy loop", TOY, copy, "xdut 0 toy_loop", ".control", "set wr_singlescale",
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
