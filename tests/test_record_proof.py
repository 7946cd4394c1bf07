# -----------------------------------------------------------------------------
# test_record_proof.py Record proof: bounds, drift and the case reader
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.record import ROOT, _spice, write_run
from betsinc.record_proof import compare, half, read_case
from betsinc.rejection import RejectionRecord

A1      = 4e-3                       # V, A1 at the pin's scale
TIMES   = np.array([2.70e-6, 2.99e-6])


def outcome(residue_a, residue_b, samples_a=None, samples_b=None):
    """measure()'s triple for a record with the given bank residues."""
    samples = {
        "A": (TIMES, np.array(samples_a if samples_a is not None else [residue_a] * 2)),
        "B": (TIMES, np.array(samples_b if samples_b is not None else [residue_b] * 2)),
    }
    result = RejectionRecord(amplitude=A1 / 4, residue={"A": residue_a, "B": residue_b},
                             samples=samples)
    figures = {f"rejection_{bank.lower()}_db": 20 * np.log10(abs(value) / A1)
               for bank, value in result.residue.items()}
    return figures, result, 4.0


def test_equal_records_hold():
    record = outcome(-10e-6 + 15e-6j, -11e-6 + 16e-6j)

    figures, misses = compare(record, record)

    assert misses == []
    assert figures["residue_a_moved_db"] == -np.inf


def test_residue_moved_past_the_bound_fails():
    reference = outcome(-10e-6 + 15e-6j, -11e-6 + 16e-6j)
    moved = outcome(-10e-6 + 15e-6j + 2e-6, -11e-6 + 16e-6j)  # -66 dB of 4 mV

    figures, misses = compare(moved, reference)

    assert figures["residue_a_moved_db"] == pytest.approx(-66.02, abs=0.01)
    assert any("bank A residue" in miss for miss in misses)
    assert not any("bank B" in miss for miss in misses)


def test_drift_between_samples_fails():
    residue = 10e-6 + 10e-6j
    drifting = outcome(residue, residue, samples_a=[residue - 1e-6, residue + 1e-6])

    figures, misses = compare(drifting, drifting)

    assert figures["drift_a_ci_db"] == pytest.approx(-66.02, abs=0.01)
    assert any("drifts" in miss for miss in misses)


def test_records_sampled_apart_are_refused():
    reference = outcome(1e-6, 1e-6)
    late = outcome(1e-6, 1e-6)
    late[1].samples["A"] = (TIMES + 60e-12, late[1].samples["A"][1])

    with pytest.raises(MeasurementError, match="60.0 ps apart"):
        compare(late, reference)


def test_edge_shift_within_a_step_is_compared():
    reference = outcome(1e-6, 1e-6)
    late = outcome(1e-6, 1e-6)
    late[1].samples["B"] = (TIMES + 14e-12, late[1].samples["B"][1])

    figures, misses = compare(late, reference)

    assert misses == []
    assert figures["sample_b_time_moved_ps"] == pytest.approx(14.0)
    assert figures["sample_a_time_moved_ps"] == 0.0


def test_half_step():
    assert half("15p") == "7.5p"
    assert half("10p") == "5p"
    with pytest.raises(MeasurementError):
        half("15e-12")


def test_reltol_as_decks_write_it():
    assert _spice(1e-6) == "1e-6"
    assert _spice(1e-5) == "1e-5"
    assert _spice(2.5e-4) == "2.5e-4"


def test_run_deck_takes_step_reltol_and_solver(tmp_path):
    write_run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
              [4] * 8, [4] * 8, 2e-3, 0, step="7.5p", reltol=1e-7, solver="")

    deck = (tmp_path / "record.sp").read_text()

    assert "tran 7.5p 2.31u 0 7.5p" in deck
    assert "\n.option xtrtol=7e+06 reltol=1e-7 vntol" in deck


def test_run_deck_keeps_its_own_settings(tmp_path):
    write_run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
              [4] * 8, [4] * 8, 2e-3, 0)

    deck = (tmp_path / "record.sp").read_text()

    assert deck == (ROOT / "benches" / "record.sp").read_text()


def test_run_deck_refuses_a_tone_start_the_command_does_not_count_from(tmp_path, monkeypatch):
    monkeypatch.setattr("betsinc.record.TONE_START", 1.304e-6)

    with pytest.raises(MeasurementError):
        write_run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
                  [4] * 8, [4] * 8, 2e-3, 0)


def test_case_reader(tmp_path):
    (tmp_path / "header.spice").write_text("* tt sample 1\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    codes = [f"code_{bank}{index} = {3 if (bank, index) == ('b', 5) else 4}"
             for bank in "ab" for index in range(8)]
    (tmp_path / "command.log").write_text("\n".join(codes) + "\nleakage_h = 0.96\n")

    _, _, vdd, codes_a, codes_b = read_case(tmp_path)

    assert vdd == 1.8
    assert codes_a == [4] * 8
    assert codes_b == [4] * 5 + [3, 4, 4]


def test_case_without_codes_is_refused(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "command.log").write_text("code_a0 = 4\n")

    with pytest.raises(MeasurementError, match="sixteen"):
        read_case(tmp_path)
