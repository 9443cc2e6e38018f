"""Phase margin from Tian's double injection in two transient runs."""

import re
import sys

import numpy as np

from echora.lockin import phasor
from echora.post import folder, run
from echora.wrdata import MeasurementError, read, text_of

DECK_COPY = "run.sp"
VOLTAGE_AMPLITUDE = 2e-3
CURRENT_AMPLITUDE = 0.2e-6
WINDOW = 8e-6
COLUMNS = ("v(x)", "v(fbd)", "i(vtian)")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TONE_LINE = re.compile(r"^\s*([vi])\S*\s.*\bsin\s*\(\s*0\s+\{injected_(voltage|current)\}\s+([^\s)]+)\s*\)", re.I)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip(), re.I)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def tones(path):
    """Tone frequencies of the injection sources in a copy of the loop deck."""
    text = text_of(path, MeasurementError, "utf-8")

    found = {"voltage": [], "current": []}
    for number, line in enumerate(text.splitlines(), start=1):
        if "injected_" not in line.lower() or line.lstrip().startswith("*"):
            continue
        match = TONE_LINE.match(line)
        if not match:
            if re.search(r"\bsin\s*\(", line, re.I):
                raise MeasurementError(f"{path}, line {number}: a tone source that cannot be read: {line.strip()}")
            continue
        element, kind, value = match.groups()
        if (element.lower() == "v") != (kind == "voltage"):
            raise MeasurementError(f"{path}, line {number}: {kind} tone on a {element.upper()} source")
        try:
            frequency = spice_number(value)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: tone frequency {value!r} is not a number") from None
        if not frequency > 0:
            raise MeasurementError(f"{path}, line {number}: tone frequency {value} is not positive")
        found[kind].append(frequency)

    voltage, current = sorted(found["voltage"]), sorted(found["current"])
    if not voltage and not current:
        raise MeasurementError(f"{path}: no injection tones found")
    if len(voltage) != len(current):
        raise MeasurementError(f"{path}: {len(voltage)} voltage tones but {len(current)} current tones")
    if not np.allclose(voltage, current, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: the voltage and current tones are at different frequencies")
    if len(set(voltage)) != len(voltage):
        raise MeasurementError(f"{path}: a tone frequency appears twice")
    return tuple(voltage)


def tone_phasors(time, signal, start, stop, frequencies):
    return np.array([phasor(time, signal, frequency, start, stop) for frequency in frequencies])


def injection_run(path, frequencies, current=False):
    data = read(path, COLUMNS)
    time = data["time"]
    stop = time[-1]
    start = stop - WINDOW
    try:
        measured = {column: tone_phasors(time, data[column], start, stop, frequencies) for column in COLUMNS}

        # Lock in the current source's own waveform on the run's time points, so that its
        # interpolation error matches that of the measured columns.
        if current:
            source = CURRENT_AMPLITUDE * np.sin(2 * np.pi * np.outer(frequencies, time))
            measured["source"] = np.array([
                phasor(time, waveform, frequency, start, stop) for frequency, waveform in zip(frequencies, source)
            ])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return measured


def return_ratio(voltage_x, current_x, voltage_y, current_y):
    # The sources are VTIAN x fbd (plus at x) and ITIAN 0 x (into x), and i(vtian) flows from x to fbd.
    # In this orientation the expression below is (y12 + y21) / (y11 + y22) of the network seen from x and fbd,
    # which is A Zi / (Zi + Zo) for an amplifier of gain -A and output impedance Zo driving an input Zi.
    denominator = 2 * (current_x * voltage_y - voltage_x * current_y) + voltage_x + current_y
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / denominator)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is singular at one of the tones")
    return gain


def branch_phase(gain):
    """Phase of each tone in degrees, placed on its own between -360 and 0."""
    phase = np.degrees(np.angle(gain))
    return np.where(phase > 0, phase - 360, phase)


def resonant_peak(frequencies, gain):
    """A line on |T| rising above its first tone, or None where it never does."""
    magnitude = np.abs(gain)
    if magnitude.size < 2:
        return None
    peak = 1 + int(np.argmax(magnitude[1:]))
    if not magnitude[peak] > magnitude[0]:
        return None
    return (f"|T| peaks at {magnitude[peak]:.3g} at {frequencies[peak] / 1e6:g} MHz, "
            f"above {magnitude[0]:.3g} at the first tone")


def crossover(frequencies, gain):
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequencies.shape or frequencies.ndim != 1 or not frequencies.size:
        raise MeasurementError(f"{gain.size} loop gains for {frequencies.size} tones")
    if not np.all(np.isfinite(gain)):
        where = np.flatnonzero(~np.isfinite(gain))[0]
        raise MeasurementError(f"loop gain is not finite at {frequencies[where] / 1e6:g} MHz")

    magnitude = np.abs(gain)
    phase = branch_phase(gain)
    above = magnitude > 1
    peak = resonant_peak(frequencies, gain)

    def failure(text):
        return MeasurementError(f"{text} ({peak})" if peak else text)

    # crossing
    if not above[0]:
        raise failure(
            f"|T| is {magnitude[0]:.3g} at {frequencies[0] / 1e6:g} MHz, so the crossover lies below the tones"
        )
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size:
        raise failure(
            f"|T| is still {magnitude[-1]:.3g} at {frequencies[-1] / 1e6:g} MHz, so the crossover lies above the tones"
        )
    if falls.size > 1 or np.any(~above[:-1] & above[1:]):
        raise failure("|T| crosses 1 more than once, so the crossover is ambiguous")

    # Fail any tone past -180 deg with |T| above 1, even where the phase comes back before the crossover.
    # A phase read on one branch per tone cannot tell such a loop from one a whole turn further round.
    past = np.flatnonzero(above & (phase < -180))
    if past.size:
        where = past[0]
        raise failure(
            f"phase of T is {phase[where]:.1f} deg at {frequencies[where] / 1e6:g} MHz, where |T| is "
            f"{magnitude[where]:.3g}, so the loop is past -180 deg with |T| above 1"
        )

    # log-log interpolation between the straddling tones
    index = falls[0]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    log_frequency = np.log(frequencies[index]) + fraction * np.log(frequencies[index + 1] / frequencies[index])
    frequency = float(np.exp(log_frequency))
    margin = float(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))

    # margin
    if not -180 <= margin <= 180:
        raise failure(f"phase margin of {margin:.1f} deg lies outside -180 to 180 deg")
    if margin < 0:
        raise failure(
            f"phase margin is {margin:.1f} deg at the crossover, {frequency / 1e6:.3g} MHz, so the loop is unstable"
        )
    return frequency, margin


def injected_voltage(run, path, amplitude, frequencies):
    """v(x) - v(fbd) of the voltage-injection run, which must carry a tenth of the source or more."""
    injected = run["v(x)"] - run["v(fbd)"]
    weak = np.flatnonzero(np.abs(injected) < 0.1 * amplitude)
    if weak.size:
        where = weak[0]
        raise MeasurementError(
            f"{path}: v(x) - v(fbd) carries only {abs(injected[where]):.3g} V at {frequencies[where]:.4g} Hz"
        )
    return injected


def loop_gain(voltage_path, current_path, frequencies):
    # voltage run
    first = injection_run(voltage_path, frequencies)
    injected = injected_voltage(first, voltage_path, VOLTAGE_AMPLITUDE, frequencies)
    voltage_x = first["v(x)"] / injected
    current_x = first["i(vtian)"] / injected

    # current run
    second = injection_run(current_path, frequencies, current=True)
    voltage_y = second["v(x)"] / second["source"]
    current_y = second["i(vtian)"] / second["source"]

    return return_ratio(voltage_x, current_x, voltage_y, current_y)


def measure():
    directory = folder()
    frequencies = tones(directory / DECK_COPY)
    gain = loop_gain(directory / "loop_v.txt", directory / "loop_i.txt", frequencies)

    # sign-off reads stdout, so the note goes to stderr
    peak = resonant_peak(frequencies, gain)
    if peak:
        print(f"echora.loop: note: {peak}", file=sys.stderr)

    frequency, margin = crossover(frequencies, gain)
    return {"phase_margin_deg": margin, "crossover_mhz": frequency / 1e6}


def main():
    return run("echora.loop", measure)


if __name__ == "__main__":
    sys.exit(main())
