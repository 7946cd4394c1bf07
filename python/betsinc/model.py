# -----------------------------------------------------------------------------
# model.py             Charge-domain sampler response and its factors
# -----------------------------------------------------------------------------

import math

import numpy as np

from betsinc import MeasurementError
from betsinc.sampling import FRAME, LO_HZ, SLOT

# ---------------------------------------------------------------- timing -----
LO_PERIOD       = 1 / LO_HZ
CYCLES          = 8                  # LO cycles in one slot
SLOTS           = 8                  # slots in one frame
SLOT_RATE       = 1 / SLOT           # 54.24 MS/s, charge sharing with Ch
FRAME_RATE      = 1 / FRAME          # 6.78 MS/s, read-out onto Cb
NOTCH_ORDERS    = np.arange(1, SLOTS)
NOTCHES         = NOTCH_ORDERS * FRAME_RATE

# ------------------------------------------------------------ capacitors -----
CH_NOMINAL      = 6e-12
CB_NOMINAL      = 4e-12
CR_BASE         = 1e-12
TRIM_UNIT       = 10e-15
TRIM_BITS       = 3
CODE_UNTRIMMED  = 4
CR_NOMINAL      = CR_BASE + CODE_UNTRIMMED * TRIM_UNIT


# ------------------------------------------------------- separate factors ----
def leakage(ro, capacitance):
    """h, the fraction of charge on CH kept over one LO cycle.

    Ro discharges CH only while LO is high, half of each period.
    """
    return math.exp(-LO_PERIOD / (2 * ro * capacitance))


def integration_sinc(offset, h=1.0):
    """Eight LO cycles of charge summed with leakage, relative to DC.

    offset is the distance from the LO in Hz. Cycle n keeps h^(7 - n) of
    its charge to the end of the slot. The phase is referred to the start
    of the slot.
    """
    cycles = np.arange(CYCLES)
    weights = h ** (CYCLES - 1 - cycles)
    rotation = np.exp(2j * np.pi * np.multiply.outer(offset, cycles) * LO_PERIOD)
    return rotation @ weights / weights.sum()


def moving_average(frequency, errors=(0.0,) * SLOTS):
    """Eight-tap average with weights 1 + e_k, relative to the ideal DC.

    The phase is referred to the start of slot 0, as in bank_responses.
    """
    slots = np.arange(SLOTS)
    weights = 1 + np.asarray(errors, dtype=float)
    rotation = np.exp(2j * np.pi * np.multiply.outer(frequency, slots) * SLOT)
    return rotation @ weights / SLOTS


def history_pole(ch, cr):
    """a = Ch / (Ch + Cr), the charge CH keeps at each slot."""
    return ch / (ch + cr)


def buffer_memory(cb, bank_capacitances):
    """b = Cb / (Cb + sum Cr), the charge Cb keeps at each read-out."""
    return cb / (cb + float(np.sum(bank_capacitances)))


def pole_response(frequency, a, rate):
    """(1 - a) / (1 - a z^-1) at the given sample rate."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency) / rate)
    return (1 - a) / (1 - a * z_inverse)


def pole_corner(a, rate):
    """-3 dB frequency of pole_response."""
    return rate / (2 * math.pi) * math.acos(1 - (1 - a) ** 2 / (2 * a))


def settled(time, ron, capacitance):
    """Fraction of the charge transferred through Ron into C after time."""
    return 1 - np.exp(-np.asarray(time) / (ron * capacitance))


# -------------------------------------------------------------- full model ---
def _readouts(frequency, capacitances, ch, h):
    """Steady-state read-out charge of both banks for exp(j 2 pi f t).

    capacitances holds the sixteen slots of one period, bank A then bank
    B. The per-cycle charge is one unit, so an ideal bank reads 64 units
    at DC when h = 1. Each bank's charge is referred to the tone's phase
    at the start of its own slot 0.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    count = 2 * SLOTS
    slots = np.arange(count)
    kept = h ** CYCLES

    # charge collected in each slot
    cycles = np.arange(CYCLES)
    slot_sum = np.exp(2j * np.pi * np.multiply.outer(frequency, cycles) * LO_PERIOD) \
        @ (h ** (CYCLES - 1 - cycles))
    rotation = np.exp(2j * np.pi * np.multiply.outer(frequency, slots) * SLOT)
    charge = slot_sum[:, None] * rotation

    # (Ch + Cr_n) V_n - h^8 Ch V_(n-1) = Q_n, closed over one period
    system = np.zeros((len(frequency), count, count), dtype=complex)
    system[:, slots, slots] = ch + capacitances
    system[:, slots[1:], slots[:-1]] = -kept * ch
    system[:, 0, -1] = -kept * ch * np.exp(-2j * np.pi * frequency * count * SLOT)
    voltage = np.linalg.solve(system, charge[..., None])[..., 0]

    leaving = capacitances * voltage
    bank_a = leaving[:, :SLOTS].sum(axis=1)
    bank_b = leaving[:, SLOTS:].sum(axis=1) * np.exp(-2j * np.pi * frequency * FRAME)
    return bank_a, bank_b


def bank_responses(frequency, caps_a, caps_b, ch=CH_NOMINAL, h=1.0):
    """Complex response of bank A and bank B at IF frequency.

    The response is a bank's read-out charge before Cb divided by the DC
    read-out charge of an ideal bank (eight equal capacitors, same Ch and
    h). With h = 1 that reference is also the mean of the two banks' own
    DC charges, because every unit of input charge leaves on some Cr.
    Cb is left out, since unmixing removes b before any figure is taken.
    """
    capacitances = np.concatenate([_checked(caps_a), _checked(caps_b)])
    ideal = np.full(2 * SLOTS, CR_NOMINAL)
    reference = _readouts(0.0, ideal, ch, h)[0][0].real

    bank_a, bank_b = _readouts(frequency, capacitances, ch, h)
    if np.ndim(frequency) == 0:
        return bank_a[0] / reference, bank_b[0] / reference
    return bank_a / reference, bank_b / reference


def notch_responses(caps_a, caps_b, ch=CH_NOMINAL, h=1.0):
    """Responses at k x 6.78 MHz, k = 1..7, as an array (bank, k - 1)."""
    return np.array(bank_responses(NOTCHES, caps_a, caps_b, ch, h))


def _checked(capacitances):
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.shape != (SLOTS,):
        raise MeasurementError(f"{capacitances.shape} capacitances, a bank has {SLOTS}")
    if not (np.isfinite(capacitances).all() and (capacitances > 0).all()):
        raise MeasurementError("capacitances must be finite and positive")
    return capacitances
