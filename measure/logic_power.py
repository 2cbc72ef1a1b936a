import os

import numpy as np

from correlation import CHIPS, CODE, MeasureError, cpu_seconds, read_values, read_wrdata, run_post, sample

# every line settles within this share of a half clock after its edge
SETTLED = 0.9
CHECKED_CHIPS = 17


def expected_lines(chip, half, code=CODE):
    # wr, p and n of cell 0 in each half clock of a chip: a written cell is off the summing nodes until half
    # a clock after its write, and a steered cell's old line stays on for the first half clock
    age = chip % CHIPS
    sign = int(code[CHIPS - 1 - age])
    if age == 0:
        if half < 4:
            return 1, 0, 0
        if half == 4:
            return 0, 0, 0
        return 0, sign, 1 - sign
    if half == 0:
        old = int(code[CHIPS - age])
        return 0, sign | old, (1 - sign) | (1 - old)
    return 0, sign, 1 - sign


def check_lines(time, lines, t0, tc, supply):
    for chip in range(CHECKED_CHIPS):
        for half in range(8):
            instant = t0 + chip * tc + (half + SETTLED) * tc / 8
            for name, wave, level in zip(("wr0", "p0", "n0"), lines, expected_lines(chip, half)):
                value = sample(time, wave, [instant])[0] / supply
                if (level and value < 0.8) or (not level and value > 0.2):
                    raise MeasureError(f"{name} at {value:.2f} of the supply in chip {chip}, half clock {half}, "
                                       f"expected {'high' if level else 'low'}")


def main(folder):
    values = read_values(os.path.join(folder, "timing.txt"),
                         ["t0", "tc", "vddd", "write_1", "seq_mw", "standin_mw"])
    t0, tc = values["t0"], values["tc"]
    if not 0 <= values["write_1"] - t0 < SETTLED * tc / 8:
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
