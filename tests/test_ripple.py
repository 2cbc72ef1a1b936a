import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

from correlation import MeasureError, ideal  # noqa: E402
from ripple import disturbance_db  # noqa: E402

A = 7e-6


def test_disturbance_of_one_percent_reads_minus_40_db():
    y = ideal(A, 72)
    y[32:] += 0.01 * 16 * A * np.sin(np.arange(40) / 40 * 2 * math.pi)
    assert disturbance_db(y, 40) == pytest.approx(-40, abs=0.05)


@pytest.mark.parametrize("where", [33, 71])
def test_largest_disturbance_anywhere_in_the_period(where):
    y = ideal(A, 72)
    y[where] += 0.1 * 16 * A
    assert disturbance_db(y, 40) == pytest.approx(-20, abs=1e-6)


def test_the_clean_period_is_the_reference():
    y = ideal(A, 72)
    y[16:32] *= 1.01
    y[32:] *= 1.01
    y[40] += 0.001 * 16 * A
    assert disturbance_db(y, 40) == pytest.approx(20 * math.log10(0.001 / 1.01), abs=1e-3)


def test_fill_chips_are_not_counted():
    y = ideal(A, 72)
    y[5] += 16 * A
    y[50] += 0.001 * 16 * A
    assert disturbance_db(y, 40) == pytest.approx(-60, abs=1e-6)


def test_no_ripple_no_peak_or_short_run_fails():
    y = ideal(A, 72)
    with pytest.raises(MeasureError):
        disturbance_db(y, 40)
    with pytest.raises(MeasureError):
        disturbance_db(-y + 1e-9, 40)
    with pytest.raises(MeasureError):
        disturbance_db(y[:60], 40)
