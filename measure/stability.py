import os

import numpy as np

from correlation import MeasureError


def read_loop(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})")
    if data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns, got {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_margin_deg(frequency, loop_gain):
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, which is not negative feedback")
    span = np.log(magnitude[k - 1]) - np.log(magnitude[k])
    share = np.log(magnitude[k - 1]) / span
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    # an unwrapped phase can pass +180 on its way round; the margin is the same angle taken within a turn
    return float((180 + crossing + 180) % 360 - 180)
