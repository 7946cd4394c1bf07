# -----------------------------------------------------------------------------
# power.py             Average supply power over whole frames
# -----------------------------------------------------------------------------

import numpy as np

from betsinc import MeasurementError
from betsinc.sampling import FRAME


def supply_power_mw(time, voltage, current, start, frames):
    """Mean power that one source delivers from start over whole frames, mW."""
    time = np.asarray(time, dtype=float)
    if isinstance(frames, bool) or not isinstance(frames, (int, np.integer)) or frames < 1:
        raise MeasurementError(f"frame count {frames!r} is not a positive integer")
    stop = start + frames * FRAME
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s lies outside the "
                               f"data, {time[0]:.4e} to {time[-1]:.4e} s")

    if not (np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise MeasurementError("non-finite supply voltage or current")

    # ngspice gives a source's current into its positive terminal, which is
    # negative while the source delivers power, so delivered power is -v*i.
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)

    # trapezoids on the simulator's own grid, ends interpolated
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.concatenate([[np.interp(start, time, power)], power[inside],
                            [np.interp(stop, time, power)]])
    energy = np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2)
    return 1e3 * energy / (stop - start)

