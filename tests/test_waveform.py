from pathlib import Path

import numpy as np
import pytest

from dilinkscan.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
HEADER = " time            v(a)            i(vdd)         \n"


def test_reads_ngspice_columns():
    data = read_wrdata(CASES / "wrdata_ok.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert all(column.size == 65 for column in data.values())
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(30e-12, rel=1e-12, abs=0)
    assert data["v(a)"][-1] == pytest.approx(0.437896398, rel=1e-9, abs=0)

    # 1 kohm from the 0.7 V source into a: the source current is negative
    assert data["i(vdd)"][-1] == pytest.approx(-(0.7 - data["v(a)"][-1]) / 1e3, rel=1e-6, abs=0)


def test_branch_names_kept_as_written():
    data = read_wrdata(CASES / "wrdata_branch.txt")
    assert list(data) == ["time", "a", "vdd#branch"]
    assert data["vdd#branch"][-1] == pytest.approx(-1.20654524e-04, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, reason", [("wrdata_garbled.txt", ":30: not a number"),
                                          ("wrdata_truncated.txt", ":41: 3 fields for 4")])
def test_garbled_files_fail(name, reason):
    with pytest.raises(ValueError, match=reason):
        read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "nokit_out.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (HEADER, "without data"),
    (HEADER + " 0.0 0.1 -1e-3\n 1e-12 0.2\n", "2 fields for 3"),
    (HEADER + " 0.0 0.1 -1e-3\n 1e-12 0.2 -1e-3 0.5\n", "4 fields for 3"),
    (HEADER + " 0.0 0.1 -1e-3\n 1e-12 nan -1e-3\n", "non-finite"),
    (HEADER + " 0.0 0.1 -1e-3\n 1e-12 inf -1e-3\n", "non-finite"),
    (HEADER + " 0.0 0.1 -1e-3\n 1e-12 0.2 -1e-3\n 1e-12 0.3 -1e-3\n", ":4: time does not increase"),
    (HEADER + " 0.0 0.1 -1e-3\n 2e-12 0.2 -1e-3\n 1e-12 0.3 -1e-3\n", ":4: time does not increase"),
    (" 0.0 0.1 -1e-3\n 1e-12 0.2 -1e-3\n", "not time"),
    (" time            v(a)            v(a)           \n 0.0 0.1 0.1\n", "repeated"),
    (" time            v(a) - v(b)    \n 0.0 0.1\n 1e-12 0.2\n", "2 fields for 4"),
])
def test_bad_content_fails(tmp_path, text, reason):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason):
        read_wrdata(path)


def test_blank_lines_ignored(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(HEADER + " 0.0 0.1 -1e-3\n\n 1e-12 0.2 -2e-3\n")
    data = read_wrdata(path)
    assert np.array_equal(data["i(vdd)"], [-1e-3, -2e-3])
