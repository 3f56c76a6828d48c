"""wrdata reader tests."""

import numpy as np
import pytest

from orthoband.wrdata import read_wrdata


def write_rows(path, rows, header=None):
    lines = []
    if header is not None:
        lines.append(" " + " ".join(f"{name:<15}" for name in header))
    for row in rows:
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_complex_vectors_with_repeated_scale(tmp_path):
    freq = np.array([1e6, 2e6, 4e6])
    out = np.array([0.5 - 0.25j, 0.25 - 0.5j, 0.125 - 0.75j])
    rows = [[f, v.real, v.imag, f, 1.0, 0.0] for f, v in zip(freq, out)]
    path = write_rows(tmp_path / "ac.txt", rows, ["frequency", "v(out)", "v(out)", "frequency", "v(in)", "v(in)"])

    data = read_wrdata(path, ["frequency", "out.re", "out.im", "frequency", "in.re", "in.im"])

    assert sorted(data) == ["frequency", "in", "out"]
    np.testing.assert_array_equal(data["frequency"], freq)
    np.testing.assert_allclose(data["out"], out, rtol=1e-8)
    assert np.iscomplexobj(data["out"])
    np.testing.assert_array_equal(data["in"], np.ones(3))


def test_single_scale_real_vectors(tmp_path):
    rows = [[0.0, 1.0, -2.0], [1e-12, 1.5, -2.5], [3e-12, 2.0, -3.0]]
    path = write_rows(tmp_path / "tran.txt", rows)

    data = read_wrdata(path, ("time", "idd", "vout"))

    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_array_equal(data["vout"], [-2.0, -2.5, -3.0])
    assert not np.iscomplexobj(data["idd"])


def test_trailing_blank_lines_are_accepted(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text(" 1.0 2.0 \n 2.0 3.0 \n\n\n")
    data = read_wrdata(path, ["x", "y"])
    np.testing.assert_array_equal(data["y"], [2.0, 3.0])


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "no data lines"),
        ("\n\n", "no data lines"),
        (" 1.0 2.0 3.0\n 2.0 3.0\n", "2 columns"),
        (" 1.0 2.0 3.0\n 2.0 3.0 4.0 5.0\n", "4 columns"),
        (" 1.0 2.0 3.0\n 2.0 abc 4.0\n", "non-numeric"),
        (" 1.0 2.0 3.0\n 2.0 nan 4.0\n", "non-finite"),
        (" 1.0 2.0 3.0\n 2.0 inf 4.0\n", "non-finite"),
        (" 1.0 2.0 3.0\n\n 2.0 3.0 4.0\n", "0 columns"),
        (" 1.0 2.0\n 2.0 3.0\n", "2 columns"),
        (" time vout\n 1.0 2.0 3.0\n", "header has 2 names"),
    ],
)
def test_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason):
        read_wrdata(path, ["time", "idd", "vout"])


def test_repeated_scale_must_agree(tmp_path):
    rows = [[1e6, 0.5, 0.0, 1e6, 1.0, 0.0], [2e6, 0.4, 0.0, 3e6, 1.0, 0.0]]
    path = write_rows(tmp_path / "skewed.txt", rows)
    with pytest.raises(ValueError, match="repeated column frequency"):
        read_wrdata(path, ["frequency", "out.re", "out.im", "frequency", "in.re", "in.im"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["time", "vout"])
    with pytest.raises(ValueError, match="no wrdata file"):
        read_wrdata(None, ["time", "vout"])


@pytest.mark.parametrize(
    "columns, reason",
    [
        ([], "empty"),
        (None, "sequence"),
        ("time vout", "sequence"),
        (["time", "out.re"], "followed by out.im"),
        (["time", "out.im", "out.re"], "no out.re"),
        (["time", ""], "not a name"),
    ],
)
def test_bad_column_names_fail(tmp_path, columns, reason):
    path = write_rows(tmp_path / "good.txt", [[1.0, 2.0]])
    with pytest.raises(ValueError, match=reason):
        read_wrdata(path, columns)
