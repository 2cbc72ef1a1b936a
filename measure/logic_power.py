import os

import numpy as np

from correlation import CHIPS, CODE, MeasureError, cpu_seconds, read_values, read_wrdata, run_post, sample

# a write starts within this of its clock edge, through the clock root, a clock gate, a register and the
# line's logic
EDGE_TOLERANCE = 2e-9
CHECKED_CHIPS = 6


def expected_lines(chip, tick, code=CODE):
    # wr, p and n of cell 0 three quarters into a tick, after every make and break of that tick
    age = chip % CHIPS
    if age == 0 and tick < 2:
        return 1, 0, 0
    sign = int(code[CHIPS - 1 - age])
    return 0, sign, 1 - sign


def check_lines(time, lines, t0, tc, supply):
    for chip in range(CHECKED_CHIPS):
        for tick in range(4):
            instant = t0 + chip * tc + (tick + 0.75) * tc / 4
            for name, wave, level in zip(("wr0", "p0", "n0"), lines, expected_lines(chip, tick)):
                value = sample(time, wave, [instant])[0] / supply
                if (level and value < 0.8) or (not level and value > 0.2):
                    raise MeasureError(f"{name} at {value:.2f} of the supply in chip {chip}, tick {tick}, "
                                       f"expected {'high' if level else 'low'}")


def main(folder):
    values = read_values(os.path.join(folder, "timing.txt"),
                         ["t0", "tc", "vddd", "write_1", "seq_mw", "standin_mw"])
    t0, tc = values["t0"], values["tc"]
    if not 0 <= values["write_1"] - t0 < EDGE_TOLERANCE:
        raise MeasureError(f"first write at {values['write_1']:.4g} s, expected at {t0:.4g} s")
    time, lines = read_wrdata(os.path.join(folder, "lines.txt"), 3)
    check_lines(time, lines, t0, tc, values["vddd"])
    if not (values["seq_mw"] > 0 and values["standin_mw"] > 0):
        raise MeasureError("a supply delivers no power")

    print(f"seq_mw = {values['seq_mw']:.4f}")
    print(f"standin_mw = {values['standin_mw']:.4f}")
    print(f"standin_ratio = {values['standin_mw'] / values['seq_mw']:.4f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    run_post("logic_power", main)
