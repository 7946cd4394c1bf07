# -----------------------------------------------------------------------------
# plot_response.py     datasheet plot of the IF response
# -----------------------------------------------------------------------------
"""Plot the model's IF response at each corner with the chain's gain points.

Usage: python3 -m betsinc.plot_response SIGNOFF_SPEC_FOLDER PNG
"""

import csv
import sys
from pathlib import Path

from betsinc import MeasurementError
from betsinc.datasheet_table import read_values

CHAIN_OFFSET_MHZ = 1.0


def read_response(path):
    """(offsets in MHz, gains in dB) from a model bench's response.csv."""
    offsets, gains = [], []
    with Path(path).open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["offset_hz", "gain_db"]:
            raise MeasurementError(f"{path}: columns {reader.fieldnames}")
        for line in reader:
            try:
                offsets.append(float(line["offset_hz"]) / 1e6)
                gains.append(float(line["gain_db"]))
            except ValueError:
                raise MeasurementError(f"{path}: unread line {line}") from None
    if len(offsets) < 2:
        raise MeasurementError(f"{path}: {len(offsets)} points")
    return offsets, gains


def main(folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    responses = sorted((folder / "model").glob("*/response.csv"))
    if not responses:
        raise MeasurementError(f"{folder}/model: no response.csv")
    chain = read_values(folder / "values.csv").get("gain", [])

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for path in responses:
        offsets, gains = read_response(path)
        axis.semilogx(offsets, gains, linewidth=1, label=f"model, {path.parent.name}")
    for where, value in chain:
        axis.semilogx([CHAIN_OFFSET_MHZ], [value], "o", markersize=4,
                      label=f"chain on transistors, {where}")
    axis.set_xlabel("IF offset from LO (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except MeasurementError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        sys.exit(1)
