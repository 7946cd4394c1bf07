# -----------------------------------------------------------------------------
# trim_bench.py        Codes chosen at typical, verified at the corner
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc import bench_time, capacitance, leakage
from betsinc.record import environment, print_figures, record
from betsinc.trim import (CODE_UNTRIMMED, measured_bank, predicted_residue_db,
                          records_from_capacitances, trim, trim_word)

UNTRIMMED = np.full((2, 8), CODE_UNTRIMMED)


def banks_at(capacitances, codes):
    """The trim procedure's view of both banks at codes."""
    values = capacitances.at(codes)
    return [measured_bank(values[bank], capacitances.units[bank].T, tuple(codes[bank]))
            for bank in range(2)]


def deviations(capacitances):
    """Each capacitor against its bank's mean, at code 4."""
    values = capacitances.at(UNTRIMMED)
    return values / values.mean(axis=1, keepdims=True) - 1


def main():
    folder, header, netlist, vdd, tone = environment()

    # codes at typical, with this sample's draw
    typical = folder / "typical.spice"
    typical.write_text(capacitance.typical_header(header.read_text()))
    chosen_at = capacitance.measure(folder / "capacitance_tt", typical, netlist, 1.8)
    h = leakage.measure(folder / "leakage_tt", typical, netlist, 1.8)
    bank_a, bank_b = banks_at(chosen_at, UNTRIMMED)
    result = trim(records_from_capacitances(bank_a, bank_b, h=h),
                  scale=float(chosen_at.at(UNTRIMMED).mean()), h=h,
                  bits=chosen_at.units.mean(axis=(0, 2)))
    codes = np.array([result.codes_a, result.codes_b])

    # the same draw at this corner; at typical the decks are the same
    if header.read_text() == typical.read_text() and vdd == 1.8:
        own = chosen_at
    else:
        own = capacitance.measure(folder / "capacitance_own", header, netlist, vdd)
    moved = np.abs(deviations(own) - deviations(chosen_at)).max()
    before = predicted_residue_db(*banks_at(own, UNTRIMMED), *UNTRIMMED, h=h)
    after = predicted_residue_db(*banks_at(own, UNTRIMMED), *codes, h=h)

    figures = {f"code_{bank}{index}": int(codes[row, index])
               for row, bank in enumerate("ab") for index in range(8)}
    figures.update({
        "model_untrimmed_a_db": before[0],
        "model_untrimmed_b_db": before[1],
        "model_trimmed_a_db": after[0],
        "model_trimmed_b_db": after[1],
        "draw_moved_ppm": 1e6 * moved,
        "leakage_h": h,
    })
    print(f"trim word {trim_word(*codes):#014x}")
    print_figures(figures)
    # the tone at 0, 90 and 180 degrees: the rejection figure is the
    # reading at its worst start phase, since a tester's tone has no fixed
    # phase to the frames
    verified = record(folder, header, netlist, vdd, codes[0], codes[1], tone, opposite=True)
    print_figures(verified)

    # depth before trim, at typical only
    # Where no code moved, the verification record is already the untrimmed
    # one. The phase-free DC does not move with a code (records, section 21),
    # so the trimmed record's takes the place of a run at 180 degrees.
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        if (codes == UNTRIMMED).all():
            untrimmed = verified
        else:
            phase_free = {bank: 1e-6 * verified[f"phase_free_dc_{bank.lower()}_uv"]
                          for bank in "AB"}
            untrimmed = record(folder / "before", header, netlist, vdd, *UNTRIMMED, tone,
                               phase_free=phase_free)
        print_figures({"before_a_db": untrimmed["rejection_a_db"],
                       "before_b_db": untrimmed["rejection_b_db"],
                       "before_a1_mv": untrimmed["a1_mv"]})


def predict():
    """The model core's first-notch residue at given codes, from .ac values."""
    parser = argparse.ArgumentParser(description=predict.__doc__)
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--codes", required=True, help="sixteen codes, bank A first")
    options = parser.parse_args(sys.argv[2:])
    try:
        codes = np.array([int(code) for code in options.codes.split(",")]).reshape(2, 8)
    except ValueError:
        raise MeasurementError(f"codes {options.codes!r} are not sixteen integers") from None
    measured = capacitance.measure(options.dir, options.header.resolve(),
                                   options.netlist.resolve(), options.vdd)
    h = leakage.measure(options.dir / "leakage", options.header.resolve(),
                        options.netlist.resolve(), options.vdd)
    residue = predicted_residue_db(*banks_at(measured, UNTRIMMED), *codes, h=h)
    print_figures({"leakage_h": h, "model_a_db": residue[0], "model_b_db": residue[1]})


if __name__ == "__main__":
    bench_time.print_at_exit()
    try:
        predict() if sys.argv[1:2] == ["predict"] else main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
