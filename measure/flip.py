import os

import numpy as np

from correlation import (CHIPS, MeasureError, chip_ends, cpu_seconds, read_values, read_wrdata, run_post, sample,
                         signs)

CHIPS_RUN = 48
FIRST_MEASURED = 16
AMPLITUDE = 0.7


def flipped_input(chips, code_signs=None):
    # the code in even periods, its inverse in odd ones
    code_signs = signs() if code_signs is None else code_signs
    n = np.arange(chips)
    return code_signs[n % CHIPS] * np.where((n // CHIPS) % 2 == 0, 1, -1)


def ideal_flipped(a, chips):
    # y(n) = a sum_j s(j) x(n - 15 + j), which is a R(n - 15) for the periodic input; defined once the
    # array holds a full period, from chip 15
    code_signs = signs()
    x = flipped_input(chips, code_signs)
    y = np.full(chips, np.nan)
    for n in range(CHIPS - 1, chips):
        y[n] = a * np.dot(code_signs, x[n - (CHIPS - 1): n + 1])
    return y


def main(folder):
    timing = read_values(os.path.join(folder, "timing.txt"), ["t0", "tc", "fs", "first_write", "write_delay", "rt"])
    t0, tc, fs, rt = timing["t0"], timing["tc"], timing["fs"], timing["rt"]
    if abs(timing["first_write"] - t0 - timing["write_delay"]) > 1e-9:
        raise MeasureError(f"first write at {timing['first_write']:.4g} s, expected at {t0:.4g} s")

    time, (outp, outn, _, _) = read_wrdata(os.path.join(folder, "samples.txt"), 4)
    y = sample(time, outp - outn, chip_ends(t0, tc, CHIPS_RUN)) / rt
    a = AMPLITUDE * fs
    expected = ideal_flipped(a, CHIPS_RUN)
    peak = CHIPS * a
    measured = np.arange(FIRST_MEASURED, CHIPS_RUN)

    # the peak of the inverted period ends at chip 31, the next code period's at chip 47
    print(f"peak_inverted = {y[31] / -peak:.4f}")
    print(f"peak_code = {y[47] / peak:.4f}")
    print(f"after_inverted_pct = {100 * (y[32] - expected[32]) / peak:.4f}")
    print(f"lag_err_pct = {100 * np.max(np.abs(y[measured] - expected[measured])) / peak:.4f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    run_post("flip", main)
