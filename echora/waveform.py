"""Windows and averages of piecewise-linear simulator records."""

import numpy as np

from echora.wrdata import MeasurementError


def window(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal-length records of two points or more")
    if not stop > start:
        raise MeasurementError(f"window {start:.6g} s to {stop:.6g} s is empty")

    # Allow a rounding slack at the ends because wrdata prints time to limited precision.
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s is not covered by the record ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    start = max(start, time[0])
    stop = min(stop, time[-1])

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, signal)


def average(time, signal, start, stop):
    points, values = window(time, signal, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (points[-1] - points[0])
