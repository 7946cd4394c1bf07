# -----------------------------------------------------------------------------
# test_datasheet_table.py   datasheet's electrical table from signoff's values
# -----------------------------------------------------------------------------

import pytest

from betsinc import MeasurementError
from betsinc.datasheet_table import BEGIN, END, main, read_values, table

HEADER = "row,where,value,unit,netlist\n"
LIMITS = {"spec": [
    {"name": "gain", "figure": "chain.gain_db", "min": 12, "unit": "dB"},
    {"name": "rejection_a", "figure": "trim.rejection_a_db", "max": -50, "unit": "dB"},
    {"name": "bandwidth", "figure": "model.bw_mhz", "min": 0.75, "unit": "MHz"},
]}


def test_worst_and_typical(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "gain,tt,17.2,dB,configured\ngain,ss_cold,15.6,dB,configured\n"
                    "rejection_a,tt sample 1,-56.4,dB,configured\n"
                    "rejection_a,tt sample 2,-55.0,dB,configured\n"
                    "rejection_a,ss_cold sample 2,-49.7,dB,configured\n")
    lines = table(read_values(path), LIMITS, "the run")
    gain = next(line for line in lines if line.startswith("gain"))
    assert gain.split()[:6] == ["gain", ">=", "12", "dB", "17.2", "15.6"]
    rejection = next(line for line in lines if line.startswith("rejection_a"))
    assert "-56.4 to -55" in rejection and "-49.7" in rejection and "ss_cold sample 2" in rejection
    bandwidth = next(line for line in lines if line.startswith("bandwidth"))
    assert "not measured" in bandwidth


def test_replaces_between_markers(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "gain,tt,17.2,dB,configured\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "chain.gain_db"\nmin = 12\nunit = "dB"\n')
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"head\n\n{BEGIN}\nold\n{END}\n\ntail\n")
    assert main(values, limits, "the run", sheet) == 0
    text = sheet.read_text()
    assert "old" not in text and text.startswith("head") and text.endswith("tail\n")
    assert "17.2" in text


@pytest.mark.parametrize("text", ["", "row,value\ngain,12\n", HEADER + "gain,tt,high,dB,configured\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(path)


def test_sheet_without_markers_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER)
    limits = tmp_path / "limits.toml"
    limits.write_text("spec = []\n")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    with pytest.raises(MeasurementError):
        main(values, limits, "the run", sheet)


def test_readme_table_between_its_markers(tmp_path):
    from betsinc.datasheet_table import MD_BEGIN, MD_END

    values = tmp_path / "values.csv"
    values.write_text(HEADER + "gain,tt,17.2,dB,configured\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "chain.gain_db"\nmin = 12\nunit = "dB"\n')
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"{BEGIN}\n{END}\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n{MD_BEGIN}\nold\n{MD_END}\nrest\n")
    assert main(values, limits, "the run", sheet, readme) == 0
    text = readme.read_text()
    assert "| gain | >= 12 dB | 17.2 | 17.2 | tt |" in text and "old" not in text
    assert text.endswith("rest\n")
