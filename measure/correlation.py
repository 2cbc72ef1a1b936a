import math
import os
import re
import sys

import numpy as np

CODE = "0000111101011001"
CHIPS = len(CODE)


class MeasureError(Exception):
    pass


def signs(code=CODE):
    return np.array([1 if c == "1" else -1 for c in code])


def autocorrelation(code=CODE):
    s = signs(code)
    return np.array([int(np.dot(s, np.roll(s, -k))) for k in range(len(s))])


def read_wrdata(path, columns):
    # wrdata writes a time column before every vector
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})")
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns and several rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def read_values(path, names):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, _, text = line.partition("=")
            try:
                values[name.strip()] = float(text)
            except ValueError:
                raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sample instant outside the simulated time")
    return np.interp(instants, time, values)


def chip_ends(t0, tc, chips, before=0.5e-9):
    return t0 + (np.arange(chips) + 1) * tc - before


def fitted_slope(current, voltage):
    current = np.asarray(current, dtype=float)
    if np.ptp(current) == 0:
        raise MeasureError("no spread in the current, so no slope")
    return float(np.polyfit(current, np.asarray(voltage, dtype=float), 1)[0])


def ideal(a, chips, code=CODE):
    length = len(code)
    autocorr = autocorrelation(code)
    n = np.arange(chips)
    return a * autocorr[(n - (length - 1)) % length]


def lag_error_pct(y, a, first, code=CODE):
    expected = ideal(a, len(y), code)
    return float(100 * np.max(np.abs(y[first:] - expected[first:])) / (len(code) * a))


def peaks(y, first, length=CHIPS):
    n = np.arange(len(y))
    index = [k for k in n[first:] if k % length == length - 1]
    if not index:
        raise MeasureError("no peak lag among the measured chips")
    return np.array([y[k] for k in index])


def dynamic_range_db(y, a, first, length=CHIPS):
    smallest = float(np.min(peaks(y, first, length)))
    if smallest <= 0:
        return -99.0
    return 10 * math.log10(smallest**2 / a**2)


def peak_gain(y, a, first, length=CHIPS):
    return float(np.min(peaks(y, first, length))) / (length * a)


def peak_to_sidelobe_db(y, first, length=CHIPS):
    worst = None
    for start in range(first, len(y) - length + 1, length):
        period = np.asarray(y[start:start + length])
        peak_at = length - 1 - start % length
        peak = period[peak_at]
        sidelobe = np.max(np.abs(np.delete(period, peak_at)))
        if sidelobe == 0:
            raise MeasureError("all sidelobes are exactly zero")
        ratio = 20 * math.log10(peak / sidelobe) if peak > 0 else -99.0
        worst = ratio if worst is None else min(worst, ratio)
    if worst is None:
        raise MeasureError("no whole period measured")
    return max(worst, -99.0)


def cpu_seconds(folder):
    # ngspice's rusage prints the CPU time of every analysis in the run
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", handle.read())
    if not found:
        raise MeasureError(f"{path}: no CPU time from rusage")
    return float(found[-1])


def run_post(name, main):
    # a post reads the run folder that signoff names, and any fault it finds fails the run
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
