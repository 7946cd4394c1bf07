# -----------------------------------------------------------------------------
# plot_chain.py        datasheet plot of a chain run's output
# -----------------------------------------------------------------------------
"""Plot OUT of a chain run with its samples and the fitted 1 MHz sine.

Usage: python3 -m betsinc.plot_chain RUN_FOLDER PNG
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from betsinc.chain_post import SETTLE, VECTORS
from betsinc.fit import fit_sine
from betsinc.sampling import falling_edges, locate_samples
from betsinc.waves import read_wrdata


def main(folder, png, vdd=1.8):
    waves = read_wrdata(Path(folder) / "chain.txt", VECTORS)
    fast_fall = falling_edges(waves.time, waves["fast"], vdd / 2)[0]
    samples = locate_samples(waves.time, waves["out"], waves["rda"], waves["rdb"], vdd)
    used = samples.select(samples.times >= fast_fall + SETTLE)
    fit = fit_sine(used)

    # fitted sine with each bank's own offset
    time = np.linspace(used.times[0], used.times[-1], 400)
    middle = (fit.offset_a + fit.offset_b) / 2
    sine = fit.amplitude * np.sin(2 * math.pi * 1e6 * time + fit.phase)

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(waves.time * 1e6, waves["out"] * 1e3, color="0.75", linewidth=0.6, label="OUT")
    for bank, marker in (("A", "o"), ("B", "s")):
        chosen = np.asarray(used.banks) == bank
        axis.plot(used.times[chosen] * 1e6, used.values[chosen] * 1e3, marker, markersize=4,
                  linestyle="none", label=f"bank {bank} samples")
    axis.plot(time * 1e6, (sine + middle) * 1e3, color="black", linewidth=1,
              label=f"fit, {fit.sndr_db:.1f} dB SNDR")
    axis.axvline(fast_fall * 1e6, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (mV)")
    axis.set_ylim(middle * 1e3 - 4 * fit.amplitude * 1e3, middle * 1e3 + 4 * fit.amplitude * 1e3)
    axis.legend(loc="lower left", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
