# -----------------------------------------------------------------------------
# run_tables.py        the README's trim and chain tables from a sign-off run
# -----------------------------------------------------------------------------
"""Write the README's table of trim figures, one row per corner and sample,
from the trim bench's command logs, and its table of chain figures, one row
per corner, from the chain bench's logs, both of one sign-off run.

Usage: python3 -m betsinc.run_tables SPEC_DIR README
"""

import sys
from pathlib import Path

from betsinc import MeasurementError
from betsinc.datasheet_table import replace
from betsinc.model_bench import parse_values

BEGIN   = "<!-- trim table begins: written by python/betsinc/run_tables.py -->"
END     = "<!-- trim table ends -->"
CHAIN_BEGIN = "<!-- chain table begins: written by python/betsinc/run_tables.py -->"
CHAIN_END   = "<!-- chain table ends -->"
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = (1, 2, 3)
CHAIN_HEADER = ("| corner | SNDR (dB) | gain (dB) | half peak-to-peak at CB (mV) "
                "| half peak-to-peak at one Cr (mV) |")
HEADER  = ("| corner | sample | codes (bank A, bank B) | A1 at OUT (mV) | bank A (dB) "
           "| bank B (dB) | pair at 0 and 90 degrees, A and B (dB) "
           "| phase-free DC, A and B (uV) | before trim, A and B (dB) |")


def read_figures(log, names):
    """The one value of each name in a log, as the model bench reads its own."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    try:
        return parse_values(log.read_text(errors="replace"), names)
    except MeasurementError as error:
        raise MeasurementError(f"{log}: {error}") from None


TRIM_NAMES = [f"code_{bank}{index}" for bank in "ab" for index in range(8)] + [
    "a1_out_mv", "rejection_a_db", "rejection_b_db", "pair_0_a_db", "pair_0_b_db",
    "phase_free_dc_a_uv", "phase_free_dc_b_uv"]
BEFORE_NAMES = ["before_a_db", "before_b_db"]


def row(corner, sample, f):
    codes = ["".join(str(int(f[f"code_{bank}{index}"])) for index in range(8)) for bank in "ab"]
    before = f"{f['before_a_db']:.1f}, {f['before_b_db']:.1f}" if corner == "tt" else ""
    cells = [corner, str(sample), f"{codes[0]}, {codes[1]}", f"{f['a1_out_mv']:.2f}",
             f"{f['rejection_a_db']:.1f}", f"{f['rejection_b_db']:.1f}",
             f"{f['pair_0_a_db']:.1f}, {f['pair_0_b_db']:.1f}",
             f"{f['phase_free_dc_a_uv']:+.1f}, {f['phase_free_dc_b_uv']:+.1f}", before]
    return "| " + " | ".join(cells) + " |"


def lines(spec_dir):
    spec_dir = Path(spec_dir)
    rows = [row(corner, sample,
                read_figures(spec_dir / "trim" / f"{corner}_sample_{sample}" / "command.log",
                             TRIM_NAMES + (BEFORE_NAMES if corner == "tt" else [])))
            for corner in CORNERS for sample in SAMPLES]
    return [BEGIN, "", HEADER, "|" + "---|" * 9, *rows, "", END]


def chain_lines(spec_dir):
    rows = []
    for corner in CORNERS:
        folder = Path(spec_dir) / "chain" / corner
        figures = {**read_figures(folder / "run.log", ["cb_swing_mv", "cr_swing_mv"]),
                   **read_figures(folder / "post.log", ["sndr_db", "gain_db"])}
        rows.append(f"| {corner} | {figures['sndr_db']:.1f} | {figures['gain_db']:.1f} "
                    f"| {figures['cb_swing_mv']:.1f} | {figures['cr_swing_mv']:.1f} |")
    return [CHAIN_BEGIN, "", CHAIN_HEADER, "|" + "---|" * 5, *rows, "", CHAIN_END]


def main(spec_dir, readme):
    replace(readme, BEGIN, END, lines(spec_dir))
    replace(readme, CHAIN_BEGIN, CHAIN_END, chain_lines(spec_dir))
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) != 3:
            raise MeasurementError("usage: python3 -m betsinc.run_tables SPEC_DIR README")
        sys.exit(main(*sys.argv[1:]))
    except MeasurementError as error:
        print(f"run_tables: {error}", file=sys.stderr)
        sys.exit(1)
