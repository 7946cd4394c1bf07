# -----------------------------------------------------------------------------
# fit.py               Sine fit with bank offsets, SNDR, gain
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from betsinc import MeasurementError

IF_HZ        = 1e6
MIN_SAMPLES  = 8


@dataclass(frozen=True)
class SineFit:
    amplitude: float                 # peak
    phase: float                     # rad, of sin(2 pi f t + phase)
    offset_a: float
    offset_b: float
    residual: np.ndarray

    @property
    def sndr_db(self):
        signal = self.amplitude ** 2 / 2
        error = float(np.mean(self.residual ** 2))
        return math.inf if error == 0 else 10 * math.log10(signal / error)


def fit_sine(samples, frequency=IF_HZ):
    """Least-squares sine at a known frequency plus one offset per bank."""
    times = np.asarray(samples.times, dtype=float)
    values = np.asarray(samples.values, dtype=float)
    banks = np.asarray(samples.banks)

    # refusals
    if len(values) < MIN_SAMPLES:
        raise MeasurementError(f"{len(values)} samples, at least {MIN_SAMPLES} "
                               "needed for a sine fit")
    if not (np.isfinite(times).all() and np.isfinite(values).all()):
        raise MeasurementError("non-finite sample time or value")
    in_a, in_b = banks == "A", banks == "B"
    if not in_a.any() or not in_b.any():
        raise MeasurementError("sample set lacks bank A or bank B")
    if not (in_a | in_b).all():
        raise MeasurementError("bank label other than A or B")

    # linear model
    angle = 2 * math.pi * frequency * times
    design = np.column_stack([np.cos(angle), np.sin(angle), in_a, in_b])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("samples cannot resolve the sine and both offsets")
    cos_term, sin_term, offset_a, offset_b = solution

    # A sin(x + phi) = A cos(phi) sin(x) + A sin(phi) cos(x)
    return SineFit(amplitude=math.hypot(cos_term, sin_term),
                   phase=math.atan2(cos_term, sin_term),
                   offset_a=float(offset_a),
                   offset_b=float(offset_b),
                   residual=values - design @ solution)


def gain_db(amplitude, pin_amplitude):
    """Output peak over input pin peak, in dB."""
    if not (pin_amplitude > 0 and math.isfinite(pin_amplitude)):
        raise MeasurementError(f"pin amplitude {pin_amplitude} is not a positive number")
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise MeasurementError(f"output amplitude {amplitude} is not a positive number")
    return 20 * math.log10(amplitude / pin_amplitude)
