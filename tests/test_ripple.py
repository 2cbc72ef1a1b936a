import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))

from correlation import MeasureError, ideal  # noqa: E402
from ripple import RIPPLE_FIRST, disturbance_db  # noqa: E402

A = 7e-6


CHIPS = RIPPLE_FIRST + 40


def test_window_starts_once_every_cell_is_written_under_ripple():
    assert RIPPLE_FIRST == 48


def test_disturbance_of_one_percent_reads_minus_40_db():
    y = ideal(A, CHIPS)
    y[32:] += 0.01 * 16 * A * np.sin(np.arange(CHIPS - 32) / 40 * 2 * math.pi)
    assert disturbance_db(y, 40) == pytest.approx(-40, abs=0.05)


@pytest.mark.parametrize("where", [RIPPLE_FIRST + 1, CHIPS - 1])
def test_largest_disturbance_anywhere_in_the_period(where):
    y = ideal(A, CHIPS)
    y[where] += 0.1 * 16 * A
    assert disturbance_db(y, 40) == pytest.approx(-20, abs=1e-6)


def test_the_clean_period_is_the_reference():
    y = ideal(A, CHIPS)
    y[16:32] *= 1.01
    y[32:] *= 1.01
    y[RIPPLE_FIRST + 8] += 0.001 * 16 * A
    assert disturbance_db(y, 40) == pytest.approx(20 * math.log10(0.001 / 1.01), abs=1e-3)


def test_fill_chips_and_cells_written_before_the_ripple_are_not_counted():
    y = ideal(A, CHIPS)
    y[5] += 16 * A
    y[40] += 0.5 * 16 * A
    y[RIPPLE_FIRST + 2] += 0.001 * 16 * A
    assert disturbance_db(y, 40) == pytest.approx(-60, abs=1e-6)


def test_no_ripple_no_peak_or_short_run_fails():
    y = ideal(A, CHIPS)
    with pytest.raises(MeasureError):
        disturbance_db(y, 40)
    with pytest.raises(MeasureError):
        disturbance_db(-y + 1e-9, 40)
    with pytest.raises(MeasureError):
        disturbance_db(y[:CHIPS - 1], 40)
