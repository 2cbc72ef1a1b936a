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
    clean = ideal(A, 56)
    rippled = clean + 0.01 * 16 * A * np.sin(np.arange(56) / 40 * 2 * math.pi)
    assert disturbance_db(rippled, clean, 16, 40) == pytest.approx(-40, abs=0.05)


@pytest.mark.parametrize("where", [17, 55])
def test_largest_disturbance_anywhere_in_the_period(where):
    clean = ideal(A, 56)
    rippled = clean.copy()
    rippled[where] += 0.1 * 16 * A
    assert disturbance_db(rippled, clean, 16, 40) == pytest.approx(-20, abs=1e-6)


def test_disturbance_outside_the_period_is_not_counted():
    clean = ideal(A, 56)
    rippled = clean.copy()
    rippled[5] += 16 * A
    rippled[20] += 0.001 * 16 * A
    assert disturbance_db(rippled, clean, 16, 40) == pytest.approx(-60, abs=1e-6)


def test_identical_runs_and_missing_peaks_fail():
    clean = ideal(A, 56)
    with pytest.raises(MeasureError):
        disturbance_db(clean, clean, 16, 40)
    with pytest.raises(MeasureError):
        disturbance_db(clean + 1e-9, -clean, 16, 40)
    with pytest.raises(MeasureError):
        disturbance_db(clean[:30], clean[:30], 16, 40)
