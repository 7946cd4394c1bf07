# -----------------------------------------------------------------------------
# test_run_tables.py   the README's trim and chain tables from a sign-off run
# -----------------------------------------------------------------------------

import pytest

from betsinc import MeasurementError
from betsinc.run_tables import BEGIN, CHAIN_BEGIN, CHAIN_END, END, chain_lines, lines, main


def log_text(corner, before=True, rejection_a=-54.52):
    codes = [f"code_a{i} = 4" for i in range(8)]
    codes += [f"code_b{i} = {3 if i in (0, 4) else 4}" for i in range(8)]
    figures = codes + [
        "a1_out_mv = 17.4567", f"rejection_a_db = {rejection_a}", "rejection_b_db = -54.06",
        "pair_0_a_db = -56.1", "pair_0_b_db = -55.6",
        "phase_free_dc_a_uv = 9.82", "phase_free_dc_b_uv = -0.04",
        "command time: cpu 1.0 s, wall 1.0 s",
    ]
    if corner == "tt" and before:
        figures += ["before_a_db = -54.49", "before_b_db = -54.06"]
    return "trim word 0x923923924924\n" + "\n".join(figures) + "\n"


CHAIN_RUN = ("Circuit: betsinc chain\ntimepoints = 2.2140000000e+05\n"
             "cb_swing_mv = 2.1172050000e+01\ncr_swing_mv = 2.7562350000e+01\n")
CHAIN_POST = "9 samples from 1.6874 us\nsndr_db = 57.036\ngain_db = 19.028\n"


def spec_dir(tmp_path, **changes):
    for corner in ("tt", "ss_cold", "ff_hot"):
        chain = tmp_path / "chain" / corner
        chain.mkdir(parents=True)
        (chain / "run.log").write_text(CHAIN_RUN)
        (chain / "post.log").write_text(CHAIN_POST)
        for sample in (1, 2, 3):
            folder = tmp_path / "trim" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(log_text(corner, **changes))
    return tmp_path


def test_rows_per_corner_and_sample(tmp_path):
    table = lines(spec_dir(tmp_path))
    assert table[0] == BEGIN and table[-1] == END
    rows = [line for line in table if line.startswith("| tt") or line.startswith("| ss")
            or line.startswith("| ff")]
    assert len(rows) == 9
    assert rows[0] == ("| tt | 1 | 44444444, 34443444 | 17.46 | -54.5 | -54.1 | -56.1, -55.6 "
                       "| +9.8, -0.0 | -54.5, -54.1 |")
    assert rows[3].startswith("| ss_cold | 1 |") and rows[3].endswith("| +9.8, -0.0 |  |")


def test_missing_before_at_tt_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before_a_db"):
        lines(spec_dir(tmp_path, before=False))


def test_missing_job_fails(tmp_path):
    folder = spec_dir(tmp_path)
    (folder / "trim" / "ff_hot_sample_3" / "command.log").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        lines(folder)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    folder = spec_dir(tmp_path)
    log = folder / "trim" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text() + "rejection_a_db = -60.0\n")
    with pytest.raises(MeasurementError, match="printed twice"):
        lines(folder)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(MeasurementError, match="rejection_a_db"):
        lines(spec_dir(tmp_path, rejection_a="deep"))


def test_readme_between_markers(tmp_path):
    folder = spec_dir(tmp_path / "run")
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{BEGIN}\nstale rows\n{END}\nmiddle\n"
                      f"{CHAIN_BEGIN}\nstale rows\n{CHAIN_END}\ntail\n")
    assert main(folder, readme) == 0
    text = readme.read_text()
    assert "stale rows" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "| ff_hot | 3 |" in text and "| ss_cold | 57.0 | 19.0 | 21.2 | 27.6 |" in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(MeasurementError):
        main(spec_dir(tmp_path / "run"), readme)


def test_chain_rows(tmp_path):
    table = chain_lines(spec_dir(tmp_path))
    assert table[0] == CHAIN_BEGIN and table[-1] == CHAIN_END
    assert "| tt | 57.0 | 19.0 | 21.2 | 27.6 |" in table


def test_chain_without_its_swing_fails(tmp_path):
    folder = spec_dir(tmp_path)
    (folder / "chain" / "ff_hot" / "run.log").write_text("timepoints = 2.2e+05\n")
    with pytest.raises(MeasurementError, match="cb_swing_mv"):
        chain_lines(folder)


def test_readme_without_chain_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{BEGIN}\n{END}\n")
    with pytest.raises(MeasurementError):
        main(spec_dir(tmp_path / "run"), readme)
