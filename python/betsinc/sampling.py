# -----------------------------------------------------------------------------
# sampling.py          Output samples and their banks
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from betsinc import MeasurementError

# ---------------------------------------------------------------- timing -----
LO_HZ         = 433.92e6
SLOT          = 8 / LO_HZ            # one CLK8 period, s
FRAME         = 8 * SLOT             # one bank's integration, s
SAMPLE_DELAY  = 3.5 * SLOT           # RD fall to the middle of slot 7
FRAME_SPREAD  = 0.02                 # allowed RD-to-RD spacing error

# ---------------------------------------------------------------- buffer -----
B_DEFAULT     = 4.0 / (4.0 + 8 * 1.04)   # Cb / (Cb + 8 Cr), 4 pF and 1.04 pF


@dataclass(frozen=True)
class Samples:
    times: np.ndarray
    values: np.ndarray
    banks: np.ndarray                # "A" or "B" per sample

    def __len__(self):
        return len(self.times)

    def select(self, mask):
        return Samples(self.times[mask], self.values[mask], self.banks[mask])

    def window(self, start, stop):
        return self.select((self.times >= start) & (self.times <= stop))


def falling_edges(time, values, level):
    """Times where values fall through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def locate_samples(time, out, rda, rdb, vdd):
    """OUT in the middle of slot 7 after each read-out, labelled by bank."""
    time = np.asarray(time, dtype=float)
    level = vdd / 2

    # read-out edges in time order
    # Reset closes both banks' read-out switches; they open together as slot
    # 0 of the first frame opens. That release reads out nothing, so a fall
    # of one bank within a slot of the other's is left out.
    falls_a = falling_edges(time, rda, level)
    falls_b = falling_edges(time, rdb, level)
    together_a = np.array([np.any(np.abs(falls_b - fall) < SLOT) for fall in falls_a], bool)
    together_b = np.array([np.any(np.abs(falls_a - fall) < SLOT) for fall in falls_b], bool)
    falls_a, falls_b = falls_a[~together_a], falls_b[~together_b]
    falls = np.concatenate([falls_a, falls_b])
    banks = np.array(["A"] * len(falls_a) + ["B"] * len(falls_b))
    order = np.argsort(falls, kind="stable")
    falls, banks = falls[order], banks[order]
    if len(falls) < 2:
        raise MeasurementError(f"only {len(falls)} read-out falling edges")

    # banks take turns one frame apart
    repeated = np.flatnonzero(banks[1:] == banks[:-1])
    if len(repeated):
        where = falls[repeated[0] + 1]
        raise MeasurementError(f"two read-outs of bank {banks[repeated[0]]} in a "
                               f"row at {where * 1e9:.3f} ns")
    spacing = np.diff(falls)
    wrong = np.flatnonzero(np.abs(spacing - FRAME) > FRAME_SPREAD * FRAME)
    if len(wrong):
        index = wrong[0]
        raise MeasurementError(f"read-outs {spacing[index] * 1e9:.3f} ns apart at "
                               f"{falls[index + 1] * 1e9:.3f} ns, frame is "
                               f"{FRAME * 1e9:.3f} ns")

    # a sample past the end of the data is not taken
    times = falls + SAMPLE_DELAY
    inside = times <= time[-1]
    times, banks = times[inside], banks[inside]
    values = np.interp(times, time, np.asarray(out, dtype=float))
    return Samples(times, values, banks)


def unmix(samples, b):
    """Each bank's own sample, x = (y - b y_previous) / (1 - b).

    The buffer capacitor keeps b of the previous sample, which belongs
    to the other bank. The first sample has no predecessor and is dropped.
    """
    if not 0 <= b < 1:
        raise MeasurementError(f"buffer memory b = {b} is outside [0, 1)")
    if len(samples) < 2:
        raise MeasurementError("fewer than two samples to unmix")
    if (samples.banks[1:] == samples.banks[:-1]).any():
        raise MeasurementError("samples do not alternate between banks")
    values = (samples.values[1:] - b * samples.values[:-1]) / (1 - b)
    return Samples(samples.times[1:], values, samples.banks[1:])
