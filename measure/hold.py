import os

import numpy as np

from correlation import MeasureError, cpu_seconds, read_values, read_wrdata, run_post, sample

CELLS = 16
CLEAR_CHIPS = 2
# the cells are steered for a chip after the clear before the first write, because the clear's release
# moves every cell at once, and the sequencer's first write after a clear reaches no valid output
START_CHIPS = 3
HOLD_CHIPS = 16
REFUSE_FS = 0.1


def staircase():
    # sixteen levels (-0.9 + 1.8 k/15) FS, taken so that the sign alternates
    levels = -0.9 + 1.8 * np.arange(CELLS) / 15
    order = []
    for k in range(CELLS // 2):
        order += [levels[k], levels[CELLS // 2 + k]]
    return np.array(order)


def passes():
    # a staircase, then full-scale steps from the opposite extreme with the bus there first, down for even
    # cells and up for odd ones, then the other way
    down = np.where(np.arange(CELLS) % 2 == 0, -0.9, 0.9)
    return [
        (staircase(), None),
        (down, -down),
        (-down, down),
        (down, -down),
    ]


def schedule(count=4, hold=HOLD_CHIPS):
    # a pass takes one chip more than the hold, so the last cell of a pass is read before its next write
    writes, reads = {}, {}
    for number, (levels, before) in enumerate(passes()[:count]):
        for cell in range(CELLS):
            chip = START_CHIPS + (hold + 1) * number + cell
            writes[chip] = (cell, levels[cell], None if before is None else before[cell])
            reads[chip + hold] = (cell, chip)
    return writes, reads


def chips(count=4, hold=HOLD_CHIPS):
    writes, reads = schedule(count, hold)
    return max(list(writes) + list(reads)) + 1


def resting_side(cell):
    return 1 if cell % 2 == 0 else -1


def held_errors(time, bus, sump, sumn, tc, fs, count=4, hold=HOLD_CHIPS):
    # a read cell stays on its own side through tick 0, makes the other side at half-tick 2 and breaks its
    # own at half-tick 3; the second sample comes just before half-tick 5, where the cell written in the read
    # chip rejoins, so each sample follows the last break by 5.75 ns at 40 Mchip/s
    half = tc / 8
    writes, reads = schedule(count, hold)
    written, held = [], []
    for read_chip, (cell, write_chip) in sorted(reads.items()):
        start = read_chip * tc
        own, other = sample(time, sump - sumn, [start + 2 * half - 0.5e-9, start + 5 * half - 0.5e-9])
        held.append(resting_side(cell) * (own - other) / 2)
        written.append(sample(time, bus, [write_chip * tc + 4 * half - 0.5e-9])[0])
    return np.array(written) / fs, np.array(held) / fs


def commanded(mid_scale, fs, count=4, hold=HOLD_CHIPS):
    # the input is (1 + level) FS, and the conveyor takes away the mid-scale current probed in the run
    writes, reads = schedule(count, hold)
    levels = np.array([writes[write_chip][1] for _, (_, write_chip) in sorted(reads.items())])
    return (1 + levels) - mid_scale / fs


def refuse_dead_writes(written, wanted):
    # a dead bus or conveyor gives w = h = 0, which would otherwise read as a perfect cell
    worst = int(np.argmax(np.abs(written - wanted)))
    if abs(written[worst] - wanted[worst]) > REFUSE_FS:
        raise MeasureError(f"read {worst}: written {written[worst]:.3f} FS against {wanted[worst]:.3f} FS commanded")


def main(folder):
    values = read_values(os.path.join(folder, "timing.txt"), ["tc", "fs", "passes", "hold"])
    count, hold = int(values["passes"]), int(values["hold"])
    if not 1 <= count <= len(passes()):
        raise MeasureError(f"{count} passes, where the schedule has 1 to {len(passes())}")
    if not CELLS <= hold <= 4 * CELLS:
        raise MeasureError(f"a hold of {hold} chips, where the schedule takes {CELLS} to {4 * CELLS}")
    time, (bus, sump, sumn, mid) = read_wrdata(os.path.join(folder, "samples.txt"), 4)
    written, held = held_errors(time, bus, sump, sumn, values["tc"], values["fs"], count, hold)
    # the bias sinks the mid-scale current out of the conveyor's ibmid port
    mid_scale = -float(np.mean(mid))
    refuse_dead_writes(written, commanded(mid_scale, values["fs"], count, hold))
    error = held - written
    gain, offset = np.polyfit(written, held, 1)
    residual = held - (offset + gain * written)
    print(f"err_pct = {100 * np.max(np.abs(error)):.4f}")
    print(f"err_staircase_pct = {100 * np.max(np.abs(error[:CELLS])):.4f}")
    if len(error) > CELLS:
        print(f"err_step_pct = {100 * np.max(np.abs(error[CELLS:])):.4f}")
    print(f"offset_pct = {100 * offset:.4f}")
    print(f"gain_err_pct = {100 * (gain - 1):.4f}")
    print(f"residual_pct = {100 * np.max(np.abs(residual)):.4f}")
    print(f"written_span = {np.ptp(written):.4f}")
    print(f"mid_scale_ua = {mid_scale * 1e6:.4f}")
    print(f"cpu_s = {cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    run_post("hold", main)
