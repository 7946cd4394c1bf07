# -----------------------------------------------------------------------------
# test_waves.py        wrdata reader tests
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc.waves import WrdataError, read_wrdata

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
