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
# Cb's memory at 1 MHz, one sample a frame: A1 at OUT against A1 before Cb
OUT_GAIN       = abs((1 - B_DEFAULT) / (1 - B_DEFAULT * np.exp(-2j * math.pi * 1e6 * FRAME)))
OUT_DB         = -20 * math.log10(OUT_GAIN)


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
    assert result.output_amplitude == pytest.approx(A1 * OUT_GAIN, rel=0.03)
    for bank, level in zip("AB", levels):
        assert result.db[bank] == pytest.approx(level + OUT_DB, abs=1.0)
        assert abs(result.residue[bank] / residue[bank] - 1) < 0.05


def test_unmixing_separates_banks():
    residue = {"A": 0.0, "B": planted(-40, 75)}
    reference, tones = record(residue)

    right = rejection(reference, tones, WINDOW, A1_WINDOW, b=B_DEFAULT).db
    wrong = rejection(reference, tones, WINDOW, A1_WINDOW, b=0.25).db

    assert right["A"] < -80
    assert right["B"] == pytest.approx(-40 + OUT_DB, abs=0.5)
    assert wrong["A"] > -70


def test_opposite_phases_cancel_rectified_dc():
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}
    rectified = A1 * 10 ** (-45 / 20)
    reference, tones = record(residue, (0, 90, 180), rectified=rectified)

    three = rejection(reference, tones, WINDOW, A1_WINDOW).db
    two = rejection(reference, {0: tones[0], 90: tones[90]}, WINDOW, A1_WINDOW).db

    assert three["A"] == pytest.approx(-55 + OUT_DB, abs=1.0)
    assert three["B"] == pytest.approx(-55 + OUT_DB, abs=1.0)
    assert two["A"] > -50 and two["B"] > -50


def test_worst_start_phase_bounds_every_pair():
    residue = {"A": planted(-56, 40), "B": planted(-60, -110)}
    rectified = A1 * 10 ** (-62 / 20)
    reference, tones = record(residue, (0, 90, 180), rectified=rectified)

    three = rejection(reference, tones, WINDOW, A1_WINDOW)
    readings = {bank: [] for bank in "AB"}
    for origin in range(0, 360, 5):
        _, pair = record(residue, (origin, origin + 90), rectified=rectified)
        pair = {0: pair[origin], 90: pair[origin + 90]}
        for bank, level in rejection(reference, pair, WINDOW, A1_WINDOW).db.items():
            readings[bank].append(level)

    for bank in "AB":
        expected = abs(residue[bank]) + math.sqrt(2) * rectified
        assert three.phase_free[bank] == pytest.approx(rectified, rel=0.05)
        assert three.worst_db[bank] == pytest.approx(20 * math.log10(expected / A1) + OUT_DB,
                                                     abs=0.3)
        assert max(readings[bank]) <= three.worst_db[bank] + 0.05
        assert max(readings[bank]) == pytest.approx(three.worst_db[bank], abs=0.1)
        assert sorted(three.pair_db) == [0, 90]
        for first, level in three.pair_db.items():
            assert level[bank] == pytest.approx(readings[bank][first // 5], abs=0.01)


@pytest.mark.parametrize("rectified_db", [-62, -48])
def test_given_phase_free_dc_takes_the_place_of_run_180(rectified_db):
    residue = {"A": planted(-57, 40), "B": planted(-61, -110)}
    rectified = A1 * 10 ** (rectified_db / 20)
    reference, tones = record(residue, (0, 90, 180), rectified=rectified)
    three = rejection(reference, tones, WINDOW, A1_WINDOW)

    given = rejection(reference, {0: tones[0], 90: tones[90]}, WINDOW, A1_WINDOW,
                      phase_free=three.phase_free)
    wrong = rejection(reference, {0: tones[0], 90: tones[90]}, WINDOW, A1_WINDOW,
                      phase_free={bank: -value for bank, value in three.phase_free.items()})

    for bank in "AB":
        assert given.worst_db[bank] == pytest.approx(three.worst_db[bank], abs=0.01)
        assert abs(given.residue[bank] - three.residue[bank]) < 1e-3 * abs(residue[bank])
        assert abs(wrong.residue[bank] - three.residue[bank]) > rectified


def test_worst_start_phase_needs_run_180_or_a_given_phase_free_dc():
    reference, tones = record({"A": planted(-55, 40), "B": planted(-55, -110)})

    with pytest.raises(MeasurementError):
        rejection(reference, tones, WINDOW, A1_WINDOW).worst_db


@pytest.mark.parametrize("fault", ["phase_270", "four_phases", "given_with_run_180",
                                   "given_for_one_bank", "given_not_finite", "shifted_run",
                                   "late_run_2ps", "nan", "empty_window",
                                   "one_sample_per_bank", "tone_run_cut_short"])
def test_rejection_refuses(fault):
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}
    reference, tones = record(residue, (0, 90, 180, 270))
    window, given = WINDOW, None
    kept = {"phase_270": (0, 90, 270), "four_phases": (0, 90, 180, 270),
            "given_with_run_180": (0, 90, 180)}.get(fault, (0, 90))
    tones = {phase: tones[phase] for phase in kept}
    if fault == "given_with_run_180":
        given = {"A": 0.0, "B": 0.0}
    if fault == "given_for_one_bank":
        given = {"A": 1e-5}
    if fault == "given_not_finite":
        given = {"A": 1e-5, "B": math.nan}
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
        rejection(reference, tones, window, A1_WINDOW, phase_free=given)


def test_window_holds_two_samples_per_bank():
    reference, _ = record({"A": 0.0, "B": 0.0})
    inside = reference.window(*WINDOW)

    assert [int((inside.banks == bank).sum()) for bank in "AB"] == [2, 2]


def test_late_run_within_tolerance_is_accepted():
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}
    reference, tones = record(residue)
    tones[0] = Samples(tones[0].times + 0.5e-12, tones[0].values, tones[0].banks)

    result = rejection(reference, tones, WINDOW, A1_WINDOW)

    assert result.db["A"] == pytest.approx(-55 + OUT_DB, abs=1.0)


def test_a1_at_out_carries_cb_memory():
    residue = {"A": planted(-55, 40), "B": planted(-55, -110)}

    held = rejection(*record(residue), WINDOW, A1_WINDOW)
    reference, tones = record(residue, b=0.0)
    free = rejection(reference, tones, WINDOW, A1_WINDOW, b=0.0)

    assert OUT_DB == pytest.approx(1.8, abs=0.2)
    assert held.output_amplitude / held.amplitude == pytest.approx(OUT_GAIN, rel=0.01)
    assert free.output_amplitude == pytest.approx(free.amplitude, rel=1e-9)
    for bank in "AB":
        assert held.db[bank] - free.db[bank] == pytest.approx(OUT_DB, abs=0.1)
