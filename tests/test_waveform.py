import numpy as np
import pytest

import make_cases
from qtank.waveform import WaveformError, read_printout, read_table, read_values


# GOOD TABLES

def test_ac_table_reads_complex_vectors(cases):
    f, vectors = read_table(cases / "rlc_narrow.txt")
    assert sorted(vectors) == ["v(out)", "ytank"]
    assert f[0] == 5.0e9 and f[-1] == 5.5e9 and f.size == 501
    h, y = make_cases.NARROW.response(f)
    assert np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(out)"], h, rtol=1e-11)
    np.testing.assert_allclose(vectors["ytank"], y, rtol=1e-11)


def test_names_select_vectors(cases):
    _, vectors = read_table(cases / "rlc_narrow.txt", names=["ytank"])
    assert list(vectors) == ["ytank"]


def test_transient_table_is_real_and_allows_one_repeated_breakpoint(cases):
    t, vectors = read_table(cases / "ring.txt")
    assert sorted(vectors) == ["i(vkick)", "v(out)"]
    assert not np.iscomplexobj(vectors["v(out)"])
    assert np.count_nonzero(np.diff(t) == 0) == 1


def test_example_from_ngspice(tmp_path):
    path = tmp_path / "example.txt"
    path.write_text(
        " frequency           v(b)                v(b)                i(v1)               i(v1)\n"
        " 1.000000000000e+09  9.101698376463e-01 -2.859382875469e-01 -1.796603247074e-03 -5.718765750937e-03\n"
        " 1.250000000000e+09  8.663915357188e-01 -3.402311604683e-01 -2.672169285624e-03 -6.804623209366e-03\n")
    f, vectors = read_table(path)
    np.testing.assert_array_equal(f, [1e9, 1.25e9])
    assert vectors["v(b)"][1] == complex(8.663915357188e-01, -3.402311604683e-01)
    assert vectors["i(v1)"][0] == complex(-1.796603247074e-03, -5.718765750937e-03)


def test_committed_cases_match_the_generator(cases):
    # Compare numbers, not text, since the last digit may differ between platforms.
    for name, text in make_cases.cases().items():
        new_lines = text.split("\n")
        old_lines = (cases / name).read_text().split("\n")
        assert len(new_lines) == len(old_lines), name
        for new, old in zip(new_lines, old_lines):
            if new.split() != old.split():
                np.testing.assert_allclose(np.array(old.split(), dtype=float), np.array(new.split(), dtype=float),
                                           rtol=1e-11, atol=1e-15, err_msg=name)


# DAMAGED TABLES

@pytest.mark.parametrize("name, message", [
    ("does_not_exist.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "0 data rows"),
    ("no_header.txt", "header line is missing"),
    ("truncated.txt", "truncated"),
    ("garbled.txt", "not a number"),
    ("nan.txt", "NaN or inf"),
    ("short_row.txt", "4 fields, the header has 5"),
])
def test_damaged_table_raises(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(cases / name)


def test_missing_column_raises(cases):
    read_table(cases / "missing_column.txt", names=["v(out)"])
    with pytest.raises(WaveformError, match="no vector named 'ytank'"):
        read_table(cases / "missing_column.txt", names=["v(out)", "ytank"])


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


HEADER = " time                v(out)\n"


@pytest.mark.parametrize("rows, message", [
    ("1e-9 1\n2e-9 2\n1.5e-9 3\n", "decreases"),
    ("1e-9 1\n2e-9 2\n2e-9 3\n2e-9 4\n", "more than once"),
    ("1e-9 1\n\n2e-9 2\n", "0 fields"),
    ("1e-9 1\n2e-9 inf\n", "NaN or inf"),
    ("1e-9 1\n2e-9 -nan\n", "NaN or inf"),
    ("1e-9 1\n2e-9 1e999\n", "NaN or inf"),
    ("1e-9 1\n2e-9 1_0\n", "not a number"),
    ("1e-9 1\n", "1 data rows"),
])
def test_bad_transient_rows_raise(tmp_path, rows, message):
    with pytest.raises(WaveformError, match=message):
        read_table(write(tmp_path, HEADER + rows))


def test_repeated_frequency_raises(tmp_path):
    path = write(tmp_path, " frequency v(a)\n1e9 1\n1e9 2\n2e9 3\n")
    with pytest.raises(WaveformError, match="not strictly increasing"):
        read_table(path)


def test_cut_inside_last_field_raises(tmp_path):
    path = write(tmp_path, HEADER + "1e-9 1.25\n2e-9 1.2")
    with pytest.raises(WaveformError, match="truncated"):
        read_table(path)


def test_duplicate_vector_name_raises(tmp_path):
    path = write(tmp_path, " time v(a) v(b) v(a)\n1e-9 1 2 3\n2e-9 1 2 3\n")
    with pytest.raises(WaveformError, match="more than once"):
        read_table(path)


def test_min_rows(tmp_path):
    path = write(tmp_path, HEADER + "1e-9 1\n2e-9 2\n3e-9 3\n")
    assert read_table(path, min_rows=3)[0].size == 3
    with pytest.raises(WaveformError, match="at least 4"):
        read_table(path, min_rows=4)


# PRINTED VALUES

PRINTOUT = (
    "frequency = 5.250000000000e+09\n"
    "onoise_rs_p = 3.557927015423e-09\n"
    "onoise_n.xdut.xcore.xbias.xrb.nr1_body 1/f noise = 7.983583071087e-16\n"
    "onoise_n.xdut.xcore.xbias.xmb.nsg13_lv_nmos_flicker = 0.000000000000e+00\n"
    "onoise_n.xdut.xcore.xbias.xmb.nsg13_lv_nmos_flicker = 1.241808756900e-14\n"
)


def test_printout_keeps_order_spaces_and_repeats(tmp_path):
    pairs = read_printout(write(tmp_path, PRINTOUT))
    assert [name for name, _ in pairs] == [
        "frequency", "onoise_rs_p", "onoise_n.xdut.xcore.xbias.xrb.nr1_body 1/f noise",
        "onoise_n.xdut.xcore.xbias.xmb.nsg13_lv_nmos_flicker", "onoise_n.xdut.xcore.xbias.xmb.nsg13_lv_nmos_flicker"]
    assert pairs[2][1] == 7.983583071087e-16


def test_values_by_name(tmp_path):
    path = write(tmp_path, PRINTOUT)
    assert read_values(path, ["onoise_rs_p", "frequency"]) == {"onoise_rs_p": 3.557927015423e-09,
                                                              "frequency": 5.25e9}
    with pytest.raises(WaveformError, match="printed 2 times"):
        read_values(path, ["onoise_n.xdut.xcore.xbias.xmb.nsg13_lv_nmos_flicker"])
    with pytest.raises(WaveformError, match="printed 0 times"):
        read_values(path, ["vb_in"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("vb_in = 0.5", "truncated"),
    ("vb_in = 0.5\nvb_cas 1.2\n", "line 2 is not"),
    ("vb_in = 0.5x\n", "not a number"),
    ("vb_in = nan\n", "NaN or inf"),
    ("vb_in =\n", "line 1 is not"),
])
def test_bad_printout_raises(tmp_path, text, message):
    with pytest.raises(WaveformError, match=message):
        read_printout(write(tmp_path, text))


def test_missing_printout_raises(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_printout(tmp_path / "bias_op.txt")
