"""Supply rejection against frequency on the model-assisted circuit, one transient a tone."""

import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from matplotlib.figure import Figure

from echora.model import printed, simulate
from echora.rejection import rejection_db
from echora.wrdata import MeasurementError, text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/model/sweep.sp"

FREQUENCIES = tuple(mantissa * 10.0**decade for decade in range(4, 8) for mantissa in (1, 2, 5))
MODEL_LIMIT = 5e6
TRANSISTOR_FIGURES = {1e6: "rejection_transistors_db", 5e6: "rejection_5mhz_transistors_db"}

# The tone starts once wake-up has settled, and runs for a lead-in before the read window.
TONE_START = 6e-6
SHORTEST = 2e-6
LARGEST_STEP = 5e-9
STEPS_A_PERIOD = 100


def timing(frequency):
    period = 1 / frequency
    lead = max(1, math.ceil(SHORTEST * frequency - 1e-9))
    periods = max(2, math.ceil(SHORTEST * frequency - 1e-9))
    stop = TONE_START + (lead + periods) * period
    return {
        "tone": frequency,
        "tone_start": TONE_START,
        "run_stop": stop,
        "run_save": stop - (periods + 1) * period,
        "run_step": min(LARGEST_STEP, period / STEPS_A_PERIOD),
        "periods": periods,
    }


def label(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def point_name(frequency):
    return label(frequency).replace(" ", "").lower()


def point_rejection(path, frequency, periods):
    return rejection_db(path, frequency, periods / frequency)


# fit run

def fit_folder(out):
    """The one corner folder of a model run made with signoff sim --out OUT."""
    found = sorted(Path(out).glob("spec/model/*/model.spice"))
    if not found:
        raise MeasurementError(f"{out}: no spec/model/*/model.spice, so the model bench has not run there")
    if len(found) > 1:
        raise MeasurementError(f"{out}: {len(found)} model runs, expected one")
    return found[0].parent


def header_facts(path):
    text = text_of(path, MeasurementError, "utf-8")
    corner = re.match(r"\*\s*(\S+)", text)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if not (corner and vdd and temp):
        raise MeasurementError(f"{path}: no corner title, .param vdd or .temp")
    return {"corner": corner.group(1), "vdd": float(vdd.group(1)), "temp": float(temp.group(1))}


def fit_figures(directory, names):
    path = Path(directory) / "command.log"
    values = printed(text_of(path, MeasurementError, "utf-8"))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: the model bench printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path}: {name} is {values[name]}")
    return {name: values[name] for name in names}


# points

def run_point(folder, frequency, header, netlist):
    settings = timing(frequency)
    parameters = " ".join(f"{name}={settings[name]:.9g}" for name in ("tone", "tone_start", "run_stop", "run_save",
                                                                       "run_step"))
    (folder / "sweep.txt").unlink(missing_ok=True)
    try:
        simulate(folder, DECK, header, f"{netlist}\n.param {parameters}\n", osdi=True)
        return point_rejection(folder / "sweep.txt", frequency, settings["periods"]), ""
    except (MeasurementError, OSError) as error:
        return None, str(error)


def run_points(out, header, netlist, jobs):
    folders = {frequency: Path(out) / "points" / point_name(frequency) for frequency in FREQUENCIES}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {frequency: pool.submit(run_point, folder, frequency, header, netlist)
                   for frequency, folder in folders.items()}
        return {frequency: future.result() for frequency, future in futures.items()}


# results

def lowest(results, limit=MODEL_LIMIT):
    measured = {frequency: value for frequency, (value, _) in results.items() if value is not None and frequency <= limit}
    if not measured:
        return None
    frequency = min(measured, key=lambda key: (measured[key], key))
    return frequency, measured[frequency]


def write_csv(path, results):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz", "rejection_db", "status", "range", "error"])
        for frequency in sorted(results):
            value, error = results[frequency]
            writer.writerow([
                f"{frequency:g}",
                "" if value is None else f"{value:.4f}",
                "failed" if value is None else "ok",
                "model" if frequency <= MODEL_LIMIT else "outside model",
                error,
            ])


def summary_text(run_folder, facts, results, transistors):
    lines = [
        "Supply rejection sweep, averaged pump (make sweep)",
        f"fit run: {run_folder}",
        f"corner: {facts['corner']}, {facts['temp']:g} C",
        f"supply: {facts['vdd']:.2f} V with a 20 mV sine, load 140 Ohm (10 mA)",
        "circuit: extracted core with its pump replaced by the averaged model, other blocks from schematics",
        "The 10 MHz clock still runs, as in the fit run's model benches, but reaches the amplifier only through",
        "the wiring capacitance left beside the averaged pump.",
        "",
        f"{'frequency':>10}  {'rejection':>10}  note",
    ]
    for frequency in sorted(results):
        value, error = results[frequency]
        reading = "failed" if value is None else f"{value:.2f} dB"
        note = "outside the averaged model" if frequency > MODEL_LIMIT else ""
        if value is None:
            note = error
        lines.append(f"{label(frequency):>10}  {reading:>10}  {note}".rstrip())
    lines.append("")
    for frequency, value in sorted(transistors.items()):
        lines.append(f"transistors at {label(frequency)}: {value:.2f} dB (same fit run)")
    worst = lowest(results)
    if worst:
        lines.append(f"lowest up to {label(MODEL_LIMIT)}: {worst[1]:.2f} dB at {label(worst[0])}")
    failed = [label(frequency) for frequency, (value, _) in sorted(results.items()) if value is None]
    lines.append(f"failed points: {', '.join(failed) if failed else 'none'}")
    return "\n".join(lines) + "\n"


def draw(path, facts, results, transistors, run_folder):
    figure = Figure(figsize=(6.0, 3.8))
    axes = figure.subplots()

    measured = {frequency: value for frequency, (value, _) in results.items() if value is not None}
    inside = [(frequency, measured[frequency]) for frequency in sorted(measured) if frequency <= MODEL_LIMIT]
    beyond = [(frequency, measured[frequency]) for frequency in sorted(measured) if frequency > MODEL_LIMIT]
    if inside:
        axes.plot(*zip(*inside), "o-", color="C0", markersize=4, linewidth=1.2, label="averaged pump")
    if beyond:
        joined = inside[-1:] + beyond if inside and inside[-1][0] == MODEL_LIMIT else beyond
        axes.plot(*zip(*joined), "--", color="C0", linewidth=0.9)
        axes.plot(*zip(*beyond), "o", color="C0", markerfacecolor="white", markersize=4,
                  label="averaged pump above 5 MHz, outside the averaged model")
    if transistors:
        axes.plot(list(transistors), list(transistors.values()), "s", color="C3", markersize=6,
                  markerfacecolor="none", label="transistor pump (same fit run)")

    levels = list(measured.values()) + list(transistors.values())
    bottom = min(levels) - 5 if levels else 0
    failed = [frequency for frequency, (value, _) in results.items() if value is None]
    if failed:
        axes.plot(failed, [bottom + 1] * len(failed), "x", color="k", markersize=7, label="failed to simulate")
    axes.set_ylim(bottom, max(levels) + 5 if levels else 10)

    axes.axvspan(MODEL_LIMIT, max(FREQUENCIES) * 1.5, color="0.92", zorder=0)
    axes.set_xscale("log")
    axes.set_xlim(min(FREQUENCIES) / 1.5, max(FREQUENCIES) * 1.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title(f"Supply rejection, {facts['corner']}, {facts['vdd']:.2f} V input, 10 mA", fontsize=10)
    figure.text(0.01, 0.01, f"make sweep from fit run {run_folder}, extracted core with the pump averaged", fontsize=6,
                color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.sweep",
                                     description="Rejection from 10 kHz to 50 MHz on the model-assisted circuit.")
    parser.add_argument("fit", help="folder given to signoff sim ... model --out")
    parser.add_argument("out", help="folder for the points, sweep.csv and summary.txt")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--jobs", type=int, default=2, help="points simulated at once")
    arguments = parser.parse_args(argv)

    try:
        run_folder = fit_folder(arguments.fit)
        facts = header_facts(run_folder / "header.spice")
        figures = fit_figures(run_folder, list(TRANSISTOR_FIGURES.values()))
        netlist = text_of(run_folder / "model.spice", MeasurementError, "utf-8")
    except MeasurementError as error:
        print(f"echora.sweep: {error}", file=sys.stderr)
        return 1
    transistors = {frequency: figures[name] for frequency, name in TRANSISTOR_FIGURES.items()}

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    results = run_points(out, (run_folder / "header.spice").resolve(), netlist, max(1, arguments.jobs))

    write_csv(out / "sweep.csv", results)
    summary = summary_text(run_folder, facts, results, transistors)
    (out / "summary.txt").write_text(summary)
    Path(arguments.image).parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.image, facts, results, transistors, run_folder)
    print(summary, end="")

    failed = [frequency for frequency, (value, _) in results.items() if value is None]
    for frequency in failed:
        print(f"echora.sweep: {label(frequency)} failed: {results[frequency][1]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
