# -----------------------------------------------------------------------------
# test_waves.py        wrdata reader tests
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc.waves import WrdataError, read_raw, read_wrdata

NAMES = ["out", "rda", "rdb"]


@pytest.mark.parametrize("header", [None, ["v(out)", "v(rda)", "v(rdb)"]])
def test_reads_columns_in_order(tmp_path, wrdata, header):
    time = np.array([0.0, 1e-12, 3e-12, 7e-12])
    columns = [np.array([0.9, 0.91, 0.92, 0.93]), np.array([0.0, 1.8, 1.8, 0.0]),
               np.array([1.8, 0.0, 0.0, 1.8])]
    wrdata(tmp_path / "w.txt", time, columns, header)

    waves = read_wrdata(tmp_path / "w.txt", NAMES)

    np.testing.assert_array_equal(waves.time, time)
    for name, column in zip(NAMES, columns):
        np.testing.assert_array_equal(waves[name], column)
    np.testing.assert_array_equal(waves["v(rdb)"], columns[2])


GOOD = " 0.0 0.9 0.0 0.0 0.0 1.8\n 1.0e-12 0.91 1.0e-12 1.8 1.0e-12 0.0\n"


@pytest.mark.parametrize("text", [
    None,                                                        # missing
    "",                                                          # empty
    GOOD + " 2.0e-12 0.92 2.0e-12 1.8 2.0e-12\n",                # short row
    GOOD + " 2.0e-12 0.9x 2.0e-12 1.8 2.0e-12 0.0\n",            # garbled token
    GOOD + " 2.0e-12 nan 2.0e-12 1.8 2.0e-12 0.0\n",             # NaN
    GOOD + " 0.5e-12 0.92 0.5e-12 1.8 0.5e-12 0.0\n",            # time goes back
    GOOD + " 2.0e-12 0.92 3.0e-12 1.8 2.0e-12 0.0\n",            # time columns differ
    "time out time rdb time rda\n" + GOOD,                       # header order
])
def test_refuses_bad_file(tmp_path, text):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WrdataError):
        read_wrdata(path, NAMES)


def test_repeated_breakpoint_keeps_later_row(tmp_path):
    text = GOOD + " 1.0e-12 0.95 1.0e-12 1.7 1.0e-12 0.1\n 2.0e-12 0.96 2.0e-12 1.6 2.0e-12 0.2\n"
    (tmp_path / "w.txt").write_text(text)

    waves = read_wrdata(tmp_path / "w.txt", NAMES)

    np.testing.assert_array_equal(waves.time, [0.0, 1e-12, 2e-12])
    np.testing.assert_array_equal(waves["out"], [0.9, 0.95, 0.96])


# ---------------------------------------------------------------- raw files --

def write_raw(path, names, rows, points=None, flags="real"):
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis",
              f"Flags: {flags}", f"No. Variables: {len(names) + 1}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes())


RAW_ROWS = [[0.0, 0.9, 0.0], [1e-11, 0.91, 1.8], [1e-11, 0.92, 1.8], [2e-11, 0.93, 0.0]]


def test_raw_reads_vectors_in_any_order(tmp_path):
    write_raw(tmp_path / "r.raw", ["v(out)", "v(xdut.rda_g)"], RAW_ROWS)

    waves = read_raw(tmp_path / "r.raw", ["xdut.rda_g", "out"])

    np.testing.assert_array_equal(waves.time, [0.0, 1e-11, 1e-11, 2e-11])
    np.testing.assert_array_equal(waves["out"], [0.9, 0.91, 0.92, 0.93])
    np.testing.assert_array_equal(waves["v(xdut.rda_g)"], [0.0, 1.8, 1.8, 0.0])


@pytest.mark.parametrize("fault", ["missing", "cut_short", "wrong_vector", "complex",
                                   "nan", "no_binary", "time_back"])
def test_raw_refuses(tmp_path, fault):
    path = tmp_path / "r.raw"
    rows = [list(row) for row in RAW_ROWS]
    names = ["v(out)", "v(xdut.rda_g)"]
    if fault == "nan":
        rows[2][1] = np.nan
    if fault == "time_back":
        rows[3][0] = 0.5e-11
    if fault == "wrong_vector":
        names = ["v(out)", "v(xdut.rdb_g)"]
    if fault != "missing":
        write_raw(path, names, rows, flags="complex" if fault == "complex" else "real")
    if fault == "cut_short":
        path.write_bytes(path.read_bytes()[:-8])
    if fault == "no_binary":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))

    with pytest.raises(WrdataError):
        read_raw(path, ["out", "xdut.rda_g"])
