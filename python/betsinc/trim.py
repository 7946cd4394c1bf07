# -----------------------------------------------------------------------------
# trim.py              First-notch trim from tester data
# -----------------------------------------------------------------------------
"""First-notch trim of the rotating capacitors from tester data."""

import argparse
import io
import math
import sys
from dataclasses import dataclass

import numpy as np

from betsinc import MeasurementError
from betsinc.model import (CH_NOMINAL, CODE_UNTRIMMED, CR_NOMINAL, NOTCH_ORDERS,
                           SLOTS, TRIM_BITS, TRIM_UNIT, notch_responses)

BANKS           = ("A", "B")
CODES           = 2 ** TRIM_BITS
TITLE           = "betsinc trim data"
STEP_CAPACITOR  = 2
NOTCH_COUNT     = len(NOTCH_ORDERS)
BYTE_ORDER_MARKS = ((b"\xef\xbb\xbf", "UTF-8"),
                    (b"\xff\xfe", "UTF-16"),
                    (b"\xfe\xff", "UTF-16"))

# ------------------------------------------------------------ step check -----
STEP_PHASE_DEG  = 30.0
STEP_RATIO      = 1.5
STEP_AXIS_DEG   = 30.0

# ------------------------------------------------------------- estimation ----
RANK_CUTOFF     = 1e-3               # of the largest singular value
# One die's errors must explain both banks' notches. The floor is a
# -75 dB error on the first notch alone, spread over all fourteen.
MISFIT_SHARE    = 0.1                # of the data's rms
MISFIT_FLOOR    = 5e-5
DERIVATIVE_STEP = 1e-4
ITERATIONS      = 3

# ----------------------------------------------------------------- search ----
# The other six notches enter at a hundredth of the first notch's
# amplitude weight. Many code sets null the first notch, and this picks
# the one that keeps the capacitors matched. One code step is traded
# against a residue of -120 dB, which bounds the moves along the bank
# gain difference that no notch sees.
NOTCH_WEIGHTS   = np.array([1.0] + [0.01] * (len(NOTCH_ORDERS) - 1))
FLOOR_DB        = -120.0
SHARE           = 0.9                # step weight on t, the rest on |t|
WINDOW          = 8                  # codes tried per slot
CHUNK           = 512


@dataclass(frozen=True)
class BankRecord:
    codes: tuple
    notches: np.ndarray              # complex, k = 1..7
    stepped: int
    stepped_notch: complex


@dataclass(frozen=True)
class MeasuredBank:
    capacitances: np.ndarray         # F, at codes
    bits: np.ndarray                 # F added by each trim bit, (8, 3)
    codes: tuple

    def at(self, codes):
        """Capacitances at other codes."""
        change = _bit_table(_checked_codes(codes)) - _bit_table(self.codes)
        return self.capacitances + (change * self.bits).sum(axis=1)


@dataclass(frozen=True)
class TrimResult:
    codes_a: tuple
    codes_b: tuple
    errors: np.ndarray               # relative to scale at present codes, A then B
    units: dict                      # bank -> F per code
    residue_before: np.ndarray       # first notch, A and B
    residue_after: np.ndarray        # predicted
    certified: bool                  # search optimum holds over every code
    fit_residual: float

    @property
    def db_before(self):
        return _db(self.residue_before)

    @property
    def db_after(self):
        return _db(self.residue_after)


# ============================================================ trim word ======
def trim_word(codes_a, codes_b):
    """TRIM[47:0]: 3k+2..3k bank A capacitor k, 24 + 3k+2..3k bank B."""
    word = 0
    for offset, codes in ((0, codes_a), (TRIM_BITS * SLOTS, codes_b)):
        for index, code in enumerate(_checked_codes(codes)):
            word |= code << (offset + TRIM_BITS * index)
    return word


def trim_pins(word):
    """Pin levels TRIM[0] to TRIM[47], 0 or 1."""
    width = 2 * TRIM_BITS * SLOTS
    if not 0 <= word < 1 << width:
        raise MeasurementError(f"trim word {word:#x} does not fit {width} bits")
    return [(word >> bit) & 1 for bit in range(width)]


# ====================================================== bench to tester ======
def measured_bank(capacitances, bits, codes=(CODE_UNTRIMMED,) * SLOTS):
    """MeasuredBank from eight capacitances and the trim bits' values.

    bits is either eight unit values (the bits then add 1, 2 and 4 units)
    or eight rows of three bit values, in F.
    """
    capacitances = np.asarray(capacitances, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if bits.shape == (SLOTS,):
        bits = np.outer(bits, 2 ** np.arange(TRIM_BITS))
    if capacitances.shape != (SLOTS,) or bits.shape != (SLOTS, TRIM_BITS):
        raise MeasurementError(f"{capacitances.shape} capacitances and {bits.shape} "
                               f"bit values, a bank needs ({SLOTS},) and "
                               f"({SLOTS}, {TRIM_BITS})")
    if not (np.isfinite(capacitances).all() and np.isfinite(bits).all()):
        raise MeasurementError("non-finite capacitance or bit value")
    if (capacitances <= 0).any() or (bits <= 0).any():
        raise MeasurementError("capacitances and bit values must be positive")
    return MeasuredBank(capacitances, bits, _checked_codes(codes))


def records_from_capacitances(bank_a, bank_b, steps=(STEP_CAPACITOR, STEP_CAPACITOR),
                ch=CH_NOMINAL, h=1.0):
    """What the tester records, from measured capacitances via the model."""
    banks = dict(zip(BANKS, (bank_a, bank_b)))
    if len(steps) != len(BANKS) or any(step not in range(SLOTS) for step in steps):
        raise MeasurementError(f"stepped capacitors {steps} are not one of "
                               f"0..{SLOTS - 1} per bank")
    present = notch_responses(bank_a.capacitances, bank_b.capacitances, ch, h)

    data = {}
    for index, (name, bank) in enumerate(banks.items()):
        stepped = steps[index]
        codes = list(bank.codes)
        if codes[stepped] == CODES - 1:
            raise MeasurementError(f"bank {name} capacitor {stepped} is at code "
                                   f"{CODES - 1} and cannot step up")
        codes[stepped] += 1
        moved = {**{other: banks[other].capacitances for other in BANKS},
                 name: bank.at(codes)}
        after = notch_responses(moved["A"], moved["B"], ch, h)[index, 0]
        data[name] = BankRecord(bank.codes, present[index], stepped, complex(after))
    return data


def predicted_residue_db(bank_a, bank_b, codes_a, codes_b, ch=CH_NOMINAL, h=1.0):
    """First-notch residue of bank A and bank B at other codes, in dB."""
    responses = notch_responses(bank_a.at(codes_a), bank_b.at(codes_b), ch, h)
    return tuple(_db(responses[:, 0]))


# ================================================================= trim ======
def trim(data, scale=CR_NOMINAL, ch=CH_NOMINAL, h=1.0, bits=None):
    """Codes for both banks from tester data, after the step check.

    bits gives the capacitance that each trim bit adds, in F, where the
    switch parasitics make the code steps unequal (default: 1, 2 and 4
    units). The step check scales them like the unit.
    """
    bits = TRIM_UNIT * 2.0 ** np.arange(TRIM_BITS) if bits is None else \
        np.asarray(bits, dtype=float)
    if bits.shape != (TRIM_BITS,) or not (np.isfinite(bits).all() and (bits > 0).all()):
        raise MeasurementError(f"trim bit values {bits} are not {TRIM_BITS} positive numbers")
    records = [_checked_record(name, data) for name in BANKS]
    if not (math.isfinite(scale) and scale > 0):
        raise MeasurementError(f"capacitance scale {scale} is not a positive number")
    present = np.array([record.codes for record in records])
    measured = np.concatenate([record.notches for record in records])
    nominal_unit = TRIM_UNIT / scale

    errors, jacobian, fit, rank = _estimate(measured, scale, ch, h)
    spread = float(np.sqrt(np.mean(np.abs(measured) ** 2)))
    if fit > MISFIT_SHARE * spread + MISFIT_FLOOR:
        raise MeasurementError(
            f"no single die explains both banks: the notches are fitted to "
            f"{fit:.2e} rms against {spread:.2e} rms of data (banks from "
            "different dies, one bank's data garbled, or the wrong leakage h?)")

    # step check and code unit
    first = np.array([0, NOTCH_COUNT])
    units = {}
    for index, (name, record) in enumerate(zip(BANKS, records)):
        row, column = first[index], index * SLOTS + record.stepped
        predicted = jacobian[row, column] * nominal_unit
        change = record.stepped_notch - record.notches[0]
        ratio = step_ratio(name, record.stepped, predicted, change)
        units[name] = nominal_unit * ratio.real

    # search on the slot differences
    unit = np.mean(list(units.values()))
    weights = np.tile(NOTCH_WEIGHTS, 2)[:, None] / math.sqrt(2)
    slot_effect = weights * (jacobian[:, :SLOTS] - jacobian[:, SLOTS:]) / 2 * unit
    bank_effect = weights * (jacobian[:, :SLOTS] + jacobian[:, SLOTS:]) / 2 * unit

    # Without leakage the data hold no slot's common part, so which of its
    # two capacitors moves is not seen either. Its effect is dropped to
    # avoid trusting the guess the estimate made for it.
    if rank < SLOTS:
        bank_effect = np.zeros_like(bank_effect)
    difference = present[0] - present[1]
    steps, certified = _search(weights[:, 0] * measured, slot_effect, bank_effect,
                               difference)
    codes_a, codes_b = _realise(present, steps)

    # predicted residue at the chosen codes, from the whole model
    # The linear prediction misses the change of the history poles when
    # several codes move, so a set the whole model does not prefer is
    # dropped for the present codes.
    change = []
    for name, record, codes, old in zip(BANKS, records, (codes_a, codes_b), present):
        code = record.codes[record.stepped]
        stepped = float((_bit_table([code + 1]) - _bit_table([code]))[0] @ bits)
        measured_bits = bits * units[name] / nominal_unit * TRIM_UNIT / stepped
        change.append((_bit_table(codes) - _bit_table(old)) @ measured_bits / scale)
    change = np.concatenate(change)
    after = _responses(errors + change, scale, ch, h)[first]
    if np.abs(after).max() >= np.abs(measured[first]).max():
        codes_a, codes_b = present[0].copy(), present[1].copy()
        after = measured[first]

    return TrimResult(codes_a=tuple(int(code) for code in codes_a),
                      codes_b=tuple(int(code) for code in codes_b),
                      errors=errors,
                      units={name: value * scale for name, value in units.items()},
                      residue_before=measured[first],
                      residue_after=after,
                      certified=certified,
                      fit_residual=fit)


def _responses(errors, scale, ch, h):
    return notch_responses(scale * (1 + errors[:SLOTS]),
                           scale * (1 + errors[SLOTS:]), ch, h).ravel()


def _jacobian(errors, scale, ch, h):
    columns = []
    for index in range(2 * SLOTS):
        step = np.zeros(2 * SLOTS)
        step[index] = DERIVATIVE_STEP
        columns.append(_responses(errors + step, scale, ch, h)
                       - _responses(errors - step, scale, ch, h))
    return np.array(columns).T / (2 * DERIVATIVE_STEP)


def _estimate(measured, scale, ch, h):
    """Gauss-Newton on the sixteen errors in their observable directions.

    Without leakage seven directions are observable, with leakage up to
    fourteen. Dropping the others leaves the smallest-norm errors that
    explain the data.
    """
    errors = np.zeros(2 * SLOTS)
    for _ in range(ITERATIONS):
        jacobian = _jacobian(errors, scale, ch, h)
        misfit = measured - _responses(errors, scale, ch, h)
        real = np.vstack([jacobian.real, jacobian.imag])
        left, values, right = np.linalg.svd(real, full_matrices=False)
        kept = values > RANK_CUTOFF * values[0]
        target = np.concatenate([misfit.real, misfit.imag])
        errors = errors + right[kept].T @ ((left[:, kept].T @ target) / values[kept])

    jacobian = _jacobian(errors, scale, ch, h)
    misfit = measured - _responses(errors, scale, ch, h)
    fit = float(np.sqrt(np.mean(np.abs(misfit) ** 2)))
    return errors, jacobian, fit, int(kept.sum())


def step_ratio(bank, capacitor, predicted, change):
    """Measured first-notch change over the predicted one, if the rule accepts it."""
    axis = math.degrees(abs(math.atan(predicted.imag / predicted.real))) \
        if predicted.real else 90.0
    if axis < STEP_AXIS_DEG:
        raise MeasurementError(
            f"bank {bank} capacitor {capacitor} moves the first notch "
            f"{axis:.0f} degrees from the real axis, under {STEP_AXIS_DEG:.0f}, "
            f"so conjugated data would pass; step capacitor {STEP_CAPACITOR}")
    if change == 0:
        raise MeasurementError(f"bank {bank} step of capacitor {capacitor} left the "
                               "first notch unchanged")
    ratio = change / predicted
    phase = math.degrees(np.angle(ratio))
    if abs(phase) > STEP_PHASE_DEG or not 1 / STEP_RATIO <= abs(ratio) <= STEP_RATIO:
        raise MeasurementError(
            f"bank {bank} step of capacitor {capacitor} moved the first notch by "
            f"{abs(ratio):.2f} times the model at {phase:+.0f} degrees; the step "
            f"check allows {1 / STEP_RATIO:.2f} to {STEP_RATIO:.2f} times within "
            f"+/-{STEP_PHASE_DEG:.0f} degrees (conjugated, slot-rotated or "
            "bank-swapped data?)")
    return ratio


# ================================================================ search =====
# An error common to A k and B k leaves every notch null without leakage,
# since CH's charge then repeats every frame, so a slot is corrected on
# either of its two capacitors: the larger is trimmed down first.
def _search(residue, slot_effect, bank_effect, difference):
    """Integer change of each slot's code difference (A k minus B k).

    Cost is the weighted squared residue of every notch of both banks
    plus one floor squared per squared code step. Eight values around the
    real optimum are tried for every slot, all 8^8 combinations. The
    result is certified when no combination outside the window can cost
    less.
    """
    weight = 10 ** (FLOOR_DB / 10)
    effect = np.vstack([slot_effect.real, slot_effect.imag])
    uneven = np.vstack([bank_effect.real, bank_effect.imag])
    offset = np.concatenate([residue.real, residue.imag])

    # real optimum with |t| taken as free, a lower bound for every code set
    free = np.hstack([effect, -uneven])
    share = np.concatenate([np.full(SLOTS, SHARE), np.full(SLOTS, 1 - SHARE)])
    hessian = free.T @ free + weight * np.diag(share)
    optimum = np.linalg.solve(hessian, -free.T @ offset)
    residual = offset + free @ optimum
    relaxed_cost = float(residual @ residual + weight * optimum @ (share * optimum))
    relaxed = optimum[:SLOTS]

    # window inside the reachable range
    lowest, highest = -(CODES - 1) - difference, (CODES - 1) - difference
    start = np.clip(np.floor(relaxed).astype(int) - WINDOW // 2 + 1,
                    lowest, highest - WINDOW + 1)
    candidates = start[:, None] + np.arange(WINDOW)

    # two halves of four slots, every pair of halves
    half = SLOTS // 2
    left, right = slice(0, half), slice(half, SLOTS)
    left_steps, left_vector = _half(candidates[left], effect[:, left], uneven[:, left])
    right_steps, right_vector = _half(candidates[right], effect[:, right],
                                      uneven[:, right])
    left_vector = left_vector + offset
    left_cost = (left_vector ** 2).sum(axis=1) + weight * (left_steps ** 2).sum(axis=1)
    right_cost = (right_vector ** 2).sum(axis=1) + weight * (right_steps ** 2).sum(axis=1)
    best_cost, best = math.inf, None
    for begin in range(0, len(left_steps), CHUNK):
        rows = slice(begin, begin + CHUNK)
        cost = left_cost[rows, None] + right_cost[None] \
            + 2 * left_vector[rows] @ right_vector.T
        index = np.unravel_index(np.argmin(cost), cost.shape)
        if cost[index] < best_cost:
            best_cost = float(cost[index])
            best = np.concatenate([left_steps[begin + index[0]], right_steps[index[1]]])

    # with slot j held at t the cost is at least (t - relaxed_j)^2 / inverse_jj
    below = np.where(start > lowest, relaxed - (start - 1), math.inf)
    above = np.where(start + WINDOW - 1 < highest, (start + WINDOW) - relaxed, math.inf)
    outside = np.minimum(below, above) ** 2 / np.diag(np.linalg.inv(hessian))[:SLOTS]
    certified = best_cost <= relaxed_cost + float(outside.min())
    return best, certified


def _half(candidates, effect, uneven):
    grids = np.meshgrid(*candidates, indexing="ij")
    steps = np.stack([grid.ravel() for grid in grids], axis=1)
    return steps, steps @ effect.T - np.abs(steps) @ uneven.T


def _realise(present, steps):
    """Codes for both banks that change each slot's difference by steps."""
    codes_a, codes_b = present[0].copy(), present[1].copy()
    for slot, step in enumerate(steps):
        if step < 0:
            down = min(-step, codes_a[slot])
            codes_a[slot] -= down
            codes_b[slot] += -step - down
        elif step > 0:
            down = min(step, codes_b[slot])
            codes_b[slot] -= down
            codes_a[slot] += step - down
    return codes_a, codes_b


# ============================================================ tester file ====
def write_tester_data(path, data):
    lines = [TITLE]
    for name in BANKS:
        record = _checked_record(name, data)
        lines.append(f"bank {name}")
        lines.append("codes    " + " ".join(str(code) for code in record.codes))
        for order, value in zip(NOTCH_ORDERS, record.notches):
            lines.append(f"notch {order}  {value.real: .10e} {value.imag: .10e}")
        value = record.stepped_notch
        lines.append(f"step {record.stepped}   {value.real: .10e} {value.imag: .10e}")
    lines.append("end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_tester_data(path):
    """Tester data from a file, refused whole if any line is wrong."""
    text = _tester_text(path)
    lines = [(number, line.split())
             for number, line in enumerate(io.StringIO(text, newline=None), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise MeasurementError(f"{path}: the file is empty" if not text.strip() else
                               f"{path}: no title line, only comments")
    if " ".join(lines[0][1]) != TITLE:
        raise MeasurementError(f"{path}: first line is not '{TITLE}'")

    banks, bank, ended = {}, None, False
    for number, fields in lines[1:]:
        where = f"{path} line {number}"
        key = fields[0]
        if ended:
            raise MeasurementError(f"{where}: text after 'end'")
        if key == "end" and len(fields) == 1:
            ended = True
        elif key == "bank":
            name = _fields(where, fields, 2)[1]
            if name not in BANKS:
                raise MeasurementError(f"{where}: unknown bank '{name}'")
            if name in banks:
                raise MeasurementError(f"{where}: bank {name} appears twice")
            bank = banks[name] = {"notches": {}}
        elif bank is None:
            raise MeasurementError(f"{where}: '{key}' before any bank line")
        elif key == "codes":
            _once(where, bank, key)
            bank[key] = tuple(_integer(where, text) for text in
                              _fields(where, fields, SLOTS + 1)[1:])
        elif key == "notch":
            _, order, real, imag = _fields(where, fields, 4)
            order = _integer(where, order)
            if order not in NOTCH_ORDERS or order in bank["notches"]:
                raise MeasurementError(f"{where}: notch {order} is out of range "
                                       "or repeated")
            bank["notches"][order] = _complex(where, real, imag)
        elif key == "step":
            _once(where, bank, key)
            _, stepped, real, imag = _fields(where, fields, 4)
            bank[key] = (_integer(where, stepped), _complex(where, real, imag))
        else:
            raise MeasurementError(f"{where}: unknown key '{' '.join(fields)}'")

    # completeness
    if not ended:
        raise MeasurementError(f"{path}: no 'end' line, the file is truncated")
    data = {}
    for name in BANKS:
        bank = banks.get(name)
        if bank is None:
            raise MeasurementError(f"{path}: bank {name} is missing")
        missing = [f"notch {order}" for order in NOTCH_ORDERS
                   if order not in bank["notches"]]
        missing += [key for key in ("codes", "step") if key not in bank]
        if missing:
            raise MeasurementError(f"{path}: bank {name} lacks {', '.join(missing)}")
        notches = np.array([bank["notches"][order] for order in NOTCH_ORDERS])
        data[name] = BankRecord(bank["codes"], notches, *bank["step"])
        _checked_record(name, data)
    return data


def _tester_text(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    # byte-order marks
    for mark, name in BYTE_ORDER_MARKS:
        if raw.startswith(mark):
            raise MeasurementError(
                f"{path}: a {name} byte-order mark ({mark.hex(' ').upper()}) "
                "precedes the title line, and the tester file must be plain "
                "text without one")
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        number = raw[:error.start].count(b"\n") + 1
        raise MeasurementError(f"{path} line {number}: not UTF-8 text") from None
    if "\ufeff" in text:
        number = text[:text.index("\ufeff")].count("\n") + 1
        raise MeasurementError(f"{path} line {number}: a byte-order mark (U+FEFF) "
                               "inside the file")
    return text


def _fields(where, fields, count):
    if len(fields) != count:
        raise MeasurementError(f"{where}: '{fields[0]}' takes {count - 1} values, "
                               f"found {len(fields) - 1}")
    return fields


def _once(where, bank, key):
    if key in bank:
        raise MeasurementError(f"{where}: second '{key}' line in one bank")


def _integer(where, text):
    try:
        return int(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not an integer") from None


def _complex(where, real, imag):
    try:
        value = complex(float(real), float(imag))
    except ValueError:
        raise MeasurementError(f"{where}: '{real} {imag}' is not a pair of numbers") \
            from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasurementError(f"{where}: non-finite value")
    return value


# ================================================================ checks =====
def _checked_codes(codes):
    codes = np.asarray(codes)
    if codes.shape != (SLOTS,) or not np.issubdtype(codes.dtype, np.integer):
        raise MeasurementError(f"codes {codes.tolist()} are not {SLOTS} integers")
    if ((codes < 0) | (codes >= CODES)).any():
        raise MeasurementError(f"codes {codes.tolist()} leave 0..{CODES - 1}")
    return tuple(int(code) for code in codes)


def _checked_record(name, data):
    if name not in data:
        raise MeasurementError(f"no data for bank {name}")
    record = data[name]
    _checked_codes(record.codes)
    notches = np.asarray(record.notches)
    if notches.shape != (NOTCH_COUNT,):
        raise MeasurementError(f"bank {name} holds {notches.size} notch responses, "
                               f"{NOTCH_COUNT} needed")
    if not (np.isfinite(notches).all() and np.isfinite(record.stepped_notch)):
        raise MeasurementError(f"bank {name} holds a non-finite response")
    if record.stepped not in range(SLOTS):
        raise MeasurementError(f"bank {name} stepped capacitor {record.stepped} "
                               f"is not 0..{SLOTS - 1}")
    if record.codes[record.stepped] == CODES - 1:
        raise MeasurementError(f"bank {name} capacitor {record.stepped} is at code "
                               f"{CODES - 1} and cannot have been stepped up")
    return record


def _bit_table(codes):
    return (np.asarray(codes)[:, None] >> np.arange(TRIM_BITS)) & 1


def _db(values):
    magnitude = np.abs(np.asarray(values))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


# =============================================================== command =====
def _leakage_option(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not 0 < value <= 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a leakage h in (0, 1]")
    return value


def _capacitance_option(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive capacitance in F")
    return value


def _parser():
    parser = argparse.ArgumentParser(
        prog="python -m betsinc.trim", allow_abbrev=False,
        description="First-notch trim codes and trim word from a tester file.",
        epilog="Exit status 0 when the trim is printed, 1 when the data are "
               "refused or the file cannot be read, 2 for a usage error.")
    parser.add_argument("file", metavar="FILE", help="tester file")
    parser.add_argument("--h", type=_leakage_option, default=1.0, metavar="H",
                        help="charge kept on CH over one LO cycle "
                             "(default %(default)s, no leakage)")
    parser.add_argument("--scale", type=_capacitance_option, default=CR_NOMINAL,
                        metavar="F", help="present capacitance of a rotating "
                                          "capacitor in F (default %(default)g)")
    parser.add_argument("--ch", type=_capacitance_option, default=CH_NOMINAL,
                        metavar="F", help="history capacitance in F "
                                          "(default %(default)g)")
    return parser


def report_lines(result, h, scale, ch):
    """The command's output, one 'name = value' line each."""
    values = [("h",           f"{h:g}"),
              ("scale",       f"{scale:g} F"),
              ("ch",          f"{ch:g} F"),
              ("trim_word",   f"{trim_word(result.codes_a, result.codes_b):#014x}"),
              ("codes_a",     ",".join(str(code) for code in result.codes_a)),
              ("codes_b",     ",".join(str(code) for code in result.codes_b))]
    for index, name in enumerate(BANKS):
        values += [(f"unit_{name.lower()}", f"{result.units[name]:.4g} F"),
                   (f"residue_{name.lower()}_before", f"{result.db_before[index]:.2f} dB"),
                   (f"residue_{name.lower()}_after", f"{result.db_after[index]:.2f} dB")]
    values.append(("certified", "yes" if result.certified else "no"))
    width = max(len(name) for name, _ in values)
    return [f"{name:<{width}} = {value}" for name, value in values]


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        result = trim(read_tester_data(options.file), scale=options.scale,
                      ch=options.ch, h=options.h)
    except MeasurementError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result, options.h, options.scale, options.ch)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
