# -----------------------------------------------------------------------------
# record_proof.py      The CI record against half its step and a finer solver
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import threading
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc.record import (RELTOL, SOLVER, STEP, drift_db, measure, picoseconds,
                            print_figures)

TIGHTER          = 10                # reltol divided by, in the tight record
RESIDUE_BOUND_DB = -70.0             # of A1: residue moved, sample moved, drift
FIGURE_BOUND_DB  = 0.5               # rejection figure moved
# Read-out edges come from the circuit, so records at different steps place
# them up to about a step apart. Each sample is taken mid-slot, where OUT is
# held, and is compared within this much of its time.
SAMPLE_TIME_TOL  = 50e-12            # s
BANKS            = ("A", "B")

CODE_LINE = re.compile(r"^code_([ab])([0-7]) = (\d+)$", re.MULTILINE)
VDD_LINE  = re.compile(r"^\.param vdd=([0-9.]+)$", re.MULTILINE)


# -----------------------------------------------------------------------------
# the case: one trim job of a sign-off run
# -----------------------------------------------------------------------------

def read_case(folder):
    """Header, cells, supply and codes of one trim job's folder."""
    header, cells, log = folder / "header.spice", folder / "cells.spice", folder / "command.log"
    for path in (header, cells, log):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    supplies = VDD_LINE.findall(header.read_text())
    if len(supplies) != 1:
        raise MeasurementError(f"{header}: {len(supplies)} lines '.param vdd=', one needed")
    codes = {(bank, int(index)): int(code)
             for bank, index, code in CODE_LINE.findall(log.read_text())}
    if len(codes) != 16:
        raise MeasurementError(f"{log}: {len(codes)} codes, sixteen needed")
    codes_a = [codes["a", index] for index in range(8)]
    codes_b = [codes["b", index] for index in range(8)]
    return header.resolve(), cells.resolve(), float(supplies[0]), codes_a, codes_b


def half(step):
    return f"{picoseconds(step) / 2:g}p"


# -----------------------------------------------------------------------------
# comparison
# -----------------------------------------------------------------------------

def db(value, amplitude):
    return 20 * math.log10(abs(value) / amplitude) if value else -math.inf


def compare(ci, reference, name="reference"):
    """Figures of the comparison and the list of what misses its bound.

    ci and reference are (figures, result, scale) from measure(). Every
    level is taken of the reference record's A1 at the pin's scale.
    """
    ci_figures, ci_result, _ = ci
    ref_figures, ref_result, ref_scale = reference
    amplitude = ref_result.amplitude * ref_scale
    figures, misses = {}, []
    for bank in BANKS:
        key = bank.lower()
        moved = db(ci_result.residue[bank] - ref_result.residue[bank], amplitude)
        figure_moved = ci_figures[f"rejection_{key}_db"] - ref_figures[f"rejection_{key}_db"]
        figures[f"residue_{key}_moved_db"] = moved
        figures[f"rejection_{key}_moved_db"] = figure_moved
        if not moved <= RESIDUE_BOUND_DB:
            misses.append(f"bank {bank} residue moved {moved:.1f} dB of A1")
        if not abs(figure_moved) <= FIGURE_BOUND_DB:
            misses.append(f"bank {bank} figure moved {figure_moved:+.2f} dB")

        ci_times, ci_samples = ci_result.samples[bank]
        ref_times, ref_samples = ref_result.samples[bank]
        if len(ci_times) != len(ref_times):
            raise MeasurementError(f"bank {bank}: {len(ci_times)} samples against "
                                   f"{len(ref_times)}")
        shift = np.abs(ci_times - ref_times).max()
        figures[f"sample_{key}_time_moved_ps"] = shift * 1e12
        if shift > SAMPLE_TIME_TOL:
            raise MeasurementError(f"bank {bank}: the two records sample "
                                   f"{shift * 1e12:.1f} ps apart")
        sample_moved = max(db(value, amplitude) for value in ci_samples - ref_samples)
        figures[f"sample_{key}_moved_db"] = sample_moved
        if not sample_moved <= RESIDUE_BOUND_DB:
            misses.append(f"bank {bank} a sample moved {sample_moved:.1f} dB of A1")
        for record, samples in (("ci", ci_samples), (name, ref_samples)):
            drift = drift_db(samples, amplitude)
            figures[f"drift_{key}_{record}_db"] = drift
            if not drift <= RESIDUE_BOUND_DB:
                misses.append(f"bank {bank} {record} record drifts {drift:.1f} dB of A1 "
                              "from one sample to the next")
    return figures, misses


def print_samples(name, result):
    for bank in BANKS:
        times, samples = result.samples[bank]
        for time, value in zip(times, samples):
            print(f"sample {name} {bank} {time * 1e6:.4f} us  "
                  f"{1e6 * value.real:+.3f} {1e6 * value.imag:+.3f} uV")


# -----------------------------------------------------------------------------
# command
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Prove the CI record's settings against the same record at half its "
                    "step, and at a tenth of its reltol with ngspice's own solver, on one "
                    "trim job of a sign-off run.")
    parser.add_argument("--case", type=Path, required=True,
                        help="a trim job's folder: header.spice, cells.spice, command.log")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    parser.add_argument("--step", default=STEP)
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--half-step", help="the finer record's step, half of --step unless given")
    parser.add_argument("--reuse", action="store_true",
                        help="keep finished runs whose folders hold the same files")
    options = parser.parse_args()

    header, cells, vdd, codes_a, codes_b = read_case(options.case)
    settings = {"ci": (options.step, options.reltol, SOLVER),
                "half_step": (options.half_step or half(options.step), options.reltol, SOLVER),
                "tight": (options.step, options.reltol / TIGHTER, "")}
    outcome, errors = {}, []

    def one(name):
        step, reltol, solver = settings[name]
        try:
            outcome[name] = measure(options.dir / name, header, cells, vdd, codes_a, codes_b,
                                    step=step, reltol=reltol, reuse=options.reuse,
                                    solver=solver)
        except MeasurementError as error:
            errors.append(f"{name} record: {error}")

    # The three records run side by side, a session each at a time. This is
    # a recorded make target outside CI, where no job's core limits it.
    threads = [threading.Thread(target=one, args=(name,)) for name in settings]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    print(f"case = {options.case}")
    print("codes = " + ",".join(str(code) for code in codes_a + codes_b))
    for name in outcome:
        print(f"== {name} record")
        print_figures(outcome[name][0])
    for name in outcome:
        print_samples(name, outcome[name][1])
    if errors:
        raise MeasurementError("; ".join(errors))

    misses = []
    for name in ("half_step", "tight"):
        figures, found = compare(outcome["ci"], outcome[name], name)
        print(f"== ci against {name} (levels of A1)")
        print_figures(figures)
        misses += [f"{name}: {miss}" for miss in found]
    if misses:
        print("proof fails: " + "; ".join(misses))
        sys.exit(1)
    print("proof holds")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"record_proof: {error}", file=sys.stderr)
        sys.exit(1)
