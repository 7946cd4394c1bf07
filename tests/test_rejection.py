# -----------------------------------------------------------------------------
# test_rejection.py    Rejection record tests on the run timing
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.rejection import rejection
from betsinc.sampling import B_DEFAULT, FRAME, SLOT, Samples

# ---------------------------------------------------------- record timing ----
RUN_END        = 3.2e-6              # s, every run
FAST_FALL      = 1.254e-6            # s
TONE_START     = 1.304e-6            # s
FIRST_SAMPLE   = 212.0e-9            # s, slot 7 of frame 0
WINDOW         = (TONE_START + 1.3e-6, RUN_END)
A1_WINDOW      = (FAST_FALL + 0.5e-6, RUN_END)
A1             = 0.05                # V, reference peak before Cb
SETTLE         = 120e-9              # s, alias residue after the tone starts
PHASE_STEP     = 0.1                 # of A1, the tone's start transient
PHASE_DECAY    = 180e-9              # s, 3e-4 of A1 after 1.1 us


def run(alias_of_bank, b, rectified=0.0, length=RUN_END):
    """OUT samples of one run from reset, through the memory of Cb.

    alias_of_bank maps a bank to the DC that the notch tone leaves in
    this run, reached after the tone starts together with a decaying
    start transient. The reference, start-up and drift are those of
    every run.
    """
    times = FIRST_SAMPLE + FRAME * np.arange(int(length / FRAME) + 1)
    times = times[times <= length]
    banks = np.array(["A", "B"] * len(times))[:len(times)]

    own = A1 * np.sin(2 * math.pi * 1e6 * times + 0.4)
    own += np.where(banks == "A", 0.90, 0.87)
    own += 0.08 * np.exp(-times / 250e-9) + 2e-3 * times / 1e-6
    alias = np.array([alias_of_bank[bank] for bank in banks]) + rectified
    since = np.clip(times - TONE_START, 0, None)
    started = times > TONE_START
    tone_on = any(alias_of_bank.values()) or rectified
    own += started * alias * (1 - np.exp(-since / SETTLE))
    own += started * bool(tone_on) * PHASE_STEP * A1 * np.exp(-since / PHASE_DECAY)

    held, previous = np.empty_like(own), 0.9
    for index, value in enumerate(own):
        previous = held[index] = b * previous + (1 - b) * value
    return Samples(times, held, banks)


def record(residue, phases=(0, 90), b=B_DEFAULT, rectified=0.0):
    """Run n and the tone runs for planted complex residues per bank.

    The tone at phase p leaves Re(z exp(-jp)) at DC, so runs 0 and 90
    read Re(z) and Im(z).
    """
    reference = run({"A": 0.0, "B": 0.0}, b)
    tones = {}
    for phase in phases:
        turn = np.exp(-1j * math.radians(phase))
        alias = {bank: (value * turn).real for bank, value in residue.items()}
        tones[phase] = run(alias, b, rectified)
    return reference, tones


def planted(level_db, angle_deg):
    return A1 * 10 ** (level_db / 20) * np.exp(1j * math.radians(angle_deg))


@pytest.mark.parametrize("levels", [(-55, -55), (-55, -62), (-62, -55)])
def test_planted_residue_on_run_timing(levels):
    residue = {"A": planted(levels[0], 40), "B": planted(levels[1], -110)}

    result = rejection(*record(residue), WINDOW, A1_WINDOW)

    assert result.amplitude == pytest.approx(A1, rel=0.03)
    for bank, level in zip("AB", levels):
        assert result.db[bank] == pytest.approx(level, abs=1.0)
        assert abs(result.residue[bank] / residue[bank] - 1) < 0.05


def test_unmixing_separates_banks():
    residue = {"A": 0.0, "B": planted(-40, 75)}
    reference, tones = record(residue)

    right = rejection(reference, tones, WINDOW, A1_WINDOW, b=B_DEFAULT).db
    wrong = rejection(reference, tones, WINDOW, A1_WINDOW, b=0.25).db

    assert right["A"] < -80
    assert right["B"] == pytest.approx(-40, abs=0.5)
    assert wrong["A"] > -70


def test_opposite_phases_cancel_rectified_dc():
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}
    rectified = A1 * 10 ** (-45 / 20)
    reference, tones = record(residue, (0, 90, 180, 270), rectified=rectified)

    four = rejection(reference, tones, WINDOW, A1_WINDOW).db
    two = rejection(reference, {0: tones[0], 90: tones[90]}, WINDOW, A1_WINDOW).db

    assert four["A"] == pytest.approx(-55, abs=1.0)
    assert four["B"] == pytest.approx(-55, abs=1.0)
    assert two["A"] > -50 and two["B"] > -50


@pytest.mark.parametrize("fault", ["phase_180_alone", "shifted_run", "late_run_2ps", "nan",
                                   "empty_window", "one_sample_per_bank",
                                   "tone_run_cut_short"])
def test_rejection_refuses(fault):
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}
    reference, tones = record(residue, (0, 90, 180))
    window = WINDOW
    if fault != "phase_180_alone":
        tones.pop(180, None)
    if fault == "shifted_run":
        tones[90] = Samples(tones[90].times + 1e-9, tones[90].values, tones[90].banks)
    if fault == "late_run_2ps":
        tones[0] = Samples(tones[0].times + 2e-12, tones[0].values, tones[0].banks)
    if fault == "nan":
        tones[0].values[-1] = np.nan
    if fault == "empty_window":
        window = (2.90e-6, 2.95e-6)
    if fault == "one_sample_per_bank":
        window = (WINDOW[0], 2.9e-6)
    if fault == "tone_run_cut_short":
        tones[90] = run({"A": 0.0, "B": 0.0}, B_DEFAULT, length=3.05e-6)

    with pytest.raises(MeasurementError):
        rejection(reference, tones, window, A1_WINDOW)


def test_window_holds_two_samples_per_bank():
    reference, _ = record({"A": 0.0, "B": 0.0})
    inside = reference.window(*WINDOW)

    assert [int((inside.banks == bank).sum()) for bank in "AB"] == [2, 2]


def test_late_run_within_tolerance_is_accepted():
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}
    reference, tones = record(residue)
    tones[0] = Samples(tones[0].times + 0.5e-12, tones[0].values, tones[0].banks)

    result = rejection(reference, tones, WINDOW, A1_WINDOW)

    assert result.db["A"] == pytest.approx(-55, abs=1.0)
