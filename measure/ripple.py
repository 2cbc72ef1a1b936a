import math
import os
import sys

import numpy as np

from correlation import CHIPS, MeasureError, chip_ends, peaks, read_values, read_wrdata, sample

FIRST_MEASURED = 16


def disturbance_db(y_ripple, y_clean, first, ripple_chips):
    window = slice(first, first + ripple_chips)
    if len(y_ripple[window]) < ripple_chips:
        raise MeasureError("fewer chips than one ripple period")
    smallest = float(np.min(peaks(y_clean, first)))
    if smallest <= 0:
        raise MeasureError("the channel without ripple shows no peak")
    largest = float(np.max(np.abs(y_ripple[window] - y_clean[window])))
    if largest == 0:
        raise MeasureError("the two runs are identical, so the ripple never reached the channel")
    return 20 * math.log10(largest / smallest)


def main(folder):
    values = read_values(os.path.join(folder, "timing.txt"),
                         ["t0", "tc", "fs", "first_write", "rt", "ripple_chips", "measured_chips"])
    if abs(values["first_write"] - values["t0"]) > 1e-9:
        raise MeasureError(f"first write at {values['first_write']:.4g} s, expected at {values['t0']:.4g} s")
    time, (outp_r, outn_r, outp_c, outn_c) = read_wrdata(os.path.join(folder, "samples.txt"), 4)
    total = FIRST_MEASURED + int(values["measured_chips"])
    instants = chip_ends(values["t0"], values["tc"], total)
    y_ripple = sample(time, outp_r - outn_r, instants) / values["rt"]
    y_clean = sample(time, outp_c - outn_c, instants) / values["rt"]
    print(f"disturb_db = {disturbance_db(y_ripple, y_clean, FIRST_MEASURED, int(values['ripple_chips'])):.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
