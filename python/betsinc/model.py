# -----------------------------------------------------------------------------
# model.py             Charge-domain sampler response and its factors
# -----------------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass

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


# -----------------------------------------------------------------------------
# conversion gain, bandwidth and noise from block parameters
# -----------------------------------------------------------------------------

BOLTZMANN       = 1.380649e-23
T0              = 290.0              # K, the noise figure's reference
SOURCE_OHM      = 50.0
READ_TIME       = 3 * SLOT           # RD closed, slots 1 to 3
SIGNAL_BAND     = 1.0
IMAGE_BAND      = 1.0
# odd LO harmonics: 2 sum 1/n^2 over odd n >= 3, 0.467
HARMONIC_BANDS  = math.pi ** 2 / 4 - SIGNAL_BAND - IMAGE_BAND
# DC term 1/2 of the LO-high gating against its fundamental 1/pi
BASEBAND_WEIGHT = math.pi ** 2 / 4
REPLICA_HZ      = 1e6                # IF of the replicas' measured transfers


@dataclass(frozen=True)
class BlockParameters:
    gm_rf: float                     # S, ta gate to a held CH at the RF
    divider: float                   # ta gate over the pin at the RF (Cc against ta)
    commutation: float               # IF current, held CH, LO running, over divider gm_rf / pi
    ro: float                        # ohm, ta seen from CH through the switch, at the IF
    ro_rf: float                     # ohm, real part of the same at the RF
    c_iout: float                    # F, IOUT to ground at the RF
    ron_sample: float                # ohm, sampling switch
    ron_rot: float                   # ohm, one ROT switch
    ron_rd: float                    # ohm, one RD switch
    ron_pre: float                   # ohm, one PRE switch
    caps: np.ndarray                 # F, [bank, capacitor] at code 4
    cb: float                        # F, CB with every switch open
    ch: float                        # F, effective history capacitance, clocked
    h: float                         # charge kept on CH per LO cycle, clocked
    follower: float                  # sf small-signal gain into 2 pF
    transfer: float                  # T, ta's IF current power reaching CH
    rn_rf: float                     # ohm, input noise resistance at the RF
    rn_if: float                     # ohm, input noise resistance at the IF
    temperature: float               # K
    vcm_transfer: complex            # CH at 1 MHz per volt in series with the VCM replica
    vpre_transfer: complex           # CH at 1 MHz per volt in series with the VPRE replica
    vcm_noise: float                 # V^2/Hz, VCM replica at 1 MHz, referred to its output
    vpre_noise: float                # V^2/Hz, VPRE replica at 1 MHz, referred to its output
    vpre_fold: float                 # VPRE's aliases sampled by the precharge, over its 1 MHz
    replica_correlation: complex     # VCM against VPRE at 1 MHz, E[a b*] / sqrt(Sa Sb)


def sampling_share(p):
    """Part of ta's RF current that reaches CH rather than IOUT's own shunt.

    gm_rf is taken into a held CH, so only CH's own reactance is added
    here, in series with the switch and ta's side of IOUT as seen from CH.
    """
    omega = 2 * math.pi * LO_HZ
    shunt = 1 / (1 / p.ro_rf + 1j * omega * p.c_iout)
    node = 1 / (1j * omega * (p.ch + float(np.mean(p.caps[0]))))
    return abs((shunt + p.ron_sample) / (shunt + p.ron_sample + node))


def commutation_share(if_current, pin, divider, gm_rf):
    """IF current into a held CH with the LO running, over divider gm_rf / pi.

    The dump current's IF voltage on VCM returns to CH through IOUT and Cs
    as they switch, so CH keeps less than the gated gm. if_current and pin
    are amplitudes from the clocked run, in A and V.
    """
    for name, value in (("if_current", if_current), ("pin", pin), ("divider", divider),
                        ("gm_rf", gm_rf)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} = {value} is not a positive number")
    return if_current / (pin * divider * gm_rf / math.pi)


def charge_per_volt(p):
    """Charge per LO cycle and volt at the pin, G T_LO / pi.

    G is the gate's gm into CH times the commutation share, the part of
    the gated current that CH keeps while VCM returns the dump current's
    IF voltage through the switched IOUT network.
    """
    return p.divider * p.gm_rf * p.commutation * sampling_share(p) * LO_PERIOD / math.pi


def rotation_settling(p):
    """Charge sharing of CH and one Cr through ROT, completed in one slot."""
    cr = float(np.mean(p.caps[0]))
    return float(settled(SLOT, p.ron_rot, p.ch * cr / (p.ch + cr)))


def readout_settling(p):
    """Eight Cr onto Cb through RD, completed in the read-out."""
    cr = float(np.mean(p.caps[0]))
    return float(settled(READ_TIME, p.ron_rd, cr * p.cb / (p.cb + SLOTS * cr)))


def conversion_gain(offset, p):
    """Complex OUT over the pin for a tone at LO + offset, bank A's read-out.

    The product of the charge per LO cycle with its commutation share, the
    integration sinc with leakage, the pole a lowered to a h^8, the
    eight-tap moving average with bank A's errors e_k, the read-out onto
    Cb + sum Cr with the pole b, the settling of ROT and RD, and the
    follower. With h = 1 and equal capacitors it is 8 G T_LO / (pi Cr) at
    DC.
    """
    offset = np.asarray(offset, dtype=float)
    caps = _checked(np.asarray(p.caps, dtype=float)[0])
    cr = float(caps.mean())
    errors = caps / cr - 1

    # one slot: eight LO cycles, the last one kept whole
    cycles = float(np.sum(p.h ** np.arange(CYCLES)))
    slot = charge_per_volt(p) * cycles * integration_sinc(offset, p.h)

    # CH shares with one Cr a slot and keeps h^8 of its charge
    a = history_pole(p.ch, cr)
    kept = a * p.h ** CYCLES
    history = (1 - a) / (1 - kept) * pole_response(offset, kept, SLOT_RATE)

    # eight capacitors read out together onto Cb
    bank = SLOTS * moving_average(offset, errors)
    joined = p.cb + float(np.sum(caps))
    b = buffer_memory(p.cb, caps)
    buffer = pole_response(offset, b, FRAME_RATE) / ((1 - b) * joined)

    settling = rotation_settling(p) * readout_settling(p)
    return p.follower * settling * slot * history * bank * buffer


def gain_db(offset, p):
    return 20 * math.log10(abs(conversion_gain(offset, p)))


def bandwidth(p, tolerance=1.0):
    """IF -3 dB frequency of the conversion gain, to tolerance Hz."""
    reference = abs(conversion_gain(0.0, p))
    low, high = 0.0, FRAME_RATE / 2
    if abs(conversion_gain(high, p)) > reference / math.sqrt(2):
        raise MeasurementError("the gain stays within 3 dB up to half the frame rate")
    while high - low > tolerance:
        middle = (low + high) / 2
        if abs(conversion_gain(middle, p)) > reference / math.sqrt(2):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---------------------------------------------------------------- noise ------
def folded_noise(rn_rf, rn_if, transfer, rs=SOURCE_OHM):
    """Noise factor of the transconductor's folded bands, without kT/C.

    The RF bands (signal, image and odd harmonics, 1 + 1 + 0.467) and the
    baseband each weigh pi^2/4, so with T = 1 and one white Rn the sum is
    the pi^2/2 of the single-ended sampler.
    """
    for name, value in (("rn_rf", rn_rf), ("rn_if", rn_if), ("transfer", transfer)):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{name} = {value} is not a non-negative number")
    bands = SIGNAL_BAND + IMAGE_BAND + HARMONIC_BANDS
    return bands * (1 + rn_rf / rs) + BASEBAND_WEIGHT * transfer * (1 + rn_if / rs)


def sampled_variance(p):
    """kT/C variance of one sample on CB, V^2.

    Each Cr leaves VPRE with kT Cr of charge and CH with kT Cr^2/(Ch + Cr),
    the bank's charge lands on Cb + sum Cr, RD adds kT/(Cb + sum Cr) there,
    and Cb keeps b of the previous sample.
    """
    kt = BOLTZMANN * p.temperature
    caps = np.asarray(p.caps, dtype=float)
    joined = p.cb + float(np.sum(caps, axis=1).mean())
    b = p.cb / joined
    charge = float(np.mean(np.sum(kt * caps + kt * caps ** 2 / (p.ch + caps), axis=1)))
    return (charge / joined ** 2 + kt / joined) / (1 - b ** 2)


def ktc_noise(offset, p, rs=SOURCE_OHM):
    """Sampled noise referred to the pin, against the source's 4 k T0 Rs.

    The samples' noise is white over the frame rate's Nyquist band and is
    shaped by the pole b as the signal is.
    """
    b = p.cb / (p.cb + float(np.sum(p.caps, axis=1).mean()))
    shaping = 1 / abs(1 - b * np.exp(-2j * np.pi * offset / FRAME_RATE)) ** 2
    unshaped = sampled_variance(p) * (1 - b ** 2)
    density = 2 * unshaped / FRAME_RATE * shaping
    to_cb = abs(conversion_gain(offset, p)) / p.follower
    return density / to_cb ** 2 / (4 * BOLTZMANN * T0 * rs)


def history_gain(offset, p):
    """Complex CH voltage per pin volt for a tone at LO + offset.

    CH's slot samples follow (Ch + Cr) V_n - h^8 Ch V_(n-1) = Q_n, so the
    gain is the slot charge through the history pole over Cr. At DC with
    h = 1 it is 8 G T_LO / (pi Cr).
    """
    cr = float(np.mean(_checked(np.asarray(p.caps, dtype=float)[0])))
    cycles = float(np.sum(p.h ** np.arange(CYCLES)))
    slot = charge_per_volt(p) * cycles * integration_sinc(offset, p.h)
    a = history_pole(p.ch, cr)
    kept = a * p.h ** CYCLES
    history = (1 - a) / (1 - kept) * pole_response(offset, kept, SLOT_RATE)
    return complex(slot * history / cr)


def replica_noise(p):
    """Noise factors of the VCM and VPRE replicas and of their cross spectrum.

    Each replica's density at 1 MHz, referred to its output, reaches CH
    through its measured transfer. VPRE's counts its aliases too, which
    the precharge samples at the frame rate (vpre_fold). The cross term
    holds only the 1 MHz part of VPRE, since aliases at other frequencies
    do not correlate with VCM at 1 MHz. All three are referred to the pin
    through CH's own gain for LO + 1 MHz.
    """
    for name in ("vcm_noise", "vpre_noise"):
        value = getattr(p, name)
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"{name} = {value} is not a non-negative number")
    for name in ("vcm_transfer", "vpre_transfer", "replica_correlation"):
        if not cmath.isfinite(getattr(p, name)):
            raise MeasurementError(f"{name} = {getattr(p, name)} is not a finite number")
    if not (math.isfinite(p.vpre_fold) and p.vpre_fold >= 1):
        raise MeasurementError(f"vpre_fold = {p.vpre_fold} is below its own 1 MHz band")
    if not abs(p.replica_correlation) <= 1 + 1e-9:
        raise MeasurementError(f"replica correlation {p.replica_correlation:.4f} exceeds 1")
    scale = abs(history_gain(REPLICA_HZ, p)) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHM
    vcm = abs(p.vcm_transfer) ** 2 * p.vcm_noise / scale
    vpre = abs(p.vpre_transfer) ** 2 * p.vpre_noise * p.vpre_fold / scale
    cross = 2 * (p.vcm_transfer * p.vpre_transfer.conjugate() * p.replica_correlation).real \
        * math.sqrt(p.vcm_noise * p.vpre_noise) / scale
    return vcm, vpre, cross


def noise_figure_db(offset, p):
    """Noise figure at LO + offset, the replicas' terms taken at 1 MHz."""
    replicas = sum(replica_noise(p))
    return 10 * math.log10(folded_noise(p.rn_rf, p.rn_if, p.transfer) + ktc_noise(offset, p)
                           + replicas)
