# -----------------------------------------------------------------------------
# sign_convention.py   Trim step on transistors against the model core
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc import capacitance, leakage
from betsinc.model import SLOTS, notch_responses
from betsinc.trim import BANKS, CODES, step_ratio

FIGURE  = re.compile(r"^([a-z][a-z_0-9]*) = (\S+)$")
NEEDED  = ("a1_mv", "residue_a_re_uv", "residue_a_im_uv", "residue_b_re_uv", "residue_b_im_uv")


@dataclass(frozen=True)
class Verdict:
    bank: str
    capacitor: int
    ratio: complex                   # measured over predicted
    refusal: str                     # the rule's reason for the chip's step, or None
    conjugated: complex              # conjugated copy over predicted
    conjugated_refusal: str

    @property
    def passed(self):
        return self.refusal is None and self.conjugated_refusal is not None


# -----------------------------------------------------------------------------
# record figures
# -----------------------------------------------------------------------------

def read_figures(path):
    """Every figure of a record's printout, refused whole on any bad line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no record printout")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path} line {number}: unparsed line {line.strip()!r}")
        name, text = match.groups()
        if name in figures:
            raise MeasurementError(f"{path} line {number}: {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {name} = {text!r} "
                                   "is not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    bad = [name for name in NEEDED if not math.isfinite(figures[name])]
    if bad:
        raise MeasurementError(f"{path}: {', '.join(bad)} not finite")
    if not figures["a1_mv"] > 0:
        raise MeasurementError(f"{path}: A1 of {figures['a1_mv']} mV is not positive")
    return figures


def first_notches(figures):
    """Each bank's residue over A1, as the tester data holds it."""
    a1 = 1e3 * figures["a1_mv"]
    return {bank: complex(figures[f"residue_{bank.lower()}_re_uv"],
                          figures[f"residue_{bank.lower()}_im_uv"]) / a1
            for bank in BANKS}


def measured_steps(base, stepped):
    before, after = first_notches(base), first_notches(stepped)
    return {bank: after[bank] - before[bank] for bank in BANKS}


# -----------------------------------------------------------------------------
# codes and the model core
# -----------------------------------------------------------------------------

def parse_codes(text):
    """Sixteen codes, bank A first, as a 2 x 8 array."""
    try:
        codes = [int(code) for code in text.split(",")]
    except ValueError:
        raise MeasurementError(f"codes {text!r} are not integers") from None
    if len(codes) != 2 * SLOTS or not all(0 <= code < CODES for code in codes):
        raise MeasurementError(f"codes {text!r} are not {2 * SLOTS} codes 0 to {CODES - 1}")
    return np.array(codes).reshape(2, SLOTS)


def stepped_slot(base_codes, stepped_codes):
    """Bank and capacitor of the one code raised between the two records."""
    moved = np.argwhere(np.asarray(stepped_codes) != np.asarray(base_codes))
    if len(moved) != 1:
        raise MeasurementError(f"{len(moved)} codes differ between the records, one needed")
    bank, capacitor = (int(index) for index in moved[0])
    if stepped_codes[bank, capacitor] < base_codes[bank, capacitor]:
        raise MeasurementError(f"bank {BANKS[bank]} capacitor {capacitor} steps down")
    return BANKS[bank], capacitor


def predicted_steps(capacitances, h, base_codes, stepped_codes):
    """Model core's first-notch change per bank between the two code sets."""
    before = notch_responses(*capacitances.at(base_codes), h=h)[:, 0]
    after = notch_responses(*capacitances.at(stepped_codes), h=h)[:, 0]
    return dict(zip(BANKS, after - before))


# -----------------------------------------------------------------------------
# the step rule, on the chip's step and on its conjugate
# -----------------------------------------------------------------------------

def judge(measured, predicted, bank, capacitor):
    def tried(change):
        try:
            return step_ratio(bank, capacitor, predicted[bank], change), None
        except MeasurementError as error:
            return change / predicted[bank] if predicted[bank] else math.nan, str(error)

    ratio, refusal = tried(measured[bank])
    conjugated, conjugated_refusal = tried(measured[bank].conjugate())
    return Verdict(bank, capacitor, ratio, refusal, conjugated, conjugated_refusal)


def db(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def degrees(value):
    return math.degrees(np.angle(value))


def report(base, stepped, h, measured, predicted, verdict):
    lines = [f"leakage_h = {h:.5f}",
             f"a1_base_mv = {base['a1_mv']:.4f}",
             f"a1_stepped_mv = {stepped['a1_mv']:.4f}"]
    for bank in BANKS:
        name = bank.lower()
        lines += [f"measured_step_{name}_db = {db(measured[bank]):.2f}",
                  f"measured_step_{name}_deg = {degrees(measured[bank]):.1f}",
                  f"predicted_step_{name}_db = {db(predicted[bank]):.2f}",
                  f"predicted_step_{name}_deg = {degrees(predicted[bank]):.1f}"]
    for label, ratio in (("ratio", verdict.ratio), ("conjugated_ratio", verdict.conjugated)):
        lines += [f"{label} = {abs(ratio):.3f}", f"{label}_deg = {degrees(ratio):.1f}"]

    where = f"bank {verdict.bank} capacitor {verdict.capacitor}"
    if verdict.refusal is not None:
        lines.append(f"chip step refused: {verdict.refusal}")
    if verdict.conjugated_refusal is None:
        lines.append(f"conjugated step accepted at {abs(verdict.conjugated):.2f} times "
                     f"the model, {degrees(verdict.conjugated):+.0f} degrees")
    else:
        lines.append(f"conjugated step refused: {verdict.conjugated_refusal}")
    if verdict.passed:
        lines.append(f"verdict: pass, {where} steps the first notch as the model does "
                     f"({abs(verdict.ratio):.2f} times, {degrees(verdict.ratio):+.0f} "
                     "degrees) and the conjugated copy is refused")
    else:
        reasons = []
        if verdict.refusal is not None:
            reasons.append("the chip's step is refused")
        if verdict.conjugated_refusal is None:
            reasons.append("the conjugated copy is accepted")
        lines.append(f"verdict: FAIL, {where}: {' and '.join(reasons)}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="The trim step measured by two records, checked against the "
                    "model core with the trim procedure's step rule.")
    parser.add_argument("--dir", type=Path, required=True, help="capacitance and leakage runs")
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--base", type=Path, required=True, help="record printout")
    parser.add_argument("--base-codes", required=True)
    parser.add_argument("--stepped", type=Path, required=True, help="record printout")
    parser.add_argument("--stepped-codes", required=True)
    options = parser.parse_args(arguments)

    base_codes = parse_codes(options.base_codes)
    stepped_codes = parse_codes(options.stepped_codes)
    bank, capacitor = stepped_slot(base_codes, stepped_codes)
    base, stepped = read_figures(options.base), read_figures(options.stepped)

    # model core from the record's own netlist
    header, netlist = options.header.resolve(), options.netlist.resolve()
    measured_capacitances = capacitance.measure(options.dir / "capacitance", header,
                                                netlist, options.vdd)
    h = leakage.measure(options.dir / "leakage", header, netlist, options.vdd)

    measured = measured_steps(base, stepped)
    predicted = predicted_steps(measured_capacitances, h, base_codes, stepped_codes)
    verdict = judge(measured, predicted, bank, capacitor)
    print(report(base, stepped, h, measured, predicted, verdict))
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"sign convention: {error}", file=sys.stderr)
        sys.exit(1)
