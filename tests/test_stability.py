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


def test_phase_through_180_above_unity_gain_fails():
    # the phase climbs to +220 degrees while the gain is still far above one
    lead = np.exp(1j * np.radians(np.clip(np.log10(FREQUENCY / 1e3) * 60, 0, 220)))
    loop = 1e9 / FREQUENCY * lead
    assert phase_margin_deg(FREQUENCY, loop) <= 0


def test_phase_through_180_at_a_gain_of_1000_fails():
    # three poles at 10 kHz and two zeros at 1 MHz: -180 degrees near 17 kHz at a gain of about 1e8,
    # then a single crossing at 1 GHz with about 90 degrees
    s = 1j * FREQUENCY
    loop = 1e9 / (1 + s / 1e4) ** 3 * (1 + s / 1e6) ** 2
    assert phase_margin_deg(FREQUENCY, loop) <= 0


def test_least_margin_over_every_crossing():
    # a dominant pole crossing at 10 MHz with 90 degrees, then a resonance at 30 MHz (Q of 20) that takes
    # the gain back above one; the last of three crossings comes after the resonance's phase turn
    s = 1j * FREQUENCY
    loop = 1e3 / (1 + s / 1e4) / (1 + s / (20 * 3e7) + (s / 3e7) ** 2)
    above = np.abs(loop) > 1
    assert np.count_nonzero(above[:-1] != above[1:]) == 3
    assert phase_margin_deg(FREQUENCY, loop) < -45


@pytest.mark.parametrize("order", [(1e4, 2e7), (2e7, 1e4)])
def test_two_pole_margin_in_both_orders(order):
    assert phase_margin_deg(FREQUENCY, two_poles(1000, *order)) == pytest.approx(
        phase_margin_deg(FREQUENCY, two_poles(1000, 1e4, 2e7)), abs=1e-9)


def test_positive_feedback_fails():
    loop = -1000 / (1 + 1j * FREQUENCY / 1e4)
    assert phase_margin_deg(FREQUENCY, loop) <= 0


def test_loop_that_never_falls_below_one_fails():
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQUENCY, np.full(FREQUENCY.shape, 10 + 0j))


def test_loop_below_one_everywhere_has_no_crossing():
    from stability import NO_CROSSING
    assert phase_margin_deg(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e4)) == NO_CROSSING
    assert phase_margin_deg(FREQUENCY, -0.9 / (1 + 1j * FREQUENCY / 1e4) ** 3) == NO_CROSSING


def test_gain_that_rises_through_one_fails():
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQUENCY, 0.5 * (1 + 1j * FREQUENCY / 1e6))


def test_garbled_loop_fails():
    loop = 1000 / (1 + 1j * FREQUENCY / 1e4)
    loop[5] = np.nan
    with pytest.raises(MeasureError):
        phase_margin_deg(FREQUENCY, loop)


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
