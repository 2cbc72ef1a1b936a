import math
import os

import numpy as np

from correlation import CHIPS, MeasureError, chip_ends, cpu_seconds, peaks, read_values, read_wrdata, run_post, sample

CLEAN_FIRST = 16
RIPPLE_START = 32
RIPPLE_FIRST = RIPPLE_START + CHIPS


def disturbance_db(y, ripple_chips, clean_first=CLEAN_FIRST, ripple_first=RIPPLE_FIRST):
    # the clean period repeats every code period, so it stands for the run without ripple
    if len(y) < ripple_first + ripple_chips:
        raise MeasureError("fewer chips than one ripple period")
    clean = np.asarray(y[clean_first:clean_first + CHIPS])
    smallest = float(np.min(peaks(clean, 0)))
    if smallest <= 0:
        raise MeasureError("the clean code period shows no peak")
    chips = np.arange(ripple_first, ripple_first + ripple_chips)
    reference = clean[(chips - clean_first) % CHIPS]
    largest = float(np.max(np.abs(np.asarray(y)[chips] - reference)))
    if largest == 0:
        raise MeasureError("no difference at all, so the ripple never reached the channel")
    return 20 * math.log10(largest / smallest)


def main(folder):
    values = read_values(os.path.join(folder, "timing.txt"), ["t0", "tc", "fs", "first_write", "rt", "ripple_chips"])
    if abs(values["first_write"] - values["t0"]) > 1e-9:
        raise MeasureError(f"first write at {values['first_write']:.4g} s, expected at {values['t0']:.4g} s")
    time, (outp, outn) = read_wrdata(os.path.join(folder, "samples.txt"), 2)
    ripple_chips = int(values["ripple_chips"])
    instants = chip_ends(values["t0"], values["tc"], RIPPLE_FIRST + ripple_chips)
    y = sample(time, outp - outn, instants) / values["rt"]
    print(f"disturb_db = {disturbance_db(y, ripple_chips):.3f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    run_post("ripple", main)
