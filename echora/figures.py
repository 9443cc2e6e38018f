"""Datasheet curves drawn from the run folders of a signoff run or of signoff sim."""

import argparse
import io
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from echora import budget
from echora.budget import BudgetError
from echora.wakeup import BAND, FINAL_WINDOW, rising_edge, wake_time
from echora.waveform import average, window
from echora.wrdata import MeasurementError, read, text_of

RUN = "build/signoff/echora"
PLOTS = "doc/plots"
LAYOUT = "doc/echora_core_layout.png"
CORNERS = budget.CORNERS
COLORS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c"}
LIMIT_COLOR = "#7f0000"

NOMINAL = 1.40
WAKE_LIMIT = 5e-6
UNDERSHOOT_LIMIT = 150e-3

# load step windows, the same as the measures in benches/load_step.sp
STEP = 7e-6
RELEASE = 11e-6
SETTLED = 1e-6
END = 13e-6

WIDTH = 6.5
DPI = 150
LARGEST = 150_000
PNG = b"\x89PNG\r\n\x1a\n"
CELL_HEADER = re.compile(r"^\* (\w+)(?:, extracted by (.+?))?\s*$", re.M)


class FigureError(Exception):
    pass


# run folders

def place(path):
    path = Path(path).resolve()
    return os.path.relpath(path, Path.cwd()) if path.is_relative_to(Path.cwd()) else str(path)


def spec_folder(run):
    path = Path(run) / "spec"
    if not path.is_dir():
        raise FigureError(f"{path}: no such folder, so {run} is not the folder of a signoff run")
    return path


def bench_folders(run, bench, corners=None):
    """Run folders of one bench, all of them or exactly one for each corner named."""
    path = spec_folder(run) / bench
    if not path.is_dir():
        raise FigureError(f"{path}: no such folder, so the run did not simulate bench {bench}")
    if corners is None:
        found = sorted(folder for folder in path.iterdir() if folder.is_dir())
        if not found:
            raise FigureError(f"{path}: holds no run folder")
        return found
    missing = [corner for corner in corners if not (path / corner).is_dir()]
    if missing:
        present = ", ".join(sorted(folder.name for folder in path.iterdir() if folder.is_dir())) or "none"
        raise FigureError(f"{path}: no run folder for {', '.join(missing)} (present: {present})")
    return [path / corner for corner in corners]


def netlist(folder):
    """Blocks that a run simulated from their layout and from their schematics, read from its cells.spice."""
    path = Path(folder) / "cells.spice"
    text = text_of(path, FigureError, "utf-8")

    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    extracted, schematic = {}, []
    for match in CELL_HEADER.finditer(text):
        name, tool = match[1], match[2]
        if name.lower() not in defined:
            continue
        if tool:
            extracted[name] = tool
        else:
            schematic.append(name)
    if not extracted and not schematic:
        raise FigureError(f"{path}: names no cell above a .subckt, so the netlist it simulated is unknown")
    return extracted, tuple(schematic)


def describe(extracted, schematic):
    def names(cells):
        return " and ".join(cell.removeprefix("echora_") for cell in cells)

    tools = sorted(set(extracted.values()))
    if extracted:
        text = f"{names(extracted)} extracted by {' and '.join(tools)}"
        return text + ", other blocks from schematics" if schematic else text
    if len(schematic) == 1:
        return f"{names(schematic)} from its schematic"
    return "every block from its schematic"


def netlist_of(folders):
    """One description for the netlists of several run folders, in which each block must be simulated alike."""
    kinds = {}
    for folder in folders:
        extracted, schematic = netlist(folder)
        for cell in [*extracted, *schematic]:
            kind = f"extracted by {extracted[cell]}" if cell in extracted else "schematic"
            kinds.setdefault(cell, {}).setdefault(kind, Path(folder))
    mixed = {cell: found for cell, found in kinds.items() if len(found) > 1}
    if mixed:
        cell, found = next(iter(mixed.items()))
        places = ", ".join(f"{kind} in {place(folder)}" for kind, folder in found.items())
        raise FigureError(f"the run folders simulate {cell} from different netlists: {places}")
    extracted = {cell: next(iter(found)).removeprefix("extracted by ") for cell, found in kinds.items()
                 if next(iter(found)) != "schematic"}
    return describe(extracted, tuple(cell for cell in kinds if cell not in extracted))


# records

@dataclass(frozen=True)
class Wakeup:
    time: np.ndarray
    enable: np.ndarray
    output: np.ndarray
    edge: float
    final: float
    wake: float


@dataclass(frozen=True)
class LoadStep:
    time: np.ndarray
    output: np.ndarray
    gate: np.ndarray
    before: float
    lowest: tuple
    highest: tuple

    @property
    def undershoot(self):
        return self.before - self.lowest[1]

    @property
    def overshoot(self):
        return self.highest[1] - self.before


@dataclass(frozen=True)
class Point:
    vdd: float
    mean: float
    three_sigma: float
    samples: int


@dataclass(frozen=True)
class Bar:
    corner: str
    reference: float
    systematic: float
    mismatch: float
    total: float


def wakeup_record(folder):
    path = Path(folder) / "wakeup.txt"
    data = read(path, ["v(en)", "v(vout)"])
    time, enable, output = data["time"], data["v(en)"], data["v(vout)"]
    try:
        wake = wake_time(time, enable, output)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    start, stop = time[-1] - FINAL_WINDOW, time[-1]
    edge = rising_edge(time, enable, average(time, enable, start, stop) / 2)
    return Wakeup(time, enable, output, edge, average(time, output, start, stop), wake)


def load_step_record(folder):
    path = Path(folder) / "load_step.txt"
    data = read(path, ["v(vout)", "v(xdut.xopen.gate)"])
    time, output = data["time"], data["v(vout)"]
    try:
        before = average(time, output, STEP - SETTLED, STEP)
        points, values = window(time, output, STEP, STEP + SETTLED)
        lowest = (points[np.argmin(values)], values.min())
        points, values = window(time, output, RELEASE, END)
        highest = (points[np.argmax(values)], values.max())
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return LoadStep(time, output, data["v(xdut.xopen.gate)"], before, lowest, highest)


def regulation_points(values, corners=CORNERS):
    """VOUT at each corner, load and input end, from the signed output errors of the mismatch samples."""
    spreads = budget.read(values)
    points = {}
    for corner in corners:
        for load, row in budget.OUTPUT.items():
            line = []
            for vdd in budget.LINE:
                spread = spreads.get((row, corner, vdd))
                if spread is None:
                    raise FigureError(f"{values}: no row {row} at {corner}, {vdd:.2f} V")
                line.append(Point(vdd, NOMINAL * (1 + spread.mean / 100), NOMINAL * 3 * spread.sigma / 100,
                                  spread.samples))
            points[(corner, load)] = line
    return points


def budget_bars(values, corners=CORNERS):
    spreads = budget.read(values)
    bars = []
    for name in corners:
        result = budget.corner(spreads, name)
        shares = {line.name: line.share for line in result.lines if line.share is not None}
        if set(shares) != {"reference", "systematic", "mismatch"}:
            raise FigureError(f"the budget at {name} has the terms {', '.join(shares)}, not reference, systematic and mismatch")
        if not np.isclose(sum(shares.values()), result.total, rtol=0, atol=1e-9):
            raise FigureError(f"the budget's terms at {name} do not add up to its total of {result.total:.3f} %")
        bars.append(Bar(name, shares["reference"], shares["systematic"], shares["mismatch"], result.total))
    return bars


# drawing

def caption(figure, text):
    line = figure.text(0.01, 0.012, text, fontsize=7.5, color="0.25", ha="left", va="bottom")
    renderer = FigureCanvasAgg(figure).get_renderer()
    while line.get_window_extent(renderer).x1 > 0.99 * figure.bbox.width:
        if line.get_fontsize() <= 6:
            raise FigureError(f"the caption '{text}' does not fit on one line")
        line.set_fontsize(line.get_fontsize() - 0.25)


def corner_key(axes, corners, extra=(), location="lower right"):
    handles = [Line2D([], [], color=COLORS[corner], linewidth=1.2, label=corner) for corner in corners]
    axes.legend(handles=handles + list(extra), loc=location, fontsize=7.5, framealpha=0.9)


def style(axes):
    axes.grid(True, linewidth=0.3, color="0.85")
    axes.tick_params(labelsize=8)


def wakeup(run, corners=CORNERS):
    folders = bench_folders(run, "wakeup", corners)
    netlists = netlist_of(folders)
    records = {corner: wakeup_record(folder) for corner, folder in zip(corners, folders)}

    figure = Figure(figsize=(WIDTH, 4.6), dpi=DPI)
    whole, zoom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 1.3]})
    for corner, record in records.items():
        time = record.time * 1e6
        color = COLORS[corner]
        whole.plot(time, record.enable, color=color, linewidth=0.8, linestyle="--")
        whole.plot(time, record.output, color=color, linewidth=1.0)
        zoom.plot(time, record.output, color=color, linewidth=1.0)
        zoom.axhspan(record.final * (1 - BAND), record.final * (1 + BAND), color=color, alpha=0.06, linewidth=0)
        settled = (record.edge + record.wake) * 1e6
        zoom.plot(settled, np.interp(settled, time, record.output), "o", color=color, markersize=4,
                  label=f"{corner} {record.wake * 1e6:.2f} us")

    limit = min(record.edge for record in records.values()) + WAKE_LIMIT
    zoom.axvline(limit * 1e6, color=LIMIT_COLOR, linewidth=1.0, linestyle="--", label="5 us after EN")
    finals = [record.final for record in records.values()]
    zoom.set_ylim(min(finals) * (1 - 2.5 * BAND), max(finals) * (1 + 1.5 * BAND))

    whole.set_ylabel("EN, VOUT (V)", fontsize=8)
    whole.set_title("Wake-up at 5 mA, wakeup bench", fontsize=9)
    corner_key(whole, corners, [Line2D([], [], color="0.4", linewidth=1.0, label="VOUT"),
                                Line2D([], [], color="0.4", linewidth=0.8, linestyle="--", label="EN")])
    zoom.set_ylabel("VOUT (V), 2 % band shaded", fontsize=8)
    zoom.set_xlabel("time (us)", fontsize=8)
    zoom.legend(loc="lower right", fontsize=7.5, framealpha=0.9, title="within 2 % at", title_fontsize=7.5)
    for axes in (whole, zoom):
        style(axes)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"Run {place(run)}: {netlists}")
    return figure


def load_step(run, corners=CORNERS):
    folders = bench_folders(run, "load_step", corners)
    netlists = netlist_of(folders)
    records = {corner: load_step_record(folder) for corner, folder in zip(corners, folders)}

    # whole step above, each edge below at a finer scale, where the 10 ns edges show
    figure = Figure(figsize=(WIDTH, 5.4), dpi=DPI, layout="constrained")
    figure.get_layout_engine().set(rect=(0, 0.045, 1, 0.955), h_pad=0.02, hspace=0.02)
    upper, lower = figure.subfigures(2, 1, height_ratios=[1, 1.8])
    whole = upper.subplots()
    (edges, gates) = lower.subplots(2, 2, sharex="col", gridspec_kw={"height_ratios": [1.2, 1]})
    spans = [(STEP - 0.1e-6, STEP + 0.6e-6), (RELEASE - 0.1e-6, RELEASE + 0.6e-6)]

    for corner, record in records.items():
        time = record.time * 1e6
        change = (record.output - record.before) * 1e3
        color = COLORS[corner]
        shown = (record.time >= STEP - SETTLED) & (record.time <= END)
        whole.plot(time[shown], change[shown], color=color, linewidth=0.8,
                   label=f"{corner}: {record.before:.3f} V at 1 mA, {record.undershoot * 1e3:.1f} mV down, "
                         f"{record.overshoot * 1e3:.1f} mV up")
        for edge, gate, (start, stop) in zip(edges, gates, spans):
            inside = (record.time >= start) & (record.time <= stop)
            edge.plot(time[inside], change[inside], color=color, linewidth=0.9)
            gate.plot(time[inside], record.gate[inside], color=color, linewidth=0.9)

    low = min(-UNDERSHOOT_LIMIT * 1e3, *(-record.undershoot * 1e3 for record in records.values()))
    high = max(record.overshoot * 1e3 for record in records.values())
    for axes in (whole, *edges):
        axes.axhline(-UNDERSHOOT_LIMIT * 1e3, color=LIMIT_COLOR, linewidth=1.0, linestyle="--")
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.set_ylim(low * 1.15, high * 1.15)
    whole.set_ylim(low * 1.15, high * 1.6)
    whole.axvspan(STEP * 1e6, RELEASE * 1e6, color="0.93", zorder=0)
    whole.text(RELEASE * 1e6 - 0.1, 0.96, "10 mA", transform=whole.get_xaxis_transform(),
               ha="right", va="top", fontsize=7.5, color="0.3")
    whole.text(END * 1e6, -UNDERSHOOT_LIMIT * 1e3, "undershoot limit 150 mV ", fontsize=7, color=LIMIT_COLOR,
               ha="right", va="bottom")
    whole.set_title("Load step from 1 mA to 10 mA at 7 us and back at 11 us, 10 ns edges, load_step bench",
                    fontsize=9)
    whole.set_ylabel("VOUT change (mV)", fontsize=8)
    whole.set_xlabel("time (us)", fontsize=8)
    whole.legend(loc="upper left", fontsize=7, framealpha=0.9)

    edges[0].set_title("step", fontsize=8)
    edges[1].set_title("release", fontsize=8)
    edges[0].set_ylabel("VOUT change (mV)", fontsize=8)
    gates[0].set_ylabel("GATE (V)", fontsize=8)
    for axes in gates:
        axes.set_xlabel("time (us)", fontsize=8)
    for axes in (whole, *edges, *gates):
        style(axes)
    caption(figure, f"Run {place(run)}: {netlists}")
    return figure


def regulation(run, corners=CORNERS):
    values = spec_folder(run) / "values.csv"
    points = regulation_points(values, corners)
    netlists = netlist_of(bench_folders(run, "regulation"))
    samples = sorted({point.samples for line in points.values() for point in line})
    counted = f"{samples[0]}" if len(samples) == 1 else f"{samples[0]} to {samples[-1]}"

    figure = Figure(figsize=(WIDTH, 3.2), dpi=DPI)
    panels = figure.subplots(1, len(corners), sharey=True, squeeze=False)[0]
    markers = {1: ("o", -0.018), 10: ("s", 0.018)}
    for axes, corner in zip(panels, corners):
        for load, (marker, shift) in markers.items():
            line = points[(corner, load)]
            axes.errorbar([point.vdd + shift for point in line], [point.mean for point in line],
                          yerr=[point.three_sigma for point in line], color=COLORS[corner], marker=marker,
                          markersize=4, linewidth=1.0, capsize=3, elinewidth=0.8,
                          markerfacecolor="white" if load == 10 else COLORS[corner], label=f"{load} mA")
        axes.axhline(NOMINAL, color="0.5", linewidth=0.5)
        axes.set_xticks(budget.LINE, [f"{vdd:.2f}" for vdd in budget.LINE])
        axes.set_xlim(budget.LINE[0] - 0.08, budget.LINE[1] + 0.08)
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("VIN (V)", fontsize=8)
        style(axes)
    panels[0].set_ylabel(f"VOUT (V), mean and ±3σ\nof {counted} mismatch samples", fontsize=8)
    panels[0].yaxis.set_major_formatter("{x:.3f}")
    figure.suptitle("Line and load regulation, regulation bench", fontsize=9, x=0.02, ha="left")
    loads = [Line2D([], [], color="0.3", marker=marker, markersize=4, linewidth=1.0,
                    markerfacecolor="white" if load == 10 else "0.3", label=f"{load} mA")
             for load, (marker, _) in markers.items()]
    figure.legend(handles=loads, loc="upper right", ncols=2, fontsize=7.5, frameon=False)
    figure.tight_layout(rect=(0, 0.05, 1, 0.97))
    caption(figure, f"Run {place(run)}, spec/values.csv: {netlists}")
    return figure


def error_budget(run, corners=CORNERS):
    values = spec_folder(run) / "values.csv"
    bars = budget_bars(values, corners)
    netlists = netlist_of(bench_folders(run, "regulation") + bench_folders(run, "divider"))

    figure = Figure(figsize=(WIDTH, 3.2), dpi=DPI)
    axes = figure.subplots()
    where = np.arange(len(bars))
    terms = [("reference", "reference allowance", "#bdbdbd"), ("systematic", "systematic, largest |mean|", "#6baed6"),
             ("mismatch", "mismatch, 3σ", "#fd8d3c")]
    bottom = np.zeros(len(bars))
    for key, label, color in terms:
        heights = np.array([getattr(bar, key) for bar in bars])
        axes.bar(where, heights, 0.5, bottom=bottom, color=color, edgecolor="0.3", linewidth=0.5, label=label)
        bottom += heights
    for position, bar in zip(where, bars):
        axes.text(position, bar.total + 0.05, f"{bar.total:.2f} %", ha="center", va="bottom", fontsize=8)

    axes.axhline(budget.LIMIT, color=LIMIT_COLOR, linewidth=1.0, linestyle="--")
    axes.text(where[-1] + 0.45, budget.LIMIT, f"limit {budget.LIMIT:g} %", ha="right", va="bottom", fontsize=7.5,
              color=LIMIT_COLOR)
    axes.axhline(budget.GOAL, color="0.4", linewidth=0.8, linestyle=":")
    axes.text(where[-1] + 0.45, budget.GOAL, f"goal {budget.GOAL:g} %", ha="right", va="bottom", fontsize=7.5, color="0.3")
    axes.set_xticks(where, [bar.corner for bar in bars])
    axes.set_xlim(-0.6, len(bars) - 0.2)
    axes.set_ylim(0, budget.LIMIT * 1.12)
    axes.set_ylabel("output error (%)", fontsize=8)
    axes.set_title("Untrimmed error budget of VOUT, regulation and divider benches", fontsize=9)
    axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=7.5, frameon=False)
    style(axes)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, f"Run {place(run)}, spec/values.csv: {netlists}")
    return figure


def layout(path=LAYOUT):
    """The layout picture is drawn by make layout-png, so this only checks that it is there."""
    path = Path(path)
    try:
        with path.open("rb") as image:
            start = image.read(len(PNG))
    except FileNotFoundError:
        raise FigureError(f"{path}: no such file, run make layout-png") from None
    except OSError as error:
        raise FigureError(f"{path}: cannot be read ({error})") from None
    if start != PNG:
        raise FigureError(f"{path}: not a PNG file")
    return path


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    data = buffer.getvalue()
    if len(data) > LARGEST:
        raise FigureError(f"the picture takes {len(data) // 1000} kB, more than {LARGEST // 1000} kB")
    return data


FIGURES = {"wakeup": wakeup, "load_step": load_step, "regulation": regulation, "budget": error_budget}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.figures",
                                     description="Draw the datasheet's curves as PNGs from a signoff run folder.")
    parser.add_argument("run", nargs="?", default=RUN, help=f"run folder (default {RUN})")
    parser.add_argument("--out", default=PLOTS, help=f"folder for the PNGs (default {PLOTS})")
    parser.add_argument("--only", nargs="+", choices=FIGURES, help="draw these figures alone")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--layout", help="layout picture that must exist beside the curves")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corners.split(","))
    unknown = [corner for corner in corners if corner not in COLORS]
    if unknown:
        parser.error(f"no such corner: {', '.join(unknown)}")

    # Every figure is drawn before any is written, so a failure leaves the old set in place.
    pictures = {}
    try:
        if arguments.layout:
            layout(arguments.layout)
        for name in arguments.only or FIGURES:
            try:
                pictures[name] = render(FIGURES[name](arguments.run, corners))
            except (FigureError, MeasurementError, BudgetError) as error:
                raise FigureError(f"{name}.png: {error}") from None
    except FigureError as error:
        print(f"echora.figures: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, data in pictures.items():
        (out / f"{name}.png").write_bytes(data)
        print(f"{out / name}.png: {len(data) // 1000} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
