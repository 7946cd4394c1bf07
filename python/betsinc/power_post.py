# -----------------------------------------------------------------------------
# power_post.py        Supply power of the power bench
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from betsinc import MeasurementError
from betsinc.power import supply_power_mw
from betsinc.waves import canonical_name, header_names, read_wrdata


def supply_pairs(names):
    """Group header names as (voltage, current) per supply, e.g. v(vdda) i(vdda_src)."""
    names = [canonical_name(name) for name in names]
    if not names or len(names) % 2:
        raise MeasurementError(f"vectors {names} do not pair up")
    pairs = list(zip(names[0::2], names[1::2]))
    for voltage, current in pairs:
        if voltage.startswith("i(") or not current.startswith("i("):
            raise MeasurementError(f"pair {voltage}, {current} is not a voltage "
                                   "followed by a source current")
    return pairs


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m betsinc.power_post",
        description="Mean supply power from $SIGNOFF_DIR/power.txt, written by "
                    "wrdata with wr_vecnames set as voltage and source current "
                    "pairs, one pair a supply.")
    parser.add_argument("start", type=float, help="window start, s")
    parser.add_argument("frames", type=int, help="window length in whole frames")
    parser.add_argument("--block", action="append", default=[],
                        help="a block whose own current the deck wrote to BLOCK.txt as "
                             "its supply voltage and BLOCK_current, in a source's sign")
    options = parser.parse_args(arguments)

    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(run_dir) / "power.txt"
    names = header_names(path)
    pairs = supply_pairs(names)
    waves = read_wrdata(path, names)

    total = 0.0
    for voltage, current in pairs:
        power = supply_power_mw(waves.time, waves[voltage], waves[current],
                                options.start, options.frames)
        print(f"supply {voltage}: {power:.4f} mW")
        total += power

    # a macro cannot feed its supplies, so this is a sign slip in the deck
    if total <= 0:
        raise MeasurementError(f"total power {total:.4f} mW is not positive")
    print(f"power_mw = {total:.4f}")

    # blocks on a shared supply, part of the total above
    for block in options.block:
        path = Path(run_dir) / f"{block}.txt"
        names = header_names(path)
        if len(names) != 2 or canonical_name(names[1]) != f"{block}_current":
            raise MeasurementError(f"{path}: vectors {names}, expected a voltage and "
                                   f"{block}_current")
        waves = read_wrdata(path, names)
        power = supply_power_mw(waves.time, waves[names[0]], waves[names[1]],
                                options.start, options.frames)
        if power <= 0:
            raise MeasurementError(f"{block} power {power:.4f} mW is not positive")
        print(f"{block}_mw = {power:.4f}")
        print(f"{block}_ua = {1e3 * power / float(waves[names[0]].mean()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"power_post: {error}", file=sys.stderr)
        sys.exit(1)
