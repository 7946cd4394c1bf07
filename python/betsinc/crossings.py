"""Table of the block benches at the corner crossings.

Reads the logs that ``make crossings`` leaves under build/crossings/CORNER/
and prints each block's key figures by corner against the block's budget
(architecture, section 3) or the locked row that the bench feeds. A figure
outside its budget is marked with '*', a figure that the log does not hold
with '-'.

    python3 -m betsinc.crossings build/crossings [--rst] CORNER ...
"""

import argparse
import math
import re
import sys
from pathlib import Path

# (bench log, figure, label, scale, format, min, max)
# Budgets: architecture section 3, and the locked rows loop.phase_margin_deg
# (45 deg or more) and startup.settle_us (200 us or less).
FIGURES = [
    ("blocks/lodrv_tb", "overlap_ps", "lodrv overlap, worst edge (ps)", 1, "{:.0f}", None, 30),
    ("blocks/lodrv_tb", "overlap_min_ps", "lodrv overlap, best edge (ps)", 1, "{:.0f}", None, None),
    ("blocks/lodrv_tb", "ron_sample_ohm", "lodrv sampling switch at 0.85 V (ohm)", 1, "{:.0f}", None, None),
    ("blocks/lodrv_tb", "iout_cap_ff", "lodrv IOUT capacitance (fF)", 1, "{:.0f}", None, 100),
    ("blocks/lodrv_tb", "power_mw", "lodrv power (mW)", 1, "{:.3f}", None, 0.6),
    ("blocks/lodrv_tb", "duty_pct", "lodrv LOP duty (%)", 1, "{:.1f}", None, None),
    ("blocks/swdrv_tb", "delay_rot_ps", "swdrv ROT delay (ps)", 1, "{:.0f}", None, None),
    ("blocks/swdrv_tb", "rot_spread_ps", "swdrv ROT delay spread (ps)", 1, "{:.2f}", None, 50),
    ("blocks/swdrv_tb", "delay_rd_ps", "swdrv readout delay (ps)", 1, "{:.0f}", None, None),
    ("blocks/sf_tb", "gain", "sf gain, worst slope 0.55 to 0.85 V", 1, "{:.3f}", 0.85, None),
    ("blocks/sf_tb", "settle_ns", "sf settling of 0.15 V to 0.1 % (ns)", 1, "{:.1f}", None, 60),
    ("blocks/sf_tb", "power_mw", "sf power (mW)", 1, "{:.3f}", None, 0.5),
    ("blocks/ta_tb", "gm_ms", "ta gm (mS)", 1, "{:.1f}", 12, None),
    ("blocks/ta_tb", "ro_kohm", "ta output resistance (kohm)", 1, "{:.2f}", 12, None),
    ("blocks/ta_tb", "ta_power_mw", "ta power with replicas (mW)", 1, "{:.2f}", None, 2.5),
    ("blocks/ta_tb", "zpre_ohm", "ta VPRE impedance at 1 MHz (ohm)", 1, "{:.0f}", None, 300),
    ("blocks/ta_tb", "zcm_ohm", "ta VCM impedance at 1 MHz (ohm)", 1, "{:.0f}", None, 1000),
    ("blocks/ta_tb", "vpre_v", "ta VPRE level (V)", 1, "{:.3f}", None, None),
    ("loop", "phase_margin_deg", "bias loop phase margin (deg)", 1, "{:.1f}", 45, None),
    ("loop", "dc_gain_db", "bias loop static gain (dB)", 1, "{:.1f}", None, None),
    ("startup", "settle_us", "start-up to 5 mV (us)", 1, "{:.1f}", None, 200),
    ("blocks/bank_tb", "ron_rot_top_ohm", "bank ROT switch at 0.85 V (ohm)", 1, "{:.0f}", None, 300),
    ("blocks/bank_tb", "ron_rot_low_ohm", "bank ROT switch at 0.55 V (ohm)", 1, "{:.0f}", None, 300),
    ("blocks/bank_tb", "cr_ff", "bank Cr at code 4 (fF)", 1, "{:.0f}", None, None),
    ("blocks/bank_tb", "settle_rot_ns", "bank ROT settling, slot 18.4 ns (ns)", 1, "{:.1f}", None, 18.44),
    ("blocks/bank_tb", "settle_rd_ns", "bank RD settling, 55 ns (ns)", 1, "{:.1f}", None, 55.3),
    ("blocks/bank_tb", "settle_pre_ns", "bank PRE settling, 37 ns (ns)", 1, "{:.1f}", None, 36.9),
    ("blocks/bank_tb", "pre_residue_pct", "bank PRE residue at slot end (%)", 1, "{:.3f}", None, 0.1),
]

LINE = re.compile(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_log(path):
    """Last value of every `name = value` line of a log."""
    values = {}
    try:
        text = path.read_text(errors="replace")
    except OSError:
        return values
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    # startup prints this when CH, VCM or VPRE never came within 5 mV
    if "not settled within 5 mV" in text:
        values["settle_us"] = float("inf")
    return values


def cell(values, figure):
    bench, name, _label, scale, form, low, high = figure
    if name not in values[bench]:
        return "-", False
    value = values[bench][name] * scale
    if math.isinf(value):
        return "none", True
    # the bank bench prints 1000 ns for a node still outside its band at the
    # slot's end
    if name.startswith("settle_") and bench == "blocks/bank_tb" and value >= 1000:
        return "unsettled *", True
    miss = (low is not None and value < low) or (high is not None and value > high)
    text = form.format(value)
    return (text + " *" if miss else text), miss


def budget(figure):
    low, high = figure[5], figure[6]
    if low is not None:
        return ">= {:g}".format(low)
    if high is not None:
        return "<= {:g}".format(high)
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--rst", action="store_true", help="print an RST list-table")
    args = parser.parse_args(argv)

    logs = {}
    for corner in args.corners:
        logs[corner] = {bench: read_log(args.root / corner / (bench + ".log"))
                        for bench in {f[0] for f in FIGURES}}

    rows = []
    misses = []
    for figure in FIGURES:
        cells = []
        for corner in args.corners:
            text, miss = cell(logs[corner], figure)
            cells.append(text)
            if miss:
                misses.append((corner, figure[2], text))
        rows.append((figure[2], budget(figure), cells))

    if args.rst:
        print(".. list-table::")
        print("   :header-rows: 1")
        print()
        print("   * - Figure")
        print("     - Budget")
        for corner in args.corners:
            print("     - " + corner)
        for label, limit, cells in rows:
            print("   * - " + label)
            print("     - " + (limit or "none"))
            for text in cells:
                print("     - " + text)
    else:
        width = max(len(r[0]) for r in rows)
        head = "{:<{w}}  {:>9}".format("figure", "budget", w=width)
        head += "".join("  {:>13}".format(c) for c in args.corners)
        print(head)
        for label, limit, cells in rows:
            line = "{:<{w}}  {:>9}".format(label, limit, w=width)
            line += "".join("  {:>13}".format(t) for t in cells)
            print(line)
    print()
    print("misses = {}".format(len(misses)))
    for corner, label, text in misses:
        print("miss {}: {} = {}".format(corner, label, text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
