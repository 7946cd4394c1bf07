# -----------------------------------------------------------------------------
# leakage.py           History leakage h measured on transistors
# -----------------------------------------------------------------------------

import argparse
import math
import subprocess
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc.model import LO_PERIOD
from betsinc.record import ROOT, SPICEINIT
from betsinc.waves import read_wrdata

KICK_CYCLE   = 80                    # LO cycle of the kick, as in the deck
SAMPLE_PHASE = 0.75e-9               # s into the cycle, CH isolated
CYCLES       = 40                    # five slots of the slow decay
FIRST        = 24                    # cycles left to CH's exchange with Cs
MIN_KICK     = 50e-6                 # V, a kick smaller than this did not land
MAX_SPREAD   = 0.02                  # relative misfit of the exponential


def decay(time, quiet, kicked, start=KICK_CYCLE + FIRST, cycles=CYCLES):
    """CH difference sampled once per LO cycle while CH is isolated."""
    times = (start + np.arange(cycles)) * LO_PERIOD + SAMPLE_PHASE
    if time[0] > times[0] or time[-1] < times[-1]:
        raise MeasurementError(f"run from {time[0]:.3e} to {time[-1]:.3e} s does "
                               f"not hold cycles {start} to {start + cycles - 1}")
    return np.interp(times, time, kicked) - np.interp(times, time, quiet)


# CH first shares the kick with the series capacitor, whose own side settles
# in about eight LO cycles; h is the slower decay that follows, which the IF
# sees.
def kept_per_cycle(difference):
    """h from a geometric decay, refused if the decay is not one."""
    difference = np.asarray(difference, dtype=float)
    if len(difference) < 8 or not np.isfinite(difference).all():
        raise MeasurementError(f"{len(difference)} samples of the decay, eight needed")
    if difference[0] < MIN_KICK or (difference <= 0).any():
        raise MeasurementError(f"the kick left {difference[0] * 1e3:.3f} mV and the decay "
                               "changes sign")
    cycles = np.arange(len(difference))
    slope, offset = np.polyfit(cycles, np.log(difference), 1)
    misfit = np.abs(np.exp(offset + slope * cycles) / difference - 1).max()
    if misfit > MAX_SPREAD:
        raise MeasurementError(f"the decay departs from an exponential by {misfit:.1%}")
    return math.exp(slope)


def write_deck(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    setup = [f".include {header}", f".include {netlist}", f".param vdd={vdd}"]
    (folder / "setup.spice").write_text("\n".join(setup) + "\n")
    (folder / "leakage.sp").write_text((ROOT / "benches" / "leakage.sp").read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)


def measure(folder, header, netlist, vdd):
    """h at the corner that header gives."""
    folder = Path(folder)
    write_deck(folder, header, netlist, vdd)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise MeasurementError(f"leakage run exited with {status}")
    quiet = read_wrdata(folder / "quiet.txt", ["ch", "lo"])
    kicked = read_wrdata(folder / "kicked.txt", ["ch", "lo"])
    return kept_per_cycle(decay(kicked.time, np.interp(kicked.time, quiet.time, quiet["ch"]),
                                kicked["ch"]))


def main():
    parser = argparse.ArgumentParser(description="History leakage h per LO cycle.")
    parser.add_argument("--dir", type=Path, required=True)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args()
    h = measure(options.dir, options.header.resolve(), options.netlist.resolve(), options.vdd)
    print(f"h = {h:.5f}")
    print(f"h_slot = {h ** 8:.5f}")


if __name__ == "__main__":
    main()
