# -----------------------------------------------------------------------------
# test_sign_convention.py  Trim step from two records against the model
# -----------------------------------------------------------------------------

import cmath

import numpy as np
import pytest

import betsinc.sign_convention as sign
from betsinc import MeasurementError
from betsinc.capacitance import Capacitances

BASE_CODES    = "4,4,4,4,4,4,4,4,4,4,4,4,4,4,4,4"
STEPPED_CODES = "4,4,7,4,4,4,4,4,4,4,4,4,4,4,4,4"
H             = 0.933
A1_MV         = 17.5
BASE_RESIDUE  = {"A": complex(-23.6, 13.4), "B": complex(-21.0, 15.2)}   # uV


def capacitances():
    base = np.full((2, 8), 1.0e-12)
    units = np.tile((10e-15 * np.array([1.0, 2.0, 4.0]))[:, None], (2, 1, 8))
    return Capacitances(base=base, units=units)


def predicted():
    return sign.predicted_steps(capacitances(), H, sign.parse_codes(BASE_CODES),
                                sign.parse_codes(STEPPED_CODES))


def printout(residues, a1_mv=A1_MV, drop=None, extra=()):
    figures = {"step_ps": "10.0000", "reltol": "1e-06", "a1_mv": f"{a1_mv:.4f}",
               "timepoints_n": "339340"}
    for bank, value in residues.items():
        figures[f"residue_{bank.lower()}_re_uv"] = f"{value.real:.4f}"
        figures[f"residue_{bank.lower()}_im_uv"] = f"{value.imag:.4f}"
    lines = [f"{name} = {value}" for name, value in figures.items() if name != drop]
    return "\n".join([*lines, *extra]) + "\n"


def stepped_residues(change):
    """Residues of the stepped record whose step over A1 is change[bank]."""
    return {bank: BASE_RESIDUE[bank] + 1e3 * A1_MV * change[bank] for bank in "AB"}


def write_pair(folder, change, **options):
    base, stepped = folder / "base.txt", folder / "stepped.txt"
    base.write_text(printout(BASE_RESIDUE))
    stepped.write_text(printout(stepped_residues(change), **options))
    return base, stepped


# -----------------------------------------------------------------------------
# model core and the rule
# -----------------------------------------------------------------------------

def test_model_step_of_capacitor_2_leaves_the_real_axis():
    step = predicted()

    assert 20 * np.log10(abs(step["A"])) == pytest.approx(-55.3, abs=0.5)
    assert 60 < abs(np.degrees(np.angle(step["A"]))) < 120
    assert abs(step["B"]) < abs(step["A"]) / 100


@pytest.mark.parametrize("size, turn", [(1.0, 0.0), (1.3, 20.0), (0.75, -25.0)])
def test_consistent_step_passes(tmp_path, size, turn):
    model = predicted()
    change = {bank: model[bank] * size * cmath.exp(1j * np.radians(turn)) for bank in "AB"}
    base, stepped = write_pair(tmp_path, change)

    measured = sign.measured_steps(sign.read_figures(base), sign.read_figures(stepped))
    verdict = sign.judge(measured, model, "A", 2)

    assert verdict.passed
    assert abs(verdict.ratio) == pytest.approx(size, rel=1e-3)
    assert np.degrees(np.angle(verdict.ratio)) == pytest.approx(turn, abs=0.5)
    assert verdict.conjugated_refusal is not None


def test_conjugated_step_refused(tmp_path):
    model = predicted()
    base, stepped = write_pair(tmp_path, {bank: model[bank].conjugate() for bank in "AB"})

    measured = sign.measured_steps(sign.read_figures(base), sign.read_figures(stepped))
    verdict = sign.judge(measured, model, "A", 2)

    assert not verdict.passed
    assert "conjugated" in verdict.refusal
    assert verdict.conjugated_refusal is None


@pytest.mark.parametrize("size, turn", [(2.0, 0.0), (0.5, 0.0), (1.0, 45.0), (1.0, 180.0)])
def test_step_out_of_size_or_phase_refused(size, turn):
    model = predicted()
    measured = {bank: model[bank] * size * cmath.exp(1j * np.radians(turn)) for bank in "AB"}

    assert sign.judge(measured, model, "A", 2).refusal is not None


def test_accepted_conjugate_fails_the_verdict(monkeypatch):
    monkeypatch.setattr(sign, "step_ratio", lambda bank, capacitor, model, change: change / model)
    model = predicted()

    verdict = sign.judge(model, model, "A", 2)

    assert verdict.refusal is None and verdict.conjugated_refusal is None
    assert not verdict.passed
    assert "conjugated copy is accepted" in sign.report(
        {"a1_mv": A1_MV}, {"a1_mv": A1_MV}, H, model, model, verdict)


def test_real_axis_model_step_refuses_both():
    model = {"A": complex(1e-3, 1e-5), "B": complex(1e-6, 0)}

    verdict = sign.judge(dict(model), model, "A", 2)

    assert not verdict.passed
    assert "real axis" in verdict.refusal


# -----------------------------------------------------------------------------
# printouts
# -----------------------------------------------------------------------------

def test_first_notch_over_a1(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(printout({"A": complex(35.0, -17.5), "B": complex(0.0, 1.75)}))

    notches = sign.first_notches(sign.read_figures(path))

    assert notches["A"] == pytest.approx(complex(2e-3, -1e-3))
    assert notches["B"] == pytest.approx(complex(0.0, 1e-4))


@pytest.mark.parametrize("drop", sign.NEEDED)
def test_missing_figure_is_an_error(tmp_path, drop):
    path = tmp_path / "record.txt"
    path.write_text(printout(BASE_RESIDUE, drop=drop))

    with pytest.raises(MeasurementError, match=drop):
        sign.read_figures(path)


@pytest.mark.parametrize("line, message", [
    ("residue_a_re_uv: 12.0", "unparsed"),
    ("record: ngspice failed", "unparsed"),
    ("Residue_A = 1.0", "unparsed"),
    ("residue_a_re_uv = twelve", "not a number"),
    ("a1_mv = 17.0", "twice"),
])
def test_bad_line_is_an_error(tmp_path, line, message):
    path = tmp_path / "record.txt"
    path.write_text(printout(BASE_RESIDUE, drop="residue_a_re_uv" if "twelve" in line else None,
                             extra=[line]))

    with pytest.raises(MeasurementError, match=message):
        sign.read_figures(path)


@pytest.mark.parametrize("a1_mv, value", [(0.0, None), (A1_MV, "nan"), (A1_MV, "inf")])
def test_unusable_figure_is_an_error(tmp_path, a1_mv, value):
    text = printout(BASE_RESIDUE, a1_mv=a1_mv)
    if value:
        text = text.replace("residue_b_im_uv = 15.2000", f"residue_b_im_uv = {value}")
    path = tmp_path / "record.txt"
    path.write_text(text)

    with pytest.raises(MeasurementError):
        sign.read_figures(path)


@pytest.mark.parametrize("text", ["", "\n\n"])
def test_empty_printout_is_an_error(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)

    with pytest.raises(MeasurementError, match="no a1_mv"):
        sign.read_figures(path)


def test_missing_printout_is_an_error(tmp_path):
    with pytest.raises(MeasurementError, match="no record printout"):
        sign.read_figures(tmp_path / "record.txt")


# -----------------------------------------------------------------------------
# codes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("stepped, slot", [
    (STEPPED_CODES, ("A", 2)),
    ("4,4,4,5,4,4,4,4,4,4,4,4,4,4,4,4", ("A", 3)),
    ("4,4,4,4,4,4,4,4,4,4,7,4,4,4,4,4", ("B", 2)),
])
def test_stepped_slot(stepped, slot):
    assert sign.stepped_slot(sign.parse_codes(BASE_CODES), sign.parse_codes(stepped)) == slot


@pytest.mark.parametrize("stepped, message", [
    (BASE_CODES, "0 codes differ"),
    ("4,4,7,4,4,4,4,4,4,4,7,4,4,4,4,4", "2 codes differ"),
    ("4,4,1,4,4,4,4,4,4,4,4,4,4,4,4,4", "steps down"),
])
def test_stepped_slot_refused(stepped, message):
    with pytest.raises(MeasurementError, match=message):
        sign.stepped_slot(sign.parse_codes(BASE_CODES), sign.parse_codes(stepped))


@pytest.mark.parametrize("text", ["4,4", "4," * 15 + "8", "4," * 15 + "x", "4," * 15 + "-1"])
def test_bad_codes_refused(text):
    with pytest.raises(MeasurementError):
        sign.parse_codes(text)


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

@pytest.fixture
def no_simulation(monkeypatch):
    monkeypatch.setattr(sign.capacitance, "measure", lambda *arguments: capacitances())
    monkeypatch.setattr(sign.leakage, "measure", lambda *arguments: H)


def command(tmp_path, base, stepped):
    return ["--dir", str(tmp_path / "model"), "--header", "header.spice",
            "--netlist", "cells.spice", "--vdd", "1.8",
            "--base", str(base), "--base-codes", BASE_CODES,
            "--stepped", str(stepped), "--stepped-codes", STEPPED_CODES]


def test_command_passes_consistent_data(tmp_path, capsys, no_simulation):
    base, stepped = write_pair(tmp_path, predicted())

    assert sign.main(command(tmp_path, base, stepped)) == 0
    out = capsys.readouterr().out
    assert "verdict: pass" in out
    assert "conjugated step refused" in out
    assert "predicted_step_b_db = " in out


def test_command_fails_conjugated_data(tmp_path, capsys, no_simulation):
    model = predicted()
    base, stepped = write_pair(tmp_path, {bank: model[bank].conjugate() for bank in "AB"})

    assert sign.main(command(tmp_path, base, stepped)) == 1
    assert "verdict: FAIL" in capsys.readouterr().out


def test_command_refuses_a_missing_figure(tmp_path, no_simulation):
    base, stepped = write_pair(tmp_path, predicted(), drop="residue_a_im_uv")

    with pytest.raises(MeasurementError, match="residue_a_im_uv"):
        sign.main(command(tmp_path, base, stepped))
