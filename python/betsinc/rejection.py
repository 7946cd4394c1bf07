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
PHASE_SETS      = ({0, 90}, {0, 90, 180})
BANKS           = ("A", "B")


@dataclass(frozen=True)
class RejectionRecord:
    """One record's residues and A1.

    The dB figures are the specification's, relative to A1 at the buffered
    output, where the conversion gain is taken. Cb's memory passes the
    alias at DC but lowers the 1 MHz reference by about 1.8 dB, so A1
    before Cb, where the residues are unmixed and the model core compares,
    would read every row that much deeper.
    """
    amplitude: float                # A1, reference peak before Cb
    residue: dict                   # bank -> complex alias at DC, V
    output_amplitude: float = None  # A1 at OUT, reference peak after Cb
    samples: dict = None            # bank -> (times, complex residue of each sample)
    phase_free: dict = None         # bank -> DC whatever the tone's phase, V
    pairs: dict = None              # first phase -> bank -> complex residue of that pair

    def _output(self):
        if not self.output_amplitude:
            raise MeasurementError("the record holds no A1 at OUT")
        return self.output_amplitude

    @property
    def db(self):
        return {bank: level_db(abs(value), self._output())
                for bank, value in self.residue.items()}

    @property
    def worst_db(self):
        """The reading at the tone's worst start phase, per bank.

        A tone that starts at phase p leaves Re(z exp(-jp)) + Q at DC, where z
        is the alias and Q the phase-free DC, so the pair at p and p + 90
        reads z exp(-jp) + Q (1 + j), whose largest magnitude over p is
        |z| + sqrt(2) |Q|.
        """
        if self.phase_free is None:
            raise MeasurementError("the worst start phase needs a run at 180 degrees "
                                   "or the phase-free DC of another record")
        return {bank: level_db(abs(value) + math.sqrt(2) * abs(self.phase_free[bank]),
                               self._output())
                for bank, value in self.residue.items()}

    @property
    def pair_db(self):
        """Each measured pair's reading, first phase -> bank -> dB."""
        return {phase: {bank: level_db(abs(value), self._output())
                        for bank, value in banks.items()}
                for phase, banks in self.pairs.items()}


def level_db(level, amplitude):
    return 20 * math.log10(level / amplitude) if level else -math.inf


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
              frequency=IF_HZ, phase_free=None):
    """Per-bank alias residue relative to the reference amplitude A1.

    reference is run n (reference tone only). tones maps the notch tone
    phase in degrees to its run, less run n: {0, 90}, or {0, 90, 180}.
    A tone at phase p leaves Re(z exp(-jp)) + Q, so runs 0 and 180 give the
    alias's real part as half their difference and the phase-free DC Q as
    their mean, and run 90 less Q its imaginary part. phase_free, Q per
    bank from another record of the same circuit, takes the place of run
    180. window bounds the subtraction and reference_window the fit of A1
    in run n. Every run is unmixed with b before its banks are averaged.
    """
    if set(tones) not in PHASE_SETS:
        raise MeasurementError(f"tone phases {sorted(tones)} are neither 0 and 90 "
                               "nor 0, 90 and 180")
    if phase_free is not None and 180 in tones:
        raise MeasurementError("a given phase-free DC goes with runs 0 and 90 alone")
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

    # each tone run less run n, and the in-phase and quadrature residue
    less = {int(name): run.values - own["n"].values for name, run in own.items() if name != "n"}
    banks = own["n"].banks
    known = 180 in less or phase_free is not None
    if 180 in less:
        free = (less[0] + less[180]) / 2
        firsts = (0, 90)
    elif phase_free is not None:
        missing = [bank for bank in BANKS if bank not in phase_free]
        if missing:
            raise MeasurementError(f"no phase-free DC given for bank {', '.join(missing)}")
        if not all(math.isfinite(phase_free[bank]) for bank in BANKS):
            raise MeasurementError(f"phase-free DC {phase_free} is not finite")
        free = np.array([phase_free[bank] for bank in banks], dtype=float)
        firsts = (0,)
    else:
        free, firsts = np.zeros(len(banks)), (0,)
    in_phase = less[0] - free
    quadrature = less[90] - free

    residue, samples, phase_free = {}, {}, {}
    pairs = {first: {} for first in firsts}
    for bank in BANKS:
        mask = banks == bank
        if mask.sum() < MIN_PER_BANK:
            raise MeasurementError(f"{mask.sum()} bank {bank} samples in the window, "
                                   f"at least {MIN_PER_BANK} needed")
        residue[bank] = complex(in_phase[mask].mean(), quadrature[mask].mean())
        samples[bank] = (own["n"].times[mask], in_phase[mask] + 1j * quadrature[mask])
        phase_free[bank] = float(free[mask].mean())
        for first in firsts:
            pairs[first][bank] = complex(less[first][mask].mean(),
                                         less[(first + 90) % 360][mask].mean())

    # A1 before Cb, beside the unmixed residues, and at OUT as it is
    fit = fit_sine(unmix(reference, b).window(*reference_window), frequency)
    output = fit_sine(reference.window(*reference_window), frequency)
    return RejectionRecord(amplitude=fit.amplitude, output_amplitude=output.amplitude,
                           residue=residue, samples=samples,
                           phase_free=phase_free if known else None, pairs=pairs)
