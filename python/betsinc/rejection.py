# -----------------------------------------------------------------------------
# rejection.py         Notch rejection from one rejection record
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from betsinc import MeasurementError
from betsinc.fit import IF_HZ, fit_sine
from betsinc.sampling import B_DEFAULT, unmix

TIME_TOLERANCE  = 1e-12             # s, between runs of one record
MIN_PER_BANK    = 2                 # samples of each bank in the window
PHASE_SETS      = ({0, 90}, {0, 90, 180, 270})
BANKS           = ("A", "B")


@dataclass(frozen=True)
class RejectionRecord:
    amplitude: float                # A1, reference peak before Cb
    residue: dict                   # bank -> complex alias at DC, V
    samples: dict = None            # bank -> (times, complex residue of each sample)

    @property
    def db(self):
        return {bank: 20 * math.log10(abs(value) / self.amplitude) if value else -math.inf
                for bank, value in self.residue.items()}


def _check_finite(name, samples):
    if not (np.isfinite(samples.times).all() and np.isfinite(samples.values).all()):
        raise MeasurementError(f"run {name} holds a non-finite sample")


def _check_same_samples(runs):
    first_name, first = next(iter(runs.items()))
    for name, other in runs.items():
        if len(other) != len(first):
            raise MeasurementError(f"runs {first_name} and {name} have {len(first)} "
                                   f"and {len(other)} samples in the window")
        offset = np.abs(other.times - first.times)
        if (offset > TIME_TOLERANCE).any():
            raise MeasurementError(f"runs {first_name} and {name} are sampled up to "
                                   f"{offset.max() * 1e9:.3f} ns apart")
        if (other.banks != first.banks).any():
            raise MeasurementError(f"runs {first_name} and {name} disagree on banks")


def rejection(reference, tones, window, reference_window, b=B_DEFAULT,
              frequency=IF_HZ):
    """Per-bank alias residue relative to the reference amplitude A1.

    reference is run n (reference tone only). tones maps the notch tone
    phase in degrees to its run, either {0, 90}, subtracted from run n, or
    {0, 90, 180, 270}, taken as half the differences of opposite phases.
    window bounds the subtraction and reference_window the fit of A1 in
    run n. Every run is unmixed with b before its banks are averaged.
    """
    if set(tones) not in PHASE_SETS:
        raise MeasurementError(f"tone phases {sorted(tones)} are neither 0 and 90 "
                               "nor 0, 90, 180 and 270")
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"window {start} to {stop} is empty")
    runs = {"n": reference, **{str(int(phase)): run for phase, run in tones.items()}}
    for name, run in runs.items():
        _check_finite(name, run)

    # unmixed samples in the window, alike in every run
    own = {name: unmix(run, b).window(start, stop) for name, run in runs.items()}
    if not len(own["n"]):
        raise MeasurementError(f"no samples between {start} and {stop} s")
    _check_same_samples(own)

    # in-phase and quadrature residue
    if "180" in own:
        in_phase = (own["0"].values - own["180"].values) / 2
        quadrature = (own["90"].values - own["270"].values) / 2
    else:
        in_phase = own["0"].values - own["n"].values
        quadrature = own["90"].values - own["n"].values

    residue, samples = {}, {}
    for bank in BANKS:
        mask = own["n"].banks == bank
        if mask.sum() < MIN_PER_BANK:
            raise MeasurementError(f"{mask.sum()} bank {bank} samples in the window, "
                                   f"at least {MIN_PER_BANK} needed")
        residue[bank] = complex(in_phase[mask].mean(), quadrature[mask].mean())
        samples[bank] = (own["n"].times[mask], in_phase[mask] + 1j * quadrature[mask])

    # A1 is fitted before Cb, at the same point in the chain as the residue
    fit = fit_sine(unmix(reference, b).window(*reference_window), frequency)
    return RejectionRecord(amplitude=fit.amplitude, residue=residue, samples=samples)
