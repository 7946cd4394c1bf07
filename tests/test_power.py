# -----------------------------------------------------------------------------
# test_power.py        Supply power tests
# -----------------------------------------------------------------------------

import pytest

from betsinc import MeasurementError
from betsinc.power import supply_power_mw
from betsinc.sampling import FRAME


@pytest.mark.parametrize("start", [0.0, 0.37 * FRAME])
def test_known_power(supply_waves, start):
    time, (constant, square) = supply_waves()

    assert supply_power_mw(time, *constant, start, 3) == pytest.approx(1.8, rel=1e-9)
    assert supply_power_mw(time, *square, start, 3) == pytest.approx(1.8, rel=1e-4)


def test_absorbing_source_reads_negative(supply_waves):
    time, ((voltage, current), _) = supply_waves()

    assert supply_power_mw(time, voltage, -current, 0.0, 2) == pytest.approx(-1.8, rel=1e-9)


@pytest.mark.parametrize("start, frames", [(-1e-9, 2), (2.5 * FRAME, 3), (0.0, 0)])
def test_refuses_window(supply_waves, start, frames):
    time, ((voltage, current), _) = supply_waves()
    with pytest.raises(MeasurementError):
        supply_power_mw(time, voltage, current, start, frames)
