# -----------------------------------------------------------------------------
# test_plot_response.py   reading the model's IF response for the datasheet
# -----------------------------------------------------------------------------

import pytest

from betsinc import MeasurementError
from betsinc.plot_response import read_response


def test_reads_offsets_in_mhz(tmp_path):
    path = tmp_path / "response.csv"
    path.write_text("offset_hz,gain_db\n1e6,17.5\n2e6,16.9\n")
    assert read_response(path) == ([1.0, 2.0], [17.5, 16.9])


@pytest.mark.parametrize("text", ["", "offset,gain\n1,2\n3,4\n", "offset_hz,gain_db\n1e6,x\n2e6,1\n",
                                  "offset_hz,gain_db\n1e6,17\n"])
def test_garbled_response_fails(tmp_path, text):
    path = tmp_path / "response.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_response(path)
