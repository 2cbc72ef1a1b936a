import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

from correlation import MeasureError  # noqa: E402
from stability import phase_margin_deg, read_loop  # noqa: E402

FREQUENCY = np.logspace(3, 10, 141)


def two_poles(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop_margin():
    gain, first, second = 1000, 1e4, 2e7
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(gain / ((1 + 1j * middle / first) * (1 + 1j * middle / second))) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))
    assert 60 < expected < 70
    assert phase_margin_deg(FREQUENCY, two_poles(gain, first, second)) == pytest.approx(expected, abs=1)


def test_single_pole_loop_margin_is_ninety():
    loop = 1000 / (1 + 1j * FREQUENCY / 1e4)
    assert phase_margin_deg(FREQUENCY, loop) == pytest.approx(90, abs=0.5)


def test_margin_stays_within_one_turn():
    # a loop whose phase climbs to +220 degrees at crossover has the margin of -140 degrees
    lead = np.exp(1j * np.radians(np.clip(np.log10(FREQUENCY / 1e3) * 60, 0, 220)))
    loop = 1e9 / FREQUENCY * lead
    assert phase_margin_deg(FREQUENCY, loop) == pytest.approx(40, abs=2)


def test_positive_feedback_fails():
    loop = -1000 / (1 + 1j * FREQUENCY / 1e4)
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQUENCY, loop)


def test_loop_without_crossover_fails():
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e4))
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j))


def test_reader(tmp_path):
    path = tmp_path / "loop.txt"
    rows = "\n".join(f"{f} {100.0} {0.0}" for f in FREQUENCY[:20])
    path.write_text("frequency t_re t_im\n" + rows + "\n")
    frequency, loop = read_loop(str(path))
    assert loop[0] == 100
    path.write_text("frequency t_re t_im\n1 2\n")
    with pytest.raises(MeasureError):
        read_loop(str(path))
    with pytest.raises(MeasureError):
        read_loop(str(tmp_path / "none.txt"))
