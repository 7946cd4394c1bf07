# -----------------------------------------------------------------------------
# test_fit.py          Sine fit, SNDR and gain tests
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.fit import fit_sine, gain_db
from betsinc.sampling import FRAME, SAMPLE_DELAY, Samples


def stream(count, amplitude=0.05, phase=0.7, offsets=(0.9, 0.85), noise=None):
    times = 1.2e-6 + SAMPLE_DELAY + FRAME * np.arange(count)
    banks = np.array(["A", "B"] * (count // 2) + ["A"] * (count % 2))
    values = amplitude * np.sin(2 * math.pi * 1e6 * times + phase)
    values += np.where(banks == "A", *offsets)
    if noise is not None:
        values += noise
    return Samples(times, values, banks)


@pytest.mark.parametrize("offsets", [(0.9, 0.85), (0.85, 0.9)])
def test_fit_known_sine(offsets):
    fit = fit_sine(stream(24, offsets=offsets))

    assert fit.amplitude == pytest.approx(0.05, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert (fit.offset_a, fit.offset_b) == pytest.approx(offsets, abs=1e-12)
    assert np.abs(fit.residual).max() < 1e-12


def test_sndr_of_white_noise():
    sigma = 1e-3
    noise = np.random.default_rng(20240601).normal(0, sigma, 4000)

    fit = fit_sine(stream(4000, amplitude=0.1, noise=noise))

    expected = 10 * math.log10((0.1 ** 2 / 2) / sigma ** 2)
    assert fit.sndr_db == pytest.approx(expected, abs=0.5)


def test_bank_labels_swapped():
    noise = np.random.default_rng(7).normal(0, 2e-3, 64)
    samples = stream(64, noise=noise)
    swapped = Samples(samples.times, samples.values,
                      np.where(samples.banks == "A", "B", "A"))

    fit, fit_swapped = fit_sine(samples), fit_sine(swapped)

    assert fit_swapped.amplitude == pytest.approx(fit.amplitude, rel=1e-12)
    assert fit_swapped.sndr_db == pytest.approx(fit.sndr_db, abs=1e-9)
    assert (fit_swapped.offset_a, fit_swapped.offset_b) == pytest.approx(
        (fit.offset_b, fit.offset_a), abs=1e-12)


@pytest.mark.parametrize("fault", ["seven_samples", "bank_a_only", "nan"])
def test_fit_refuses(fault):
    samples = stream(7 if fault == "seven_samples" else 24)
    if fault == "bank_a_only":
        samples = Samples(samples.times, samples.values, np.full(len(samples), "A"))
    if fault == "nan":
        samples.values[5] = np.nan
    with pytest.raises(MeasurementError):
        fit_sine(samples)


def test_gain_db():
    assert gain_db(0.2, 2e-3) == pytest.approx(40.0, abs=1e-9)
    assert gain_db(2e-3, 0.2) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        gain_db(0.2, 0.0)
