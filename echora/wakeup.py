"""Wake-up time from the EN edge to VOUT within 2 % of its final value."""

import sys

import numpy as np

from echora.post import folder, run
from echora.waveform import average
from echora.wrdata import MeasurementError, read

FINAL_WINDOW = 1e-6
BAND = 0.02


def rising_edge(time, signal, level):
    above = signal >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if not rises.size:
        return None
    index = rises[0]
    return time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


def wake_time(time, enable, output):
    stop = time[-1]
    start = stop - FINAL_WINDOW
    if start <= time[0]:
        raise MeasurementError(f"record of {stop - time[0]:.3g} s is too short for the final window")

    # EN edge
    enable_final = average(time, enable, start, stop)
    if not enable_final > 0:
        raise MeasurementError(f"EN ends at {enable_final:.3g} V, not high")
    edge = rising_edge(time, enable, enable_final / 2)
    if edge is None:
        raise MeasurementError("EN never rises through half of its final value")
    if edge >= start:
        raise MeasurementError("EN rises inside the final window")

    # last excursion outside the band
    final = average(time, output, start, stop)
    if not final > 0:
        raise MeasurementError(f"VOUT ends at {final:.3g} V")
    limit = BAND * final
    later = time > edge
    points = np.concatenate(([edge], time[later]))
    values = np.concatenate(([np.interp(edge, time, output)], output[later]))
    outside = np.flatnonzero(np.abs(values - final) > limit)
    if not outside.size:
        raise MeasurementError("VOUT never leaves 2 % of its final value after the EN edge")
    last = outside[-1]
    if last == points.size - 1:
        raise MeasurementError("VOUT ends outside 2 % of its final value")
    bound = final + limit if values[last] > final else final - limit
    settled = points[last] + (bound - values[last]) / (values[last + 1] - values[last]) * (points[last + 1] - points[last])
    if settled > start:
        raise MeasurementError("VOUT does not settle before the final window")

    return settled - edge


def measure():
    path = folder() / "wakeup.txt"
    data = read(path, ["v(en)", "v(vout)"])
    try:
        return {"wake_us": wake_time(data["time"], data["v(en)"], data["v(vout)"]) * 1e6}
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def main():
    return run("echora.wakeup", measure)


if __name__ == "__main__":
    sys.exit(main())
