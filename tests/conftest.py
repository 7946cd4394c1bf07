# -----------------------------------------------------------------------------
# conftest.py          Import path and synthetic waveform fixtures
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from betsinc.sampling import FRAME, SAMPLE_DELAY, SLOT  # noqa: E402

EDGE         = 0.1e-9                # s, rise and fall of the synthetic phases
START        = 3 * SLOT              # first frame after the reset synchroniser
SUPPLY_EDGE  = 20e-12                # s, supply current steps


def write_wrdata(path, time, columns, names=None):
    """Write columns the way ngspice wrdata does, one time column per vector."""
    table = np.column_stack([array for column in columns for array in (time, column)])
    with open(path, "w") as handle:
        if names:
            handle.write(" ".join(f"{word:<16}" for name in names
                                  for word in ("time", name)) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter=" ")


def readout_waves(frames, value_of, first_bank="A", vdd=1.8, fast_frames=8, seed=1,
                  preset=False):
    """Sequencer phases and a held OUT for frames frames.

    value_of(times, banks) gives the value OUT settles to for each read-out,
    at its expected sample time. With preset both read-out phases are high
    from the start until slot 0 opens, as in reset. Returns the waves and
    those samples.
    """
    # read-out edges
    other = {"A": "B", "B": "A"}[first_bank]
    frame_starts = START + FRAME * np.arange(1, frames)
    banks = np.array([first_bank if index % 2 == 0 else other
                      for index in range(len(frame_starts))])
    rises = frame_starts + SLOT
    falls = frame_starts + 4 * SLOT
    end = START + frames * FRAME
    times = falls + EDGE / 2 + SAMPLE_DELAY
    taken = times <= end
    values = value_of(times, banks)

    # breakpoints of each phase
    def pulses(mask):
        points = [(0.0, vdd), (START, vdd), (START + EDGE, 0.0)] if preset else [(0.0, 0.0)]
        for rise, fall in zip(rises[mask], falls[mask]):
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        return points + [(end, 0.0)]

    out_points, level = [(0.0, values[0] * 0.5)], values[0] * 0.5
    for rise, fall, value in zip(rises, falls, values):
        out_points += [(rise + EDGE, level), (fall, value)]
        level = value
    out_points.append((end, level))
    fast_fall = START + fast_frames * FRAME
    fast_points = [(0.0, vdd), (fast_fall, vdd), (fast_fall + EDGE, 0.0), (end, 0.0)]

    # non-uniform grid holding every breakpoint
    generator = np.random.default_rng(seed)
    coarse = np.cumsum(generator.uniform(0.05e-9, 0.6e-9, int(end / 0.2e-9)))
    sets = [pulses(banks == "A"), pulses(banks == "B"), out_points, fast_points]
    breaks = np.concatenate([[t for t, _ in points] for points in sets])
    grid = np.unique(np.concatenate([coarse[coarse < end], breaks]))

    def on_grid(points):
        t, v = zip(*points)
        return np.interp(grid, t, v)

    waves = {"time": grid, "rda": on_grid(sets[0]), "rdb": on_grid(sets[1]),
             "out": on_grid(sets[2]), "fast": on_grid(sets[3])}
    return waves, (times[taken], banks[taken], values[taken])


def supply_waves_of(seed=3):
    """A 1 mA constant load on 1.8 V and a 3 mA square wave on 1.2 V.

    The square wave has one period a frame and a 50 % duty cycle, so it
    averages 1.5 mA over whole frames wherever they start.
    """
    end = 5 * FRAME
    generator = np.random.default_rng(seed)
    grid = np.cumsum(generator.uniform(5e-12, 400e-12, 4000))
    corners = []
    for start in FRAME * np.arange(5):
        for edge in (start, start + FRAME / 2):
            corners += [edge, edge + SUPPLY_EDGE]
    time = np.unique(np.concatenate([[0.0, end], grid[grid < end], corners]))

    phase = (time % FRAME) / FRAME
    ramp = np.minimum(phase, 0.5 + SUPPLY_EDGE / FRAME - phase) * FRAME / SUPPLY_EDGE
    square = np.clip(ramp, 0, 1)
    return time, [(np.full_like(time, 1.8), np.full_like(time, -1e-3)),
                  (np.full_like(time, 1.2), -3e-3 * square)]


@pytest.fixture(scope="session")
def wrdata():
    return write_wrdata


@pytest.fixture(scope="session")
def readout():
    return readout_waves


@pytest.fixture(scope="session")
def supply_waves():
    return supply_waves_of
