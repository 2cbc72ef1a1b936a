import os

import numpy as np

from correlation import (MeasureError, chip_ends, cpu_seconds, dynamic_range_db, fitted_slope, lag_error_pct,
                         peak_gain, peak_to_sidelobe_db, read_values, read_wrdata, run_post, sample)

CHIPS_RUN = 48
FIRST_MEASURED = 16
AMPLITUDE = 0.7


def main(folder):
    timing = read_values(os.path.join(folder, "timing.txt"), ["t0", "tc", "fs", "first_write", "write_delay", "rt"])
    t0, tc, fs, rt = timing["t0"], timing["tc"], timing["fs"], timing["rt"]
    expected = t0 + timing["write_delay"]
    if abs(timing["first_write"] - expected) > 1e-9:
        raise MeasureError(f"first write at {timing['first_write']:.4g} s, expected at {expected:.4g} s")
    if not 100 < rt < 1e6:
        raise MeasureError(f"transresistance {rt:.4g} Ohm is not a resistance")

    time, (outp, outn, sump, sumn) = read_wrdata(os.path.join(folder, "samples.txt"), 4)
    instants = chip_ends(t0, tc, CHIPS_RUN)
    v_od = sample(time, outp - outn, instants)
    i_d = sample(time, sump - sumn, instants)
    y = v_od / rt
    a = AMPLITUDE * fs

    print(f"psr_db = {peak_to_sidelobe_db(y, FIRST_MEASURED):.4f}")
    print(f"dr_db = {dynamic_range_db(y, a, FIRST_MEASURED):.4f}")
    print(f"peak_gain = {peak_gain(y, a, FIRST_MEASURED):.4f}")
    print(f"lag_err_pct = {lag_error_pct(y, a, FIRST_MEASURED):.4f}")
    print(f"rt_fit_ohm = {fitted_slope(i_d[FIRST_MEASURED:], v_od[FIRST_MEASURED:]):.2f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")
    np.savetxt(os.path.join(folder, "chips.txt"), np.column_stack([np.arange(CHIPS_RUN), y / a, i_d / a]),
               header="chip y/a i_d/a", fmt="%.6g")


if __name__ == "__main__":
    run_post("corr", main)
