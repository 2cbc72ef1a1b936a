import numpy as np

from correlation import MeasureError


def settle_time(time, values, start, end, relative=None, absolute=None):
    # time after start from which the value stays within the band around its value at end
    if (relative is None) == (absolute is None):
        raise MeasureError("give either a relative or an absolute band")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling window outside the simulated time")
    window = (time >= start) & (time <= end)
    final = float(np.interp(end, time, values))
    band = abs(final) * relative if relative is not None else absolute
    outside = np.nonzero(np.abs(values[window] - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    last = time[window][outside[-1]]
    return float(last - start), final
