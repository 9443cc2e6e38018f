"""Supply rejection at 1 MHz and 5 MHz from the input-ripple transients."""

import math
import sys

from echora.lockin import phasor
from echora.post import folder, run
from echora.wrdata import MeasurementError, read

RUNS = {
    "rejection_db": ("rejection_1mhz.txt", 1e6),
    "rejection_5mhz_db": ("rejection_5mhz.txt", 5e6),
}
WINDOW = 2e-6

# The bench's ripple is 20 mV, so anything below 0.1 mV means the tone is missing.
SMALLEST_INPUT = 1e-4


def rejection_db(path, frequency, window=WINDOW):
    data = read(path, ["v(vin)", "v(vout)"])
    time = data["time"]
    stop = time[-1]
    start = stop - window
    try:
        ripple_in = abs(phasor(time, data["v(vin)"], frequency, start, stop))
        ripple_out = abs(phasor(time, data["v(vout)"], frequency, start, stop))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if ripple_in < SMALLEST_INPUT:
        raise MeasurementError(f"{path}: v(vin) carries only {ripple_in:.3g} V at {frequency / 1e6:g} MHz")
    if ripple_out == 0:
        raise MeasurementError(f"{path}: v(vout) carries nothing at {frequency / 1e6:g} MHz")
    return 20 * math.log10(ripple_in / ripple_out)


def measure():
    directory = folder()
    return {name: rejection_db(directory / file, frequency) for name, (file, frequency) in RUNS.items()}


def main():
    return run("echora.rejection", measure)


if __name__ == "__main__":
    sys.exit(main())
