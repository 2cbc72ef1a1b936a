import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

import logic_power  # noqa: E402
from correlation import MeasureError  # noqa: E402

T0 = 87.5e-9
TC = 25e-9
SUPPLY = 1.2


def test_cell_zero_through_a_code_period():
    # chip 0 is the write; afterwards cell 0 takes the code from its last chip backwards, and a changed sign
    # keeps the old line on for the first half clock
    assert logic_power.expected_lines(16, 0) == (1, 0, 0)
    assert logic_power.expected_lines(16, 3) == (1, 0, 0)
    assert logic_power.expected_lines(16, 4) == (0, 0, 0)
    assert logic_power.expected_lines(16, 5) == (0, 1, 0)
    assert logic_power.expected_lines(17, 0) == (0, 1, 1)
    assert logic_power.expected_lines(17, 1) == (0, 0, 1)
    assert logic_power.expected_lines(20, 0) == (0, 1, 0)
    assert logic_power.expected_lines(20, 7) == (0, 1, 0)
    assert logic_power.expected_lines(31, 1) == (0, 0, 1)


def waves(delay=0.0, swap=False):
    # lines of cell 0 stepped at every half clock from the expected levels, each step late by delay
    time = np.arange(0, T0 + 18 * TC, TC / 80)
    lines = np.zeros((3, time.size))
    for index, t in enumerate(time):
        chip, rest = divmod(t - T0 - delay, TC)
        if chip < 0:
            continue
        lines[:, index] = logic_power.expected_lines(int(chip), int(rest // (TC / 8)))
    if swap:
        lines = lines[[0, 2, 1]]
    return time, list(SUPPLY * lines)


def test_expected_lines_pass():
    time, lines = waves()
    logic_power.check_lines(time, lines, T0, TC, SUPPLY)


def test_lines_late_by_half_a_half_clock_pass():
    time, lines = waves(delay=TC / 16)
    logic_power.check_lines(time, lines, T0, TC, SUPPLY)


def test_swapped_lines_fail():
    time, lines = waves(swap=True)
    with pytest.raises(MeasureError):
        logic_power.check_lines(time, lines, T0, TC, SUPPLY)


def test_lines_a_half_clock_late_fail():
    time, lines = waves(delay=TC / 8)
    with pytest.raises(MeasureError):
        logic_power.check_lines(time, lines, T0, TC, SUPPLY)


def write_run(folder, **changes):
    values = {"t0": T0, "tc": TC, "vddd": SUPPLY, "write_1": T0 + 0.3e-9, "seq_mw": 0.125, "standin_mw": 0.1375}
    values.update(changes)
    (folder / "timing.txt").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
    time, lines = waves()
    np.savetxt(folder / "lines.txt", np.column_stack([c for line in lines for c in (time, line)]))
    (folder / "run.log").write_text("Total analysis time (seconds) = 88.5\n")


def test_ratio_of_the_stand_in_to_the_sequencer(tmp_path, capsys):
    write_run(tmp_path)
    logic_power.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["standin_ratio"]) == pytest.approx(1.1)
    assert float(printed["seq_mw"]) == pytest.approx(0.125)
    assert float(printed["cpu_s"]) == pytest.approx(88.5)


@pytest.mark.parametrize("changes", [{"write_1": T0 + TC / 8}, {"write_1": T0 - 0.1e-9}, {"seq_mw": 0.0}])
def test_late_or_early_write_or_dead_supply_fail(tmp_path, changes):
    write_run(tmp_path, **changes)
    with pytest.raises(MeasureError):
        logic_power.main(str(tmp_path))


def test_missing_or_garbled_timing_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "timing.txt").write_text("t0 = 1e-9\ntc = garbled\n")
    with pytest.raises(MeasureError):
        logic_power.main(str(tmp_path))
    (tmp_path / "timing.txt").unlink()
    with pytest.raises(MeasureError):
        logic_power.main(str(tmp_path))
