# ------------------------------------------------------------------------------
# test_cli.py: tests of the command line
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, SP_FILES, parse_figures, run_cli
from rfmeas.cli import main

SP_FIGURES = ["s11_max_db", "s21_min_db", "s21_4g_db", "gd_var_ps", "mu_min", "s22_max_db",
              "iref_ua", "i1_ma", "i3_ma", "zvdd_max_ohm", "i1_ratio", "i3_ratio"]


def assert_refused(status, out, *words):
    """Exit 1 and a single `error:` line naming words: no figure printed."""
    assert status == 1
    lines = out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), out
    for word in words:
        assert word in out


def test_sp_on_the_attenuator(run_folder):
    folder = run_folder("atten6db.sp", "op_biased.sp", "zvdd_tank.sp")
    status, out = run_cli("sp", env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"})
    assert status == 0, out
    fig = parse_figures(out)
    assert list(fig) == SP_FIGURES
    assert fig["s21_min_db"] == pytest.approx(-6.02, abs=0.05)
    assert fig["s21_4g_db"] == pytest.approx(-6.02, abs=0.05)
    assert fig["s11_max_db"] < -40 and fig["s22_max_db"] < -40
    assert fig["mu_min"] == pytest.approx(4.0, rel=1e-5)
    assert fig["gd_var_ps"] == pytest.approx(0.0, abs=1e-6)
    assert (fig["iref_ua"], fig["i1_ma"], fig["i3_ma"]) == (100.0, 6.5, 23.5)
    assert fig["zvdd_max_ohm"] == pytest.approx(10.0, rel=0.01)
    assert fig["i1_ratio"] == pytest.approx(6500.0 / 100.0 / 92.5)
    assert fig["i3_ratio"] == pytest.approx(23500.0 / 100.0 / 396.0)


def test_sp_on_the_delay_line(run_folder):
    folder = run_folder("delay100ps.sp", "op_biased.sp", "zvdd_tank.sp")
    status, out = run_cli("sp", folder)
    assert status == 0, out
    fig = parse_figures(out)
    assert fig["gd_var_ps"] < 1.0
    assert fig["s21_min_db"] == pytest.approx(0.0, abs=1e-6)
    assert fig["mu_min"] == pytest.approx(1.0, abs=1e-5)


def test_sp_refuses_an_unbiased_chain(run_folder):
    folder = run_folder("atten6db.sp", "op_unbiased.sp")
    status, out = run_cli("sp", folder)
    assert_refused(status, out, "unbiased", "iref_ua", "i1_ma", "i3_ma")


@pytest.mark.parametrize("bad", ["bad_cut_row.dat", "bad_cut_number.dat", "bad_garbled.dat",
                                 "bad_nan.dat", "bad_empty.dat", "good_small.dat"])
def test_sp_refuses_a_bad_file(run_folder, capsys, bad):
    """A truncated or garbled file, or a valid one on another grid, gives no figure."""
    folder = run_folder("atten6db.sp", "op_biased.sp", "zvdd_tank.sp")
    shutil.copy(CASES / bad, folder / "sp_p1_lin.dat")
    status = main(["sp", str(folder)])
    assert_refused(status, capsys.readouterr().out)


@pytest.mark.parametrize("name", list(SP_FILES) + ["sp_op.dat", "sp_zvdd.dat"])
def test_sp_refuses_a_missing_file(run_folder, capsys, name):
    folder = run_folder("atten6db.sp", "op_biased.sp", "zvdd_tank.sp")
    (folder / name).unlink()
    assert_refused(main(["sp", str(folder)]), capsys.readouterr().out, "missing", name)


@pytest.mark.parametrize("rows_kept", [0.25, 0.5, 0.99])
@pytest.mark.parametrize("name", list(SP_FILES) + ["sp_zvdd.dat"])
def test_sp_refuses_a_file_cut_at_a_line_end(run_folder, capsys, name, rows_kept):
    """Cut between two lines, a file still reads; the run must still be refused."""
    folder = run_folder("atten6db.sp", "op_biased.sp", "zvdd_tank.sp")
    lines = (folder / name).read_text().splitlines(keepends=True)
    (folder / name).write_text("".join(lines[:max(2, int(len(lines) * rows_kept))]))
    assert_refused(main(["sp", str(folder)]), capsys.readouterr().out)


def test_startup(run_folder):
    folder = run_folder("startup_settle.sp")
    status, out = run_cli("startup", env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.62"})
    assert status == 0, out
    fig = parse_figures(out)
    assert list(fig) == ["t_cross_us", "settle_us", "iref_ua", "power_mw"]
    assert fig["settle_us"] == pytest.approx(0.3, abs=1e-3)
    assert fig["power_mw"] == pytest.approx(2.6244, rel=1e-5)


def test_startup_vdd_option_and_missing_vdd(run_folder, capsys, monkeypatch):
    folder = run_folder("startup_dead.sp")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["startup", str(folder), "--vdd", "1.62"]) == 0
    assert parse_figures(capsys.readouterr().out)["settle_us"] == pytest.approx(10.0)
    assert_refused(main(["startup", str(folder)]), capsys.readouterr().out, "SIGNOFF_VDD")


def test_main(run_folder):
    folder = run_folder("main_burst.sp")
    status, out = run_cli("main", env={"SIGNOFF_DIR": str(folder)})
    assert status == 0, out
    fig = parse_figures(out)
    assert list(fig) == ["gain_db", "ring_db", "iref_ua"]
    assert fig["gain_db"] == pytest.approx(20 * 0.60206, abs=0.01)
    assert fig["ring_db"] == -150.0
    assert fig["iref_ua"] == pytest.approx(120.0, rel=1e-5)


@pytest.mark.parametrize("command", ["sp", "startup", "main", "wake"])
def test_missing_run_output_exits_1(tmp_path, command):
    status, out = run_cli(command, tmp_path, env={"SIGNOFF_VDD": "1.8"})
    assert_refused(status, out, "missing")


def test_truncated_main_file_exits_1(run_folder):
    folder = run_folder("main_burst.sp")
    path = folder / "main.dat"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])
    assert_refused(*run_cli("main", folder), "truncated")


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_refused(main(["main"]), capsys.readouterr().out, "SIGNOFF_DIR")
