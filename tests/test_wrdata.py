# ------------------------------------------------------------------------------
# test_wrdata.py: tests of the wrdata reader
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from rfmeas import MeasError, wrdata


def test_reads_sp_layout_with_complex_pairs():
    data = wrdata.read(CASES / "good_small.dat", names=("frequency", "v(p1)", "v(p2)"))
    assert list(data) == ["frequency", "v(p1)", "v(p2)"]
    assert data["frequency"].dtype == float
    np.testing.assert_allclose(data["frequency"], [3.1e9, 3.125e9, 3.15e9])
    assert np.iscomplexobj(data["v(p1)"])
    assert data["v(p2)"][0] == pytest.approx(0.5 - 0.1j)


def test_reads_a_real_ngspice_ac_file(deck_run):
    data = wrdata.read(deck_run("atten6db.sp") / "sp_p1_lin.dat", min_rows=69)
    assert data["frequency"].size == 69
    assert data["frequency"][0] == 3.1e9 and data["frequency"][-1] == 4.8e9


def test_reads_an_operating_point_file(deck_run):
    names = ("iref_ua", "i1_ma", "i3_ma", "r1_design", "r3_design")
    data = wrdata.read(deck_run("op_biased.sp") / "sp_op.dat", names=names)
    assert data["iref_ua"][0] == pytest.approx(100.0)
    assert data["i1_ma"][0] == pytest.approx(6.5)
    assert data["i3_ma"][0] == pytest.approx(23.5)
    assert data["r3_design"][0] == pytest.approx(396.0)


@pytest.mark.parametrize("name, message", [
    ("bad_cut_row.dat", "truncated"),
    ("bad_cut_number.dat", "truncated"),
    ("bad_garbled.dat", "garbled"),
    ("bad_nan.dat", "garbled"),
    ("bad_scale.dat", "does not rise"),
    ("bad_header_only.dat", "header without numbers"),
    ("bad_empty.dat", "empty"),
    ("no_such_file.dat", "missing"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(MeasError, match=message):
        wrdata.read(CASES / name)


def test_cut_at_any_byte_of_the_last_line_raises(deck_run, tmp_path):
    """A real ngspice file cut anywhere inside its last line is refused."""
    text = (deck_run("delay100ps.sp") / "sp_p1_lin.dat").read_text()
    start = text.rstrip("\n").rfind("\n") + 1
    cut = tmp_path / "cut.dat"
    for end in range(start + 1, len(text)):
        cut.write_text(text[:end])
        with pytest.raises(MeasError):
            wrdata.read(cut)


def test_numbers_only_without_header_raise(tmp_path):
    path = tmp_path / "noheader.dat"
    path.write_text(" 1.0e+09  2.0e+00\n 2.0e+09  3.0e+00\n")
    with pytest.raises(MeasError, match="no header"):
        wrdata.read(path)


def test_too_few_rows_and_absent_name_raise():
    with pytest.raises(MeasError, match="at least 4"):
        wrdata.read(CASES / "good_small.dat", min_rows=4)
    with pytest.raises(MeasError, match="no vector 'v\\(p3\\)'"):
        wrdata.read(CASES / "good_small.dat", names=("v(p3)",))


def test_python_only_number_forms_are_garbled(tmp_path):
    """float() takes '1_0', 'inf' and 'nan'; ngspice writes none of them."""
    for token in ("1_0", "inf", "nan", "0x1p3"):
        path = tmp_path / "odd.dat"
        path.write_text(f" time v(a)\n 0.0 1.0\n 1.0 {token}\n")
        with pytest.raises(MeasError, match="garbled"):
            wrdata.read(path)
