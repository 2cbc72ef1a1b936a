import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

import hold  # noqa: E402
from correlation import MeasureError  # noqa: E402

TC = 25e-9
FS = 10e-6


def traces(held_of):
    # bus current at the end of every write, and a sump - sumn difference that moves by 2 h when the read
    # cell leaves its own side (sump for even cells) for half-ticks 2 to 4 of its read chip
    writes, reads = hold.schedule()
    step = TC / 200
    time = np.arange(0, hold.chips() * TC + step, step)
    bus = np.zeros_like(time)
    difference = np.full_like(time, 3e-6)
    for chip, (cell, level, _) in writes.items():
        window = (time >= chip * TC) & (time < chip * TC + TC / 2)
        bus[window] = level * FS
    for chip, (cell, write_chip) in reads.items():
        level = writes[write_chip][1]
        h = held_of(level) * FS * (1 if cell % 2 == 0 else -1)
        own = (time >= chip * TC) & (time < chip * TC + TC / 4)
        other = (time >= chip * TC + TC / 4) & (time < chip * TC + 5 * TC / 8)
        difference[own] += h
        difference[other] -= h
    return time, bus, difference / 2, -difference / 2


def error_pct(held_of):
    time, bus, sump, sumn = traces(held_of)
    written, held = hold.held_errors(time, bus, sump, sumn, TC, FS)
    return 100 * np.max(np.abs(held - written))


def test_perfect_cell_reads_zero():
    assert error_pct(lambda w: w) == pytest.approx(0, abs=1e-9)


def test_inverted_cell_reads_180_percent():
    assert error_pct(lambda w: -w) == pytest.approx(180, abs=1e-6)


def test_gain_error_of_two_percent_reads_1_8_percent():
    assert error_pct(lambda w: 1.02 * w) == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("bad", [0.9, -0.9])
def test_worst_cell_in_either_sign(bad):
    assert error_pct(lambda w: w + 0.03 if w == bad else w) == pytest.approx(3, abs=1e-6)


def test_staircase_alternates_and_spans_the_range():
    levels = hold.staircase()
    assert sorted(levels) == pytest.approx(list(-0.9 + 1.8 * np.arange(16) / 15))
    assert all(a * b < 0 for a, b in zip(levels[:-1], levels[1:]))


def test_every_cell_steps_from_the_opposite_extreme():
    writes, reads = hold.schedule()
    steps = [(level, before) for _, level, before in writes.values() if before is not None]
    assert len(steps) == 48
    assert all(before == -level and abs(level) == 0.9 for level, before in steps)
    assert len(reads) == 64
    assert all(chip - write_chip == 16 for chip, (_, write_chip) in reads.items())


def test_written_levels_match_their_commands():
    time, bus, sump, sumn = traces(lambda w: w)
    written, _ = hold.held_errors(time, bus, sump, sumn, TC, FS)
    hold.refuse_dead_writes(written, hold.commanded(FS, FS))


def test_dead_bus_is_refused():
    time, bus, sump, sumn = traces(lambda w: 0 * w)
    written, held = hold.held_errors(time, 0 * bus, sump, sumn, TC, FS)
    assert np.max(np.abs(held - written)) == 0
    with pytest.raises(MeasureError):
        hold.refuse_dead_writes(written, hold.commanded(FS, FS))


@pytest.mark.parametrize("mid_scale", [0.85 * FS, 1.15 * FS])
def test_mid_scale_spread_is_not_refused(mid_scale):
    # the conveyor takes away the mid-scale current it has, so the bus follows it
    time, bus, sump, sumn = traces(lambda w: w)
    written, _ = hold.held_errors(time, bus + (FS - mid_scale), sump, sumn, TC, FS)
    hold.refuse_dead_writes(written, hold.commanded(mid_scale, FS))
    with pytest.raises(MeasureError):
        hold.refuse_dead_writes(written, hold.commanded(FS, FS))


def test_garbled_samples_fail(tmp_path):
    (tmp_path / "timing.txt").write_text("tc = 2.5E-08\nfs = 1E-05\n")
    (tmp_path / "samples.txt").write_text("0 1 0 2 0 3 0 4\n")
    with pytest.raises(MeasureError):
        hold.main(str(tmp_path))
    (tmp_path / "samples.txt").unlink()
    with pytest.raises(MeasureError):
        hold.main(str(tmp_path))


@pytest.mark.parametrize("length", [16, 32])
def test_no_cell_is_rewritten_before_its_read(length):
    writes, reads = hold.schedule(4, length)
    for read_chip, (cell, write_chip) in reads.items():
        assert read_chip - write_chip == length
        between = [chip for chip, (other, _, _) in writes.items() if other == cell and write_chip < chip <= read_chip]
        assert not between


def test_hold_length_outside_the_schedule_fails(tmp_path):
    (tmp_path / "timing.txt").write_text("tc = 2.5E-08\nfs = 1E-05\npasses = 2\nhold = 8\n")
    (tmp_path / "samples.txt").write_text("0 1 0 2 0 3 0 4\n")
    with pytest.raises(MeasureError, match="hold of 8 chips"):
        hold.main(str(tmp_path))


def test_two_passes_step_every_cell_once_each_way_in_turn():
    writes, _ = hold.schedule(2)
    steps = {cell: (level, before) for cell, level, before in writes.values() if before is not None}
    assert sorted(steps) == list(range(16))
    assert all(level == pytest.approx(0.9 if cell % 2 else -0.9) for cell, (level, _) in steps.items())
