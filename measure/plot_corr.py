import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from correlation import ideal, peak_to_sidelobe_db  # noqa: E402

FUNCTION_DB = 10


def main(folder, path):
    source = os.path.join(folder, "chips.txt")
    if not os.path.isfile(source):
        sys.exit(f"plot: {source} is missing; run the correlation testbench first")
    chip, y, _ = np.loadtxt(source, unpack=True)
    ratio = peak_to_sidelobe_db(y, 16)
    if ratio < FUNCTION_DB:
        sys.exit(f"plot: the channel does not correlate, its peak stands {ratio:.1f} dB over the largest sidelobe")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.bar(chip, ideal(1.0, len(chip)), color="0.85", label="ideal correlation")
    axes.plot(chip, y, "o-", color="tab:blue", markersize=3, label="channel output y/a")
    axes.axvspan(-0.5, 15.5, color="0.95", zorder=0)
    axes.set_xlabel("chip")
    axes.set_ylabel("correlation / a")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
