import os

import numpy as np

from correlation import MeasureError


NO_CROSSING = 180.0


def tian(voltage_ratio, current_ratio):
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_tian(folder, loop):
    frequency, voltage_ratio = read_loop(os.path.join(folder, f"voltage_{loop}.txt"))
    other, current_ratio = read_loop(os.path.join(folder, f"current_{loop}.txt"))
    if other.shape != frequency.shape or np.any(other != frequency):
        raise MeasureError(f"{loop}: the two injections were run at different frequencies")
    return frequency, tian(voltage_ratio, current_ratio)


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
    # the least margin over every unity-gain crossing; a phase that reaches 180 degrees either way
    # while the gain is above one fails the loop, reported as a margin of at most zero
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)) or magnitude.size < 2:
        raise MeasureError("no loop gain to read")
    if np.all(magnitude < 1):
        # the loop gain never reaches one, so its locus cannot reach -1: no crossing, no oscillation
        return NO_CROSSING
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency but above it later")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0] + 1
    if crossings.size == 0:
        raise MeasureError("loop gain never falls below one")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        # positive feedback with a gain above one at the lowest frequency: the operating point is unstable
        return 0.0

    margins = []
    for k in crossings:
        span = np.log(magnitude[k - 1]) - np.log(magnitude[k])
        share = np.log(magnitude[k - 1]) / span
        crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
        margins.append((180 + crossing + 180) % 360 - 180)
    margin = float(min(margins))

    if np.any(np.abs(phase[above]) >= 180):
        margin = min(margin, 0.0)
    return margin
