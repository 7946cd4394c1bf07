# -----------------------------------------------------------------------------
# test_plot_rejection.py   reading signoff's values for the rejection plot
# -----------------------------------------------------------------------------

import pytest

from betsinc import MeasurementError
from betsinc.plot_rejection import read_rejection

HEADER = "row,where,value,unit,netlist\n"


def test_reads_banks_and_places(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "rejection_a,ss_cold sample 2,-49.7,dB,configured\n"
                    "rejection_b,tt sample 1,-55.9,dB,configured\n"
                    "gain,tt,17.2,dB,configured\n")
    figures = read_rejection(path)
    assert figures == {("A", "after", "ss_cold", 2): -49.7, ("B", "after", "tt", 1): -55.9}


@pytest.mark.parametrize("text", [
    "",
    "row,value\nrejection_a,-50\n",
    HEADER + "rejection_a,somewhere,-50,dB,configured\n",
    HEADER + "rejection_a,tt sample 1,low,dB,configured\n",
    HEADER + "rejection_a_before_trim,tt sample 1,-55,dB,configured\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_rejection(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_rejection(tmp_path / "none.csv")
