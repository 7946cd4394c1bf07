# -----------------------------------------------------------------------------
# test_leakage.py      History leakage from a kicked and a quiet run
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from betsinc import MeasurementError
from betsinc.leakage import KICK_CYCLE, decay, kept_per_cycle
from betsinc.model import LO_PERIOD
from betsinc.waves import WrdataError, read_wrdata


def runs(h, kick=2e-3, drift=1e-3):
    """CH held at 0.74 V with a slow drift, and the same run kicked."""
    time = np.arange(0, 340e-9, 10e-12)
    quiet = 0.74 + drift * time / 300e-9
    cycles = np.floor(time / LO_PERIOD - KICK_CYCLE)
    kicked = quiet + np.where(cycles >= 1, kick * h ** (cycles - 1), 0.0)
    return time, quiet, kicked


@pytest.mark.parametrize("h", [0.96, 0.89])
def test_known_decay(h):
    assert kept_per_cycle(decay(*runs(h))) == pytest.approx(h, abs=1e-6)


def test_halved_decay_reads_apart():
    fast = kept_per_cycle(decay(*runs(0.93 ** 2)))

    assert fast == pytest.approx(0.8649, abs=1e-4)


def test_refuses_a_kick_that_did_not_land():
    with pytest.raises(MeasurementError):
        kept_per_cycle(decay(*runs(0.93, kick=1e-5)))


def test_refuses_a_sign_change():
    time, quiet, kicked = runs(0.93)
    with pytest.raises(MeasurementError):
        kept_per_cycle(decay(time, quiet, 2 * quiet - kicked))


def test_refuses_a_decay_that_is_no_exponential():
    difference = 2e-3 * (1 - np.arange(24) / 30)
    with pytest.raises(MeasurementError):
        kept_per_cycle(difference)


def test_refuses_a_short_run():
    time, quiet, kicked = runs(0.93)
    short = time < 150e-9
    with pytest.raises(MeasurementError):
        decay(time[short], quiet[short], kicked[short])


def test_missing_run_file(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "kicked.txt", ["ch", "lo"])
