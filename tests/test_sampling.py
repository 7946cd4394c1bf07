# -----------------------------------------------------------------------------
# test_sampling.py     Read-out edge and sample tests
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.sampling import FRAME, locate_samples


def bank_levels(times, banks):
    return np.where(banks == "A", 0.9, 0.6) + 1e-3 * np.arange(len(times))


@pytest.mark.parametrize("first_bank", ["A", "B"])
def test_samples_mid_slot_seven(readout, first_bank):
    waves, (times, banks, values) = readout(12, bank_levels, first_bank=first_bank)

    samples = locate_samples(waves["time"], waves["out"], waves["rda"], waves["rdb"], 1.8)

    assert samples.banks[0] == first_bank
    np.testing.assert_array_equal(samples.banks, banks)
    np.testing.assert_allclose(samples.times, times, rtol=0, atol=1e-12)
    np.testing.assert_allclose(samples.values, values, rtol=0, atol=1e-12)


def test_reset_release_is_no_read_out(readout):
    waves, (times, banks, values) = readout(12, bank_levels, preset=True)

    samples = locate_samples(waves["time"], waves["out"], waves["rda"], waves["rdb"], 1.8)

    np.testing.assert_array_equal(samples.banks, banks)
    np.testing.assert_allclose(samples.times, times, rtol=0, atol=1e-12)


@pytest.mark.parametrize("fault", ["missing_pulse", "long_frame"])
def test_refuses_broken_read_out(readout, fault):
    waves, _ = readout(12, bank_levels)
    time, rdb = waves["time"], waves["rdb"].copy()
    if fault == "missing_pulse":
        rdb[(time > 4 * FRAME) & (time < 6 * FRAME)] = 0.0
    else:
        time = time * 1.05

    with pytest.raises(MeasurementError):
        locate_samples(time, waves["out"], waves["rda"], rdb, 1.8)
