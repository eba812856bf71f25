# ------------------------------------------------------------------------------
# test_comp.py: tests of the comp command bench
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = Path(__file__).resolve().parent / "cases" / "comp_standin"
sys.path.insert(0, str(ROOT / "benches"))

import comp  # noqa: E402
from rfmeas import MeasError, netlist, ngspice  # noqa: E402

F0 = comp.F0


# ---- node names --------------------------------------------------------------
def test_schematic_names_are_unchanged():
    for terminals in comp.DEVICES.values():
        for node in terminals:
            assert comp.node_name(node) == node


@pytest.mark.parametrize("node, flat", [
    ("xdut.xcore.xdrv.s2", "xdut.xcore.xdrv_s2"),
    ("xdut.xcore.xdrv.g1i", "xdut.xcore.xdrv_g1i"),
    ("xdut.xcore.vcas", "xdut.xcore.vcas"),          # the core's own net keeps its name
    ("xdut.xcore.g3", "xdut.xcore.g3"),
    ("xdut.xcore.xps.c3", "xdut.xcore.xps_c3"),       # the cascode node
    ("xdut.d2", "xdut.d2"),                          # above the core: unchanged
    ("xdut.dout", "xdut.dout"),
    ("0", "0"),
    ("xdut.xcore.xmir.xa.n", "xdut.xcore.xmir_xa_n"),  # deeper levels join with _
    ("xdut.xcore2.xdrv.s2", "xdut.xcore2.xdrv.s2"),  # another instance, not the core
])
def test_extracted_names_flatten_below_the_core(node, flat):
    assert comp.node_name(node, extracted=True) == flat


def test_stress_nodes_are_the_eight_distinct_non_ground_terminals():
    assert comp.NODES == ["xdut.xcore.xdrv.s2", "xdut.xcore.xdrv.g1i", "xdut.d2", "xdut.xcore.vcas",
                          "xdut.xcore.xps.c3", "xdut.xcore.g3", "xdut.dout", "xdut.xcore.vcas3"]
    flat = [comp.node_name(node, extracted=True) for node in comp.NODES]
    assert flat == ["xdut.xcore.xdrv_s2", "xdut.xcore.xdrv_g1i", "xdut.d2", "xdut.xcore.vcas",
                    "xdut.xcore.xps_c3", "xdut.xcore.g3", "xdut.dout", "xdut.xcore.vcas3"]


# ---- vdsat devices -----------------------------------------------------------
FLAT_CORE = ROOT / "tests" / "cases" / "loop_flat_core.spice"


def test_vdsat_devices_by_path_in_the_schematic():
    assert comp.saturation_paths([], extracted=False) == {"M3": "xdut.xcore.xps.xm3",
                                                          "M4": "xdut.xcore.xps.xm4"}


def test_vdsat_devices_by_their_nets_in_the_extraction():
    # X8 and X9 are M3's fingers, X10 is M4's; the first listed is taken
    lines = netlist.logical_lines(FLAT_CORE.read_text())
    assert comp.saturation_paths(lines, extracted=True) == {"M3": "xdut.xcore.x8", "M4": "xdut.xcore.x10"}


@pytest.mark.parametrize("old, new, device", [
    ("X10 dout vcas3 xps_c3", "X10 dout vcas xps_c3", "M4"),
    ("X8 xps_c3 g3 vss", "X8 xps_c3 g3 xps_c3", "M3"),
])
def test_a_missing_vdsat_device_is_an_error(old, new, device):
    text = FLAT_CORE.read_text().replace(old, new).replace("X9 vss g3 xps_c3", "X9 vss vg3 xps_c3")
    with pytest.raises(MeasError, match=f"a finger of {device}"):
        comp.saturation_paths(netlist.logical_lines(text), extracted=True)


# ---- powers ------------------------------------------------------------------
def test_power_conversions():
    assert comp.pout_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert comp.pavail_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    for p in (-30.0, -7.3, 2.0):
        assert comp.pavail_dbm(comp.emf_for(p)) == pytest.approx(p, abs=1e-9)
    with pytest.raises(MeasError):
        comp.dbm(0.0)


# ---- drive search ------------------------------------------------------------
def rapp(gain_db, psat_dbm, p=2.0):
    """Pout(Pavail) in dBm of a Rapp AM-AM curve: linear gain, smooth saturation."""
    def measure(pin_dbm):
        lin = 10 ** ((pin_dbm + gain_db) / 10)
        sat = 10 ** (psat_dbm / 10)
        return 10 * math.log10(lin / (1 + (lin / sat) ** p) ** (1 / p))
    return measure


def test_first_drive_is_target_less_s21_and_a_linear_chain_needs_one():
    seen = []

    def linear(pin):
        seen.append(pin)
        return pin + 14.0
    history = comp.search(linear, 14.0)
    assert len(history) == 1 and seen == [pytest.approx(2.0 - 14.0)]


def test_one_point_steps_with_slope_one():
    assert comp.next_pavail([(-12.0, 1.0)]) == pytest.approx(-11.0)


def test_secant_is_exact_on_a_straight_line():
    line = [(x, 0.8 * x + 11.0) for x in (-12.0, -11.0)]
    x = comp.next_pavail(line)
    assert 0.8 * x + 11.0 == pytest.approx(2.0)


def test_steps_are_held_to_the_slope_range_and_the_largest_step():
    flat = [(-12.0, 1.0), (-11.0, 1.0)]                    # saturated: slope 0
    assert comp.next_pavail(flat) == pytest.approx(-11.0 + comp.MAX_STEP_DB)
    falling = [(-12.0, 1.5), (-11.0, 1.0)]                 # negative slope: held at the least
    assert comp.next_pavail(falling) == pytest.approx(-11.0 + min(1.0 / comp.SLOPE_RANGE[0],
                                                                  comp.MAX_STEP_DB))
    near_top = [(comp.MAX_PAVAIL_DBM - 1, -5.0)]
    assert comp.next_pavail(near_top) == comp.MAX_PAVAIL_DBM


@pytest.mark.parametrize("gain, psat", [(14.0, 12.0), (14.0, 5.0), (8.0, 4.0), (20.0, 3.5)])
def test_search_meets_the_tolerance_within_four_transients(gain, psat):
    history = comp.search(rapp(gain, psat), gain)
    assert len(history) <= comp.MAX_TRANSIENTS
    assert abs(history[-1][1] - comp.TARGET_DBM) <= comp.TOL_DB


def test_chain_that_cannot_give_2_dbm_is_an_error_naming_the_pout():
    measure = rapp(14.0, 1.0, p=8)   # saturates hard at 1 dBm
    outs = []

    def record(pin):
        outs.append(measure(pin))
        return outs[-1]
    with pytest.raises(MeasError) as err:
        comp.search(record, 14.0)
    assert len(outs) == comp.MAX_TRANSIENTS
    assert f"{outs[-1]:.3f} dBm out" in str(err.value)


def test_last_transient_within_0p2_db_still_reports():
    outs = iter([1.5, 1.8, 2.12, 1.9])   # never within 0.05 dB; the last is 0.1 dB off
    history = comp.search(lambda pin: next(outs), 12.0)
    assert len(history) == 4 and history[-1][1] == 1.9
    outs = iter([1.5, 1.8, 2.12, 1.75])
    with pytest.raises(MeasError):
        comp.search(lambda pin: next(outs), 12.0)


def rapp_change(gain, psat):
    """Gain change in dB of a Rapp chain (p = 2) at pavail dBm available."""
    chain = rapp(gain, psat)
    return lambda pavail: chain(pavail) - pavail - gain


@pytest.mark.parametrize("gain,psat", [(14.0, 8.0), (18.0, 12.0), (16.0, 6.0)])
def test_compression_search_lands_on_1_db(gain, psat):
    history = comp.search_compression(rapp_change(gain, psat), gain)
    assert abs(history[-1][1] - comp.P1DB_DB) <= comp.TOL_DB
    assert len(history) <= comp.P1DB_TRANSIENTS


def test_a_chain_that_never_compresses_is_an_error():
    with pytest.raises(MeasError, match="compression search"):
        comp.search_compression(lambda pavail: 0.0, 14.0)


def test_join_writes_one_line_a_corner_and_refuses_a_missing_one(tmp_path):
    figures = ", ".join(f"{name}={k + 1}" for k, name in enumerate(comp.P1DB_FIGURES))
    (tmp_path / "sim_tt.log").write_text(f"== signoff sim\np1db tt: {figures}\n")
    out = tmp_path / "p1db.csv"
    assert comp.join(tmp_path, ["tt"], out) == 1
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# p1db.csv: generated by")
    assert lines[-1] == "tt," + ",".join(str(k + 1) for k in range(len(comp.P1DB_FIGURES)))
    with pytest.raises(MeasError, match="ss_cold"):
        comp.join(tmp_path, ["tt", "ss_cold"], out)


def test_a_chain_without_gain_is_not_driven():
    with pytest.raises(MeasError, match="would need"):
        comp.search(lambda pin: pin, 2.0 - comp.MAX_PAVAIL_DBM - 1.0)


# ---- reductions of a made-up transient ---------------------------------------
def made_up(t0=comp.TSAVE, t1=comp.TSTOP, step=2.5e-12, seed=7):
    """An uneven time axis like ngspice's over the saved span."""
    steps = np.random.default_rng(seed).uniform(0.6 * step, step, int((t1 - t0) / (0.6 * step)))
    t = t0 + np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t1]
    return np.append(t, t1)


def test_peaks_of_every_pair_inside_the_window():
    t = made_up()
    w = 2 * np.pi * F0 * t
    volts = {
        "xdut.xcore.xdrv.s2": 0.6 + 0 * w,
        "xdut.xcore.xdrv.g1i": 0.8 + 0.05 * np.sin(w),
        "xdut.d2": 0.9 - 0.6 * np.sin(w),              # down to 0.3 V under vcas 1.3 V
        "xdut.xcore.vcas": 1.3 + 0 * w,
        "xdut.xcore.xps.c3": 0.5 + 0.02 * np.sin(w),
        "xdut.xcore.g3": 0.8 + 0.1 * np.sin(w),
        "xdut.dout": 1.2 + 0.1 * np.sin(w),
        "xdut.xcore.vcas3": 1.4 + 0 * w,
    }
    found = comp.peaks(t, volts)
    assert len(found) == 4 * 3
    assert max(found, key=found.get) == ("M2", "vgd") and found["M2", "vgd"] == pytest.approx(1.0, abs=2e-3)
    assert found["M2", "vds"] == pytest.approx(0.9, abs=2e-3)
    assert found["M3", "vds"] == pytest.approx(0.52, abs=2e-3)
    assert found["M3", "vgs"] == pytest.approx(0.9, abs=2e-3)
    assert found["M4", "vds"] == pytest.approx(0.78, abs=2e-3)
    # M4's drain swings to 1.95 V against c3; a 3 V spike before the window must not count
    volts["xdut.dout"] = np.where(t < 15e-9, 3.0, 1.5 - 0.45 * np.sin(w))
    found = comp.peaks(t, volts)
    assert max(found, key=found.get) == ("M4", "vds")
    assert found["M4", "vds"] == pytest.approx(1.0 + 0.47, abs=2e-3)


def test_reduce_transient_figures():
    t = made_up()
    w = 2 * np.pi * F0 * t
    vdd, amp, vpk = 1.8, 0.3, 0.4
    data = {"time": t,
            "vout": vpk * np.cos(w + 0.3) + 0.02 * np.cos(2 * w),
            "vsrc": amp * np.sin(w),
            "vsup": vdd + 0 * t,
            "isup": -(0.035 + 0.004 * np.sin(w)),       # negative, as ngspice gives it
            "iref": 100e-6 + 0 * t,
            "i3": -(0.024 + 0.003 * np.cos(w))}
    for k, column in enumerate(comp.COLUMNS.values()):
        data[column] = 0.5 + 0.1 * k + 0.2 * np.sin(w)
    figures, where = comp.reduce_transient(data)
    # The DFT interpolates linearly between about 100 points a period, which reads a
    # sine about 0.003 dB low; the source and the output share the error, so G does not.
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(vpk ** 2 / 100 / 1e-3), abs=5e-3)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(amp ** 2 / 400 / 1e-3), abs=5e-3)
    assert figures["pdc_mw"] == pytest.approx(1.8 * 35.0, rel=1e-4)
    assert figures["i3_ma"] == pytest.approx(24.0, rel=1e-4)
    assert figures["iref_ua"] == pytest.approx(100.0, rel=1e-9)
    assert figures["vdd_v"] == pytest.approx(vdd)
    # nodes 0.5 V to 1.2 V in COLUMNS order, swinging together: g3 peaks highest
    assert where == "M3 vgs" and figures["vstress_v"] == pytest.approx(1.0 + 0.2, abs=2e-3)
    assert figures["vds2_peak_v"] == pytest.approx(0.2, abs=1e-9)
    assert figures["vds4_peak_v"] == pytest.approx(0.2, abs=1e-9)


def test_a_supply_that_delivers_nothing_is_an_error():
    t = made_up()
    data = {"time": t, "vout": np.cos(2 * np.pi * F0 * t), "vsrc": np.cos(2 * np.pi * F0 * t),
            "vsup": 1.8 + 0 * t, "isup": 0 * t, "iref": 0 * t, "i3": 0 * t,
            **{column: 0 * t for column in comp.COLUMNS.values()}}
    with pytest.raises(MeasError, match="no DC power"):
        comp.reduce_transient(data)


def test_non_finite_figures_are_refused():
    with pytest.raises(MeasError, match="pdc_mw"):
        comp.check_finite({"pout_dbm": 2.0, "pdc_mw": float("nan")})


def test_ngspice_error_lines():
    log = ("\nError: Mismatch of .subckt ... .ends statements!\n    in file comp_ac.sp\n"
           "Warning: vector xdut.n is not available\n"
           "Error: unknown subckt: xdut.xcore.xpa.xm3 ...\n")
    assert ngspice.errors(log) == ["Error: Mismatch of .subckt ... .ends statements!",
                                        "Error: unknown subckt: xdut.xcore.xpa.xm3 ..."]
    assert ngspice.errors("Note: No compatibility mode selected!\ni(vmon) = 1e-4\n") == []


# ---- end to end on the stand-in ----------------------------------------------
def header(folder):
    """A stand-in header made like signoff's: the kit's models at tt, 27 C, vdd = 1.8 V."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(folder) / "header.spice"
    path.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    ".option seed=1\n.temp 27\n.param vdd=1.8\n")
    return path


def variant(folder, source, edits):
    """A copy of the stand-in's file SOURCE with each (old, new) text replaced once."""
    text = (STANDIN / source).read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = Path(folder) / source
    path.write_text(text)
    return path


def run_bench(folder, netlist, head):
    """Run benches/comp.py from the project root as signoff does; (status, stdout, run folder)."""
    run = Path(folder) / "run"
    run.mkdir()
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(head), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, "benches/comp.py", "--ip-dir", str(STANDIN / "ip")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout, run


def figures_of(stdout):
    """{name: value} of the `name = number` lines (as signoff reads them: a name, then =)."""
    out = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line)
        if match:
            out[match[1]] = float(match[2])
    return out


CELLS, FLAT = "cells.spice", "extracted_core.spice"
CASES = {
    # name: (file of the stand-in, edits)
    "compressed": (CELLS, [("xmp3 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 "
                            "pd=120.87 ps=162.32",
                            "xmp3 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 "
                            "pd=30.58 ps=61.16")]),
    "linear": (CELLS, []),
    "extracted": (FLAT, []),
    "dead": (CELLS, [("iref vdd vbn dc 100u", "iref vdd vbn dc 0")]),
    "broken": (CELLS, [("xm3 c3 g3 vss vss sky130_fd_pr__nfet_01v8", "xm3 c3 g3 vss vss nokit_nfet")]),
    "no_device": (CELLS, [("xm4 dout vcas3 c3", "xm4b dout vcas3 c3")]),
    "no_finger": (FLAT, [("X26 xps_c3 vcas3 dout", "X26 xps_c3 vcas dout"),
                         ("X27 dout vcas3 xps_c3", "X27 dout vcas xps_c3")]),
    "no_header": (CELLS, []),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every case, two ngspice processes at a time at most (about 40 s in all)."""
    def one(name):
        folder = tmp_path_factory.mktemp(name)
        netlist = variant(folder, *CASES[name])
        head = folder / "missing.spice" if name == "no_header" else header(folder)
        return run_bench(folder, netlist, head)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(one, name) for name in CASES}
        return {name: future.result() for name, future in futures.items()}


def test_linear_standin_lands_on_2_dbm_with_no_gain_change(runs):
    status, stdout, run = runs["linear"]
    assert status == 0, stdout
    fig = figures_of(stdout)
    assert list(fig) == list(comp.FIGURES)
    assert abs(fig["pout_dbm"] - 2.0) <= comp.TOL_DB
    assert abs(fig["gain_delta_db"]) < 0.3
    assert fig["pin_dbm"] == pytest.approx(fig["pout_dbm"] - fig["s21_4g_db"] - fig["gain_delta_db"],
                                           abs=1e-4)
    assert 8 < fig["i3_ma"] < 45 and 30 < fig["iref_ua"] < 260
    assert 1.0 < fig["vstress_v"] < 2.5 and 20 < fig["pdc_mw"] < 90
    assert 0 < max(fig["vds2_peak_v"], fig["vds4_peak_v"]) <= fig["vstress_v"]
    assert 0.2 < fig["op_vs4_v"] == fig["op_vds3_v"] < 1.0 and 0.5 < fig["op_vgs3_v"] < 1.2
    assert 0 < fig["op_vdsat3_v"] < fig["op_vs4_v"] and 0 < fig["op_vdsat4_v"] < fig["op_vdd_v"] - fig["op_vs4_v"]
    assert "xdut.xcore.xps.xm3" in (run / "comp.log").read_text()
    drives = re.findall(r"Pavail (\S+) dBm, Pout (\S+) dBm", (run / "comp.log").read_text())
    assert 1 <= len(drives) <= comp.MAX_TRANSIENTS
    assert float(drives[-1][1]) == pytest.approx(fig["pout_dbm"], abs=1e-5)
    assert float(drives[0][0]) == pytest.approx(2.0 - fig["s21_4g_db"], abs=1e-5)


def test_compressed_standin_shows_negative_gain_change(runs):
    status, stdout, _ = runs["compressed"]
    assert status == 0, stdout
    fig = figures_of(stdout)
    assert abs(fig["pout_dbm"] - 2.0) <= comp.TOL_DB
    assert fig["gain_delta_db"] < -0.7


def test_extracted_standin_takes_vdsat_from_one_finger_each(runs):
    status, stdout, run = runs["extracted"]
    assert status == 0, stdout
    fig, schematic = figures_of(stdout), figures_of(runs["linear"][1])
    assert list(fig) == list(comp.FIGURES)
    log = (run / "comp.log").read_text()
    assert "M3 (xdut.xcore.x24)" in log and "M4 (xdut.xcore.x26)" in log and "xdut.xcore.xps_c3" in log
    # the same circuit, M3 and M4 drawn as two lines each: their junctions move S21 a little
    for name in ("op_vs4_v", "op_vgs3_v", "op_vds2_v", "op_vdsat3_v", "op_vdsat4_v"):
        assert fig[name] == pytest.approx(schematic[name], abs=1e-4)
    assert fig["s21_4g_db"] == pytest.approx(schematic["s21_4g_db"], abs=0.05)


@pytest.mark.parametrize("name, says", [
    ("dead", "unbiased operating point"),
    ("broken", "ngspice on comp_ac.sp"),
    ("no_device", "no such device"),
    ("no_finger", "no sky130_fd_pr__nfet_01v8 with gate vcas3 between dout and xps_c3, a finger of M4"),
    ("no_header", "SIGNOFF_HEADER"),
])
def test_failures_exit_1_with_an_error_and_no_figure(runs, name, says):
    status, stdout, _ = runs[name]
    assert status == 1
    assert stdout.startswith("error: ") and says in stdout
    assert figures_of(stdout) == {}
