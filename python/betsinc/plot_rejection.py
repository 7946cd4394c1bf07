# -----------------------------------------------------------------------------
# plot_rejection.py    datasheet plot of the first-notch rejection
# -----------------------------------------------------------------------------
"""Plot each bank's rejection before and after trim from signoff's values.

Usage: python3 -m betsinc.plot_rejection VALUES_CSV PNG
"""

import re
import sys

from betsinc import MeasurementError
from betsinc.datasheet_table import read_values

ROWS = {
    "rejection_a":             ("A", "after"),
    "rejection_b":             ("B", "after"),
    "rejection_a_before_trim": ("A", "before"),
    "rejection_b_before_trim": ("B", "before"),
}
CORNERS = ("tt", "ss_cold", "ff_hot")
WHERE   = re.compile(r"^(\w+) sample (\d+)$")
LIMIT_DB   = -50.0
STRETCH_DB = -58.0


def read_rejection(path):
    """{(bank, when, corner, sample): dB} from a values.csv file."""
    figures = {}
    for row, places in read_values(path).items():
        if row not in ROWS:
            continue
        bank, when = ROWS[row]
        for where, value in places:
            match = WHERE.match(where)
            if not match:
                raise MeasurementError(f"{path}: unread place {where!r} of {row}")
            figures[(bank, when, match.group(1), int(match.group(2)))] = value
    if not any(when == "after" for _, when, _, _ in figures):
        raise MeasurementError(f"{path}: no rejection after trim")
    return figures


def main(values, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = read_rejection(values)
    places = sorted({(corner, sample) for _, _, corner, sample in figures},
                    key=lambda place: (CORNERS.index(place[0]) if place[0] in CORNERS else 9, place[1]))
    positions = range(len(places))

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    styles = {("A", "after"): ("o", "C0"), ("B", "after"): ("s", "C1"),
              ("A", "before"): ("o", "none"), ("B", "before"): ("s", "none")}
    for (bank, when), (marker, face) in styles.items():
        points = [(index, figures[(bank, when, *place)]) for index, place in enumerate(places)
                  if (bank, when, *place) in figures]
        if not points:
            continue
        edge = "C0" if bank == "A" else "C1"
        axis.plot([p[0] + (-0.1 if bank == "A" else 0.1) for p in points], [p[1] for p in points],
                  marker, markerfacecolor=face, markeredgecolor=edge, linestyle="none",
                  label=f"bank {bank}, {when} trim")
    axis.axhline(LIMIT_DB, color="black", linewidth=0.8)
    axis.axhline(STRETCH_DB, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xticks(list(positions))
    axis.set_xticklabels([f"{corner}\n{sample}" for corner, sample in places], fontsize=7)
    axis.set_ylabel("rejection at LO + 6.78 MHz (dB)")
    axis.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except MeasurementError as error:
        print(f"plot_rejection: {error}", file=sys.stderr)
        sys.exit(1)
