# -----------------------------------------------------------------------------
# edges.py             Retimed rotation edges against the LOP window
# -----------------------------------------------------------------------------
"""Rotation gate edges of the DR11 runs against the LO-low window."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from betsinc import MeasurementError
from betsinc.waves import read_raw

T_LO    = 1 / 433.92e6
T_SLOT  = 8 * T_LO
GATES   = [f"rot{bank}{index}_g" for bank in "ab" for index in range(8)]
VECTORS = ["clk8", "lop", *GATES]

# CLK8 edge that launches each gate's rise in the deck: bank A capacitor k
# at edge 2 + k, bank B at 10 + k, and bank A capacitor 0 again at 18.
FIRST_EDGE = 2

# ------------------------------------------------------------------ limits ---
WINDOW_MARGIN = 100e-12             # s, to either LOP edge
BREAK_MARGIN  = 50e-12              # s, one gate's fall to the next one's rise
SKEW_LIMIT    = 50e-12              # s, among the 16 rising or falling edges

THRESHOLD = re.compile(r"^switch_threshold = ([-+0-9.eE]+)\s*$", re.M)
DELAY     = re.compile(r"^run rot_delay = ([-+0-9.eE]+)\s*$", re.M)


@dataclass(frozen=True)
class Edges:
    rot_delay: float
    after_fall: float               # s, least time from the LOP fall to an edge
    before_rise: float              # s, least time from an edge to the LOP rise
    break_before_make: float        # s, least fall-to-rise time between gates
    skew: float                     # s, largest spread of rising or falling edges
    lead: float                     # s, mean rising edge after the LOP fall

    @property
    def held(self):
        return (self.after_fall >= WINDOW_MARGIN and self.before_rise >= WINDOW_MARGIN
                and self.break_before_make >= BREAK_MARGIN and self.skew <= SKEW_LIMIT)


def crossings(time, values, level, rising):
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def one_edge(time, values, level, rising, name):
    found = crossings(time, values, level, rising)
    kind = "rise" if rising else "fall"
    if len(found) != 1:
        raise MeasurementError(f"{name}: {len(found)} {kind} crossings of "
                               f"{level:.3f} V, expected one")
    return float(found[0])


def measure(waves, threshold, rot_delay):
    """Edges of one run, each against the LO fall half a slot after its CLK8 edge."""
    time = waves.time
    clock = waves["clk8"]
    lop = waves["lop"]
    clock_level = 0.5 * (clock.max() + clock.min())
    clock_edges = crossings(time, clock, clock_level, True)
    lop_falls = crossings(time, lop, threshold, False)
    lop_rises = crossings(time, lop, threshold, True)

    def window(edge):
        if edge >= len(clock_edges):
            raise MeasurementError(f"CLK8 edge {edge} is past the run's end")
        start = clock_edges[edge] + T_SLOT / 2
        falls = lop_falls[lop_falls > start]
        if not len(falls):
            raise MeasurementError(f"no LOP fall after CLK8 edge {edge}")
        rises = lop_rises[lop_rises > falls[0]]
        if not len(rises):
            raise MeasurementError(f"no LOP rise after CLK8 edge {edge}")
        return falls[0], rises[0]

    # The stages hold their operating-point state until the first strobe.
    settled = time >= clock_edges[FIRST_EDGE] if len(clock_edges) > FIRST_EDGE else None
    if settled is None:
        raise MeasurementError(f"the run holds {len(clock_edges)} CLK8 edges")
    time = time[settled]

    rises, falls, after, before, lead = [], [], [], [], []
    for order, gate in enumerate(GATES):
        edge = FIRST_EDGE + order
        values = waves[gate][settled]
        rise = crossings(time, values, threshold, True)
        fall = one_edge(time, values, threshold, False, gate)
        if gate == GATES[0]:
            if len(rise) != 2:
                raise MeasurementError(f"{gate}: {len(rise)} rise crossings, expected two")
            wrap = float(rise[1])
        elif len(rise) != 1:
            raise MeasurementError(f"{gate}: {len(rise)} rise crossings, expected one")
        rise = float(rise[0])
        for time_of, launch, into in ((rise, edge, rises), (fall, edge + 1, falls)):
            low, high = window(launch)
            after.append(time_of - low)
            before.append(high - time_of)
            into.append(time_of - low)
            if into is rises:
                lead.append(time_of - low)
    low, high = window(FIRST_EDGE + len(GATES))
    after.append(wrap - low)
    before.append(high - wrap)

    # each gate's fall against the next one's rise, bank B capacitor 7 into A0
    fall_times = np.array(falls)
    rise_times = np.array(rises[1:] + [wrap - low])
    gaps = rise_times - fall_times
    return Edges(rot_delay, min(after), min(before), float(gaps.min()),
                 max(np.ptp(rises), np.ptp(falls)), float(np.mean(lead)))


def read_folder(folder):
    """Threshold and runs from a DR11 folder: run.log and dr11_DELAY.raw."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    found = THRESHOLD.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{log}: {len(found)} switch_threshold lines")
    threshold = float(found[0])
    delays = DELAY.findall(text)
    if not delays:
        raise MeasurementError(f"{log}: no finished run")
    runs = []
    for written in delays:
        delay = float(written)
        raw = folder / f"dr11_{written}.raw"
        if not raw.is_file():
            matches = [path for path in folder.glob("dr11_*.raw")
                       if _delay_of(path) is not None and abs(_delay_of(path) - delay) < 1e-15]
            if len(matches) != 1:
                raise MeasurementError(f"{folder}: no raw file for rot_delay {written}")
            raw = matches[0]
        runs.append(measure(read_raw(raw, VECTORS), threshold, delay))
    return threshold, runs


def _delay_of(path):
    text = path.stem.removeprefix("dr11_")
    scale = {"n": 1e-9, "p": 1e-12}.get(text[-1:].lower())
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="DR11 run folder")
    arguments = parser.parse_args()
    threshold, runs = read_folder(arguments.folder)
    print(f"switch_threshold_v = {threshold:.4f}")
    print(f"{'rot_delay_ns':>12} {'after_lop_fall_ps':>17} {'before_lop_rise_ps':>18} "
          f"{'break_before_make_ps':>20} {'skew_ps':>8} {'rise_after_fall_ps':>18} held")
    for run in runs:
        print(f"{run.rot_delay * 1e9:12.2f} {run.after_fall * 1e12:17.1f} "
              f"{run.before_rise * 1e12:18.1f} {run.break_before_make * 1e12:20.1f} "
              f"{run.skew * 1e12:8.2f} {run.lead * 1e12:18.1f} {'yes' if run.held else 'NO'}")
    print(f"least_after_lop_fall_ps = {min(r.after_fall for r in runs) * 1e12:.1f}")
    print(f"least_before_lop_rise_ps = {min(r.before_rise for r in runs) * 1e12:.1f}")
    print(f"least_break_before_make_ps = {min(r.break_before_make for r in runs) * 1e12:.1f}")
    print(f"largest_skew_ps = {max(r.skew for r in runs) * 1e12:.2f}")
    held = all(run.held for run in runs)
    print(f"every_edge_held = {int(held)}")
    return 0 if held else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(2)
