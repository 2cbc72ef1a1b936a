import numpy as np
import pytest

from correlation import CHIPS
from flip import flipped_input, ideal_flipped


def test_input_flips_every_period():
    x = flipped_input(3 * CHIPS)
    assert np.array_equal(x[CHIPS:2 * CHIPS], -x[:CHIPS])
    assert np.array_equal(x[2 * CHIPS:], x[:CHIPS])


def test_peaks_follow_the_polarity():
    y = ideal_flipped(1.0, 3 * CHIPS)
    assert y[CHIPS - 1] == pytest.approx(CHIPS)
    assert y[2 * CHIPS - 1] == pytest.approx(-CHIPS)
    assert y[3 * CHIPS - 1] == pytest.approx(CHIPS)


def test_undefined_before_the_array_is_full():
    y = ideal_flipped(1.0, 2 * CHIPS)
    assert np.all(np.isnan(y[:CHIPS - 1]))

