"""Waveform figure of wake-up and, optionally, a load step."""

import argparse
import sys

import numpy as np
from matplotlib.figure import Figure

from echora.wrdata import MeasurementError, canonical, header, read

VOLTAGES = {"v(en)": ("EN", "C0"), "v(vout)": ("VOUT", "C1"), "v(gate)": ("GATE", "C2")}


def draw_voltages(axes, time, data, columns):
    for column in columns:
        label, color = VOLTAGES[column]
        axes.plot(time, data[column], color=color, linewidth=0.9, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)


def draw(data_path, image_path, step=None):
    current = next((name for name in header(data_path) if canonical(name).startswith("i(")), None)
    columns = list(VOLTAGES) + ([current] if current else [])
    data = read(data_path, columns)
    time = data["time"] * 1e6

    panels = 2 if step else 1
    figure = Figure(figsize=(6.4, 2.6 * panels + 0.4))
    axes = figure.subplots(panels, 1, squeeze=False)
    wake = axes[0, 0]
    draw_voltages(wake, time, data, VOLTAGES)
    wake.set_title("Wake-up", fontsize=10)

    if step:
        start, stop = step
        inside = (time >= start) & (time <= stop)
        if not stop > start or np.count_nonzero(inside) < 2:
            raise MeasurementError(f"step window {start:g} us to {stop:g} us holds no data")
        zoom = axes[1, 0]
        draw_voltages(zoom, time[inside], {column: data[column][inside] for column in VOLTAGES}, ("v(vout)", "v(gate)"))
        zoom.set_title("Load step", fontsize=10)
        if current:
            load = zoom.twinx()
            load.plot(time[inside], data[current][inside] * 1e3, color="0.5", linewidth=0.8, linestyle="--")
            load.set_ylabel(f"{current} (mA)")

    figure.tight_layout()
    figure.savefig(image_path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.plot", description="Draw EN, VOUT and GATE against time.")
    parser.add_argument("data", help="wrdata file with v(en), v(vout) and v(gate)")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--step", nargs=2, type=float, metavar=("T0", "T1"), help="load-step window in us")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.data, arguments.image, arguments.step)
    except MeasurementError as error:
        print(f"echora.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
