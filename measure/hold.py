import os

import numpy as np

from correlation import read_values, read_wrdata, run_post, sample

CELLS = 16
START_CHIPS = 2
PASS_CHIPS = CELLS + 1


def staircase():
    # sixteen levels (-0.9 + 1.8 k/15) FS, taken so that the sign alternates
    levels = -0.9 + 1.8 * np.arange(CELLS) / 15
    order = []
    for k in range(CELLS // 2):
        order += [levels[k], levels[CELLS // 2 + k]]
    return np.array(order)


def passes():
    # a staircase, then full-scale steps from the opposite extreme with the bus there first
    return [
        (staircase(), None),
        (np.full(CELLS, -0.9), 0.9),
        (np.full(CELLS, 0.9), -0.9),
        (np.full(CELLS, -0.9), 0.9),
    ]


def schedule():
    writes, reads = {}, {}
    for number, (levels, before) in enumerate(passes()):
        for cell in range(CELLS):
            chip = START_CHIPS + PASS_CHIPS * number + cell
            writes[chip] = (cell, levels[cell], before)
            reads[chip + CELLS] = (cell, chip)
    return writes, reads


def chips():
    writes, reads = schedule()
    return max(list(writes) + list(reads)) + 1


def held_errors(time, bus, sump, sumn, tc, fs):
    tick = tc / 4
    writes, reads = schedule()
    written, held = [], []
    for read_chip, (cell, write_chip) in sorted(reads.items()):
        start = read_chip * tc
        one_way, other_way = sample(time, sump - sumn, [start + 3 * tick - 0.5e-9, start + 4 * tick - 0.5e-9])
        held.append((one_way - other_way) / 2)
        written.append(sample(time, bus, [write_chip * tc + 2 * tick - 0.5e-9])[0])
    return np.array(written) / fs, np.array(held) / fs


def main(folder):
    values = read_values(os.path.join(folder, "timing.txt"), ["tc", "fs"])
    time, (bus, sump, sumn) = read_wrdata(os.path.join(folder, "samples.txt"), 3)
    written, held = held_errors(time, bus, sump, sumn, values["tc"], values["fs"])
    error = held - written
    gain, offset = np.polyfit(written, held, 1)
    print(f"err_pct = {100 * np.max(np.abs(error)):.4f}")
    print(f"err_staircase_pct = {100 * np.max(np.abs(error[:CELLS])):.4f}")
    print(f"err_step_pct = {100 * np.max(np.abs(error[CELLS:])):.4f}")
    print(f"offset_pct = {100 * offset:.4f}")
    print(f"gain_err_pct = {100 * (gain - 1):.4f}")
    print(f"written_span = {np.ptp(written):.4f}")


if __name__ == "__main__":
    run_post("hold", main)
