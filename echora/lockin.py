"""Lock-in amplitude of one tone in a nonuniformly sampled record."""

import argparse
import sys

import numpy as np

from echora.post import run
from echora.waveform import window
from echora.wrdata import MeasurementError, read


def phasor(time, signal, frequency, start, stop, tolerance=1e-3):
    if not frequency > 0:
        raise MeasurementError(f"tone frequency {frequency} is not positive")
    periods = frequency * (stop - start)
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > tolerance:
        raise MeasurementError(
            f"window of {stop - start:.6g} s holds {periods:.4f} periods of {frequency:.6g} Hz, not a whole number"
        )
    points, values = window(time, signal, start, stop)

    # exact integral of the linear interpolant times exp(-j w t)
    omega = 2 * np.pi * frequency
    step = np.diff(points)
    slope = np.diff(values) / step
    rotor = np.exp(-1j * omega * points)
    change = rotor[1:] - rotor[:-1]
    segments = values[:-1] * 1j * change / omega + slope * (1j * step * rotor[1:] / omega + change / omega**2)
    return 2 * np.sum(segments) / (points[-1] - points[0])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m echora.lockin",
        description="Amplitude and phase (cosine reference at t = 0) of one tone in a wrdata column.",
    )
    parser.add_argument("data", help="wrdata file")
    parser.add_argument("column", help="column name, for example v(vout)")
    parser.add_argument("frequency", type=float, help="tone frequency in Hz")
    parser.add_argument("--last", type=float, default=2e-6, help="window length at the end of the record in s")
    arguments = parser.parse_args(argv)

    def measure():
        data = read(arguments.data, [arguments.column])
        stop = data["time"][-1]
        value = phasor(data["time"], data[arguments.column], arguments.frequency, stop - arguments.last, stop)
        return {"amplitude": abs(value), "phase_deg": float(np.degrees(np.angle(value)))}

    return run("echora.lockin", measure)


if __name__ == "__main__":
    sys.exit(main())
