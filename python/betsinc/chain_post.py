# -----------------------------------------------------------------------------
# chain_post.py        SNDR and gain of the chain bench
# -----------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from betsinc import MeasurementError
from betsinc.fit import fit_sine, gain_db
from betsinc.sampling import B_DEFAULT, falling_edges, locate_samples
from betsinc.waves import read_wrdata

VECTORS      = ["out", "rda", "rdb", "fast"]
SETTLE       = 1.0e-6                # s kept out after FAST falls, release kick included
PIN_PATTERN  = re.compile(r"^\s*pin_amplitude\s*=\s*(\S+)\s*$")


def environment_number(name, default=None):
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise MeasurementError(f"{name} is not set")
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {text!r} is not finite")
    return value


def pin_amplitude(log_path):
    """The one value of every pin_amplitude line in the run log, V."""
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: no such file")
    found = set()
    for line in log_path.read_text(errors="replace").splitlines():
        match = PIN_PATTERN.match(line)
        if match:
            try:
                found.add(float(match.group(1)))
            except ValueError:
                raise MeasurementError(f"{log_path}: garbled line {line.strip()!r}") from None
    if not found:
        raise MeasurementError(f"{log_path}: no pin_amplitude line")
    if len(found) > 1:
        raise MeasurementError(f"{log_path}: pin_amplitude lines disagree, {sorted(found)}")
    return found.pop()


def chain_figures(run_dir, vdd, b=B_DEFAULT):
    """SNDR and gain of a finished chain run, and a line about its samples."""
    if not (vdd > 0 and 0 <= b < 1):
        raise MeasurementError(f"vdd {vdd} or b {b} out of range")
    pin = pin_amplitude(run_dir / "run.log")

    # samples after the fast start has settled
    waves = read_wrdata(run_dir / "chain.txt", VECTORS)
    fast_falls = falling_edges(waves.time, waves["fast"], vdd / 2)
    if len(fast_falls) != 1:
        raise MeasurementError(f"FAST falls {len(fast_falls)} times, expected once")
    samples = locate_samples(waves.time, waves["out"], waves["rda"], waves["rdb"], vdd)
    samples = samples.select(samples.times >= fast_falls[0] + SETTLE)

    # one sine through both banks
    fit = fit_sine(samples)
    own_a = (fit.offset_a - b * fit.offset_b) / (1 - b)
    own_b = (fit.offset_b - b * fit.offset_a) / (1 - b)
    note = (f"{len(samples)} samples from {samples.times[0] * 1e6:.4f} us, "
            f"bank offsets before Cb: A {own_a:.5f} V, B {own_b:.5f} V at b {b:.4f}")
    return fit.sndr_db, gain_db(fit.amplitude, pin), note


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasurementError("SIGNOFF_DIR is not set")
    sndr, gain, note = chain_figures(Path(run_dir), environment_number("SIGNOFF_VDD"),
                                     environment_number("BETSINC_B", B_DEFAULT))
    print(note)
    print(f"sndr_db = {sndr:.3f}")
    print(f"gain_db = {gain:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
