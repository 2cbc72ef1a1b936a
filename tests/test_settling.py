import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

from correlation import MeasureError  # noqa: E402
from settling import settle_time  # noqa: E402

TIME = np.linspace(0, 10e-6, 10001)


def test_exponential_settles_at_three_time_constants():
    values = 10e-6 * (1 - np.exp(-TIME / 1e-6))
    settled, final = settle_time(TIME, values, 0, 10e-6, relative=0.05)
    assert final == pytest.approx(10e-6, rel=1e-3)
    assert settled == pytest.approx(1e-6 * np.log(1 / 0.05), rel=0.01)


def test_late_glitch_counts():
    values = np.full(TIME.shape, 1.0)
    values[(TIME > 4e-6) & (TIME < 4.1e-6)] = 2.0
    settled, _ = settle_time(TIME, values, 0, 10e-6, relative=0.05)
    assert settled == pytest.approx(4.1e-6, abs=2e-8)


def test_absolute_band_and_start_offset():
    values = 0.4 + 0.01 * np.exp(-(TIME - 2e-6).clip(0) / 0.5e-6)
    settled, _ = settle_time(TIME, values, 2e-6, 10e-6, absolute=2e-3)
    assert settled == pytest.approx(0.5e-6 * np.log(5), rel=0.02)


def test_bad_calls_fail():
    with pytest.raises(MeasureError):
        settle_time(TIME, TIME, 0, 20e-6, relative=0.05)
    with pytest.raises(MeasureError):
        settle_time(TIME, TIME, 0, 5e-6)
