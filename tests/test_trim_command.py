# -----------------------------------------------------------------------------
# test_trim_command.py Trim procedure as a tester command
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from betsinc.model import CR_NOMINAL, TRIM_UNIT
from betsinc.trim import (MISFIT_FLOOR, measured_bank, read_tester_data,
                          records_from_capacitances, trim, trim_word)

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
TT_H  = 0.95


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "betsinc.trim", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=120)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line '{line}'"
        values[name.strip()] = value
    return values


def expected_lines(result):
    codes = result.codes_a, result.codes_b
    return {"trim_word":        f"{trim_word(*codes):#014x}",
            "codes_a":          ",".join(map(str, result.codes_a)),
            "codes_b":          ",".join(map(str, result.codes_b)),
            "residue_a_before": f"{result.db_before[0]:.2f} dB",
            "residue_a_after":  f"{result.db_after[0]:.2f} dB",
            "residue_b_before": f"{result.db_before[1]:.2f} dB",
            "residue_b_after":  f"{result.db_after[1]:.2f} dB"}


def assert_refused(completed, message):
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.startswith("trim refused: ")
    assert message in completed.stderr


# --------------------------------------------------------------- good file ---
def test_good_file_prints_the_trim():
    path = CASES / "capacitor_3_high.trim"

    completed = run(path)

    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    values = printed(completed.stdout)
    result = trim(read_tester_data(path))
    for name, value in expected_lines(result).items():
        assert values[name] == value, name

    # capacitor A3 three codes down, in bits 9 to 11
    assert values["trim_word"] == "0x924924924324"
    assert values["codes_a"] == "4,4,4,1,4,4,4,4"
    assert values["codes_b"] == "4,4,4,4,4,4,4,4"
    assert float(values["residue_a_before"].split()[0]) > -75
    assert float(values["residue_a_after"].split()[0]) < -100
    assert (values["h"], values["scale"], values["ch"]) == ("1", "1.04e-12 F", "6e-12 F")
    assert values["certified"] == "yes"


@pytest.mark.parametrize("option, value, keyword", [
    ("--scale", 1.0662e-12, "scale"),
    ("--ch",    5e-12,      "ch"),
])
def test_options_reach_the_procedure(option, value, keyword):
    path = CASES / "capacitor_3_high.trim"

    values = printed(run(option, value, path).stdout)

    result = trim(read_tester_data(path), **{keyword: value})
    for name, line in expected_lines(result).items():
        assert values[name] == line, name
    assert values[keyword] == f"{value:g} F"


def test_help_gives_the_defaults():
    completed = run("--help")

    assert completed.returncode == 0
    words = " ".join(completed.stdout.split())
    for text in ("--h H", "default 1.0", "--scale F", "default 1.04e-12", "--ch F",
                 "default 6e-12", "Exit status 0"):
        assert text in words


# ---------------------------------------------------------------- leakage ----
def test_leakage_case_is_model_data():
    caps = np.full(8, CR_NOMINAL)
    bits = np.full(8, TRIM_UNIT)
    expected = records_from_capacitances(
        measured_bank(caps + 3 * TRIM_UNIT * (np.arange(8) == 3), bits),
        measured_bank(caps, bits), h=TT_H)

    data = read_tester_data(CASES / "leakage_tt.trim")

    for name in ("A", "B"):
        np.testing.assert_allclose(data[name].notches, expected[name].notches, rtol=1e-9)
        assert data[name].stepped_notch == pytest.approx(expected[name].stepped_notch,
                                                         rel=1e-9)


def test_tt_leakage_refused_at_the_default_h():
    assert_refused(run(CASES / "leakage_tt.trim"), "no single die explains both banks")


def test_tt_leakage_accepted_at_its_h():
    path = CASES / "leakage_tt.trim"

    completed = run("--h", TT_H, path)

    assert completed.returncode == 0, completed.stderr
    values = printed(completed.stdout)
    result = trim(read_tester_data(path), h=TT_H)
    for name, value in expected_lines(result).items():
        assert values[name] == value, name
    assert values["codes_a"] == "4,4,4,1,4,4,4,4"
    assert values["h"] == "0.95"


def test_small_leakage_error_passes():
    # Between two leakages an error of h is not refused, only trimmed worse.
    data = read_tester_data(CASES / "leakage_tt.trim")

    result = trim(data, h=0.96)

    assert result.fit_residual < MISFIT_FLOOR


def test_no_leakage_refused_at_the_tt_h():
    assert_refused(run("--h", TT_H, CASES / "capacitor_3_high.trim"),
                   "step of capacitor 2")


# ---------------------------------------------------------------- refusals ---
def test_refused_data():
    assert_refused(run(CASES / "banks_of_two_dies.trim"),
                   "no single die explains both banks")


def test_garbled_file():
    assert_refused(run(CASES / "garbled_number.trim"), "line 7:")


def test_empty_file():
    assert_refused(run(CASES / "empty.trim"), "the file is empty")


def test_missing_file(tmp_path):
    assert_refused(run(tmp_path / "absent.trim"), "cannot be read")


def test_directory_for_a_file(tmp_path):
    assert_refused(run(tmp_path), "cannot be read")


def test_byte_order_mark_named():
    assert_refused(run(CASES / "byte_order_mark.trim"), "UTF-8 byte-order mark")


@pytest.mark.parametrize("arguments", [
    (),
    ("--h", "1.5"),
    ("--h", "0"),
    ("--h", "nan"),
    ("--scale", "-1e-12"),
    ("--ch", "six"),
    ("--unit", "1e-14"),
])
def test_usage_errors(arguments):
    completed = run(*arguments, CASES / "capacitor_3_high.trim") if arguments \
        else run()

    assert completed.returncode == 2
    assert completed.stdout == ""
    assert "usage:" in completed.stderr
