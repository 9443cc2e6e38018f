"""Phase margin of the loop bench against the capacitance on VOUT, worst over the corners."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.transforms import blended_transform_factory

from echora.wrdata import text_of

# phase_margin_no_load repeats the same runs, so one row is enough
ROW = "phase_margin"
UNIT = "deg"
LIMIT = 45.0
CORNERS = ("tt", "ss", "ff")
CAPACITANCES = (0.0, 100e-12, 220e-12, 330e-12, 470e-12, 680e-12)
LOADS = (0.0, 1e-3, 10e-3)
PARAMETERS = ("cext", "iload")

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[a-z]+)(?P<at>(?: [a-z_]+=\S+)*)")
FOLDER = re.compile(r"(?P<corner>[a-z]+)_cext_(?P<cext>[^_]+)_iload_(?P<iload>[^_]+)")
DECK_COPY = "run.sp"

WIDTH, HEIGHT, DPI = 6.0, 4.0, 100


class CapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cext: float
    iload: float
    margins: dict

    @property
    def missing(self):
        return [corner for corner in CORNERS if corner not in self.margins]

    @property
    def worst(self):
        """Lowest margin and its corner, or None while any corner lacks a value."""
        if self.missing:
            return None
        corner = min(CORNERS, key=lambda name: self.margins[name])
        return self.margins[corner], corner


def on_grid(value, grid):
    return next((point for point in grid if math.isclose(value, point, rel_tol=1e-6, abs_tol=1e-18)), None)


def picofarads(cext):
    return f"{cext * 1e12:g} pF"


def load_label(iload):
    return f"{iload * 1e3:g} mA"


def run_label(corner, cext, iload):
    return f"{corner}, {picofarads(cext)}, {load_label(iload)}"


# values.csv

def parse_where(text):
    match = WHERE.fullmatch(text)
    if not match:
        raise CapacitanceError(f"'{text}' is not a corner and its parameters")
    at = {}
    for item in match["at"].split():
        name, value = item.split("=", 1)
        try:
            at[name] = float(value)
        except ValueError:
            raise CapacitanceError(f"{name}={value} is not a number") from None
    if sorted(at) != sorted(PARAMETERS):
        raise CapacitanceError(f"'{text}' is not at cext and iload alone")
    return match["corner"], at["cext"], at["iload"]


def read_values(path):
    """Phase margins keyed by (corner, cext, iload) on the grid, and the netlist labels beside them."""
    path = Path(path)
    text = text_of(path, CapacitanceError, "utf-8")

    try:
        lines = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise CapacitanceError(f"{path}: not CSV ({error})") from None
    if not lines or lines[0] != HEADER:
        raise CapacitanceError(f"{path}: the header is not {','.join(HEADER)}")

    values = {}
    netlists = set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CapacitanceError(f"{path}, line {number}: {len(fields)} fields where the header has {len(HEADER)}")
        row, where, value, unit, netlist = fields
        if row != ROW:
            continue

        # one run
        place = f"{path}, line {number}"
        try:
            margin = float(value)
        except ValueError:
            raise CapacitanceError(f"{place}: value '{value}' is not a number") from None
        if not math.isfinite(margin):
            raise CapacitanceError(f"{place}: value is not finite")
        if unit != UNIT:
            raise CapacitanceError(f"{place}: row {ROW} is in '{unit}', not in {UNIT}")
        if not netlist:
            raise CapacitanceError(f"{place}: row {ROW} names no netlist")
        try:
            corner, cext, iload = parse_where(where)
        except CapacitanceError as error:
            raise CapacitanceError(f"{place}: {error}") from None

        # on the grid, once
        grid_cext, grid_iload = on_grid(cext, CAPACITANCES), on_grid(iload, LOADS)
        if corner not in CORNERS or grid_cext is None or grid_iload is None:
            raise CapacitanceError(f"{place}: run at {where} is not one of make capacitance's runs")
        key = (corner, grid_cext, grid_iload)
        if key in values:
            raise CapacitanceError(f"{place}: a second value at {where}")
        values[key] = margin
        netlists.add(netlist)
    return values, netlists


# run folders

def run_folders(run):
    """The loop bench's run folders by (corner, cext, iload); names off the grid are left out."""
    folders = {}
    for folder in sorted(Path(run).glob("spec/loop/*/")):
        match = FOLDER.fullmatch(folder.name)
        if not match or match["corner"] not in CORNERS:
            continue
        try:
            cext, iload = float(match["cext"]), float(match["iload"])
        except ValueError:
            continue
        cext, iload = on_grid(cext, CAPACITANCES), on_grid(iload, LOADS)
        if cext is not None and iload is not None:
            folders[(match["corner"], cext, iload)] = folder
    return folders


def reason(folder):
    """Why a run gave no value, from the error lines that its post step left in post.log."""
    if folder is None:
        return "no run folder"
    log = folder / "post.log"
    try:
        lines = [line.strip() for line in log.read_text(encoding="utf-8", errors="replace").splitlines()]
    except FileNotFoundError:
        return f"no post.log, so the simulation itself may have failed (see {folder / 'run.log'})"
    except OSError as error:
        return f"{log} cannot be read ({error})"
    lines = [line for line in lines if line]
    if not lines:
        return f"{log} is empty"

    # echora.loop prints its notes before the error that ends it
    errors = [line for line in lines if line.startswith("echora.loop:") and not line.startswith("echora.loop: note:")]
    text = errors[-1].removeprefix("echora.loop:").strip() if errors else lines[-1]
    return f"{text} ({log})"


def run_title(folder):
    """The corner line at the top of a run's deck copy, such as 'run at ff, 1.98 V, 100 C, res low, cap low'."""
    try:
        return (folder / DECK_COPY).read_text(encoding="utf-8").splitlines()[0].lstrip("* ").strip()
    except (OSError, IndexError, UnicodeDecodeError):
        return ""


def collect(values):
    return [Point(cext, iload, {corner: values[(corner, cext, iload)]
                                for corner in CORNERS if (corner, cext, iload) in values})
            for cext in CAPACITANCES for iload in LOADS]


# results

def cell(point):
    if point.worst is None:
        return f"no value at {', '.join(point.missing)}"
    margin, corner = point.worst
    return f"{margin:.1f} {corner}"


def corner_cells(point):
    return "  ".join(f"{point.margins[corner]:6.1f}" if corner in point.margins else f"{'-':>6}" for corner in CORNERS)


def summary_text(run, points, missing, netlists, titles):
    width = 24
    lines = [
        f"Phase margin of the loop bench against capacitance on VOUT, worst of {', '.join(CORNERS)} (make capacitance)",
        f"run: {run}",
        f"netlist: {', '.join(sorted(netlists))}",
        f"limit: {LIMIT:g} deg",
    ]
    for corner in CORNERS:
        if titles.get(corner):
            lines.append(f"{corner}: {titles[corner]}")
    lines += [
        "",
        "worst margin in deg and its corner, cext beside the block's own 100 pF",
        f"{'cext':>8}" + "".join(f"{load_label(iload):>{width}}" for iload in LOADS),
    ]
    by_place = {(point.cext, point.iload): point for point in points}
    for cext in CAPACITANCES:
        lines.append(f"{picofarads(cext):>8}" + "".join(f"{cell(by_place[(cext, iload)]):>{width}}" for iload in LOADS))

    # every run, so that a point short of a corner still shows what was measured
    lines += [
        "",
        "margin in deg at each corner",
        f"{'':>8}" + "".join(f"{load_label(iload):>{width}}" for iload in LOADS),
        f"{'cext':>8}" + "".join(f"{'  '.join(f'{corner:>6}' for corner in CORNERS):>{width}}" for _ in LOADS),
    ]
    for cext in CAPACITANCES:
        lines.append(f"{picofarads(cext):>8}" + "".join(f"{corner_cells(by_place[(cext, iload)]):>{width}}" for iload in LOADS))

    lines.append("")
    if missing:
        lines.append("runs without a value:")
        lines += [f"  {run_label(*key)}: {text}" for key, text in missing.items()]
    else:
        lines.append("every run gave a value")
    return "\n".join(lines) + "\n"


def draw(path, points, run):
    figure = Figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    edge = blended_transform_factory(axes.transData, axes.transAxes)
    by_place = {(point.cext, point.iload): point for point in points}
    holes = False

    for index, (color, marker, iload) in enumerate(zip(("C0", "C1", "C2"), ("o", "s", "^"), LOADS)):
        row = [by_place[(cext, iload)] for cext in CAPACITANCES]
        x = [cext * 1e12 for cext in CAPACITANCES]
        y = [point.worst[0] if point.worst else math.nan for point in row]
        axes.plot(x, y, "-" + marker, color=color, linewidth=1.2, markersize=5, label=load_label(iload))

        # A run without a value sits as an open marker on the bottom edge, in axes units, so that it can
        # never read as a margin. A point whose corners are not all there is left out of the line.
        for point in row:
            if point.worst is None:
                holes = True
                height = 0.025 + 0.045 * index
                axes.plot([point.cext * 1e12], [height], marker, color=color, markerfacecolor="none",
                          markersize=6, transform=edge, clip_on=False)
                axes.text(point.cext * 1e12 + 8, height, ", ".join(point.missing), color=color, fontsize=6,
                          va="center", transform=edge)

    axes.axhline(LIMIT, color="0.3", linestyle="--", linewidth=0.9, label=f"{LIMIT:g} deg")
    axes.set_xlim(-20, CAPACITANCES[-1] * 1e12 + 60)

    # every margin sets the range, as a run at one corner alone gives no worst point
    margins = [margin for point in points for margin in point.margins.values()] + [LIMIT]
    axes.set_ylim(max(0.0, 10 * math.floor((min(margins) - 15) / 10)), 10 * math.ceil(max(margins) / 10) + 5)
    axes.set_xlabel("capacitance on VOUT beside the block's own 100 pF (pF)")
    axes.set_ylabel("phase margin, worst corner (deg)")
    axes.set_title(f"Loop phase margin against capacitance on VOUT, worst of {', '.join(CORNERS)}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)

    caption = f"make capacitance, run {run}, worst corners in capacitance.txt"
    if holes:
        caption += "\nopen markers on the bottom edge: no value at the corners named, reasons in capacitance.txt"
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.06 if holes else 0.035, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.capacitance",
                                     description="Loop phase margin against capacitance on VOUT from make capacitance.")
    parser.add_argument("run", help="folder given to signoff sim ... loop --out")
    parser.add_argument("image", help="PNG to write")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    try:
        values, netlists = read_values(run / "spec" / "values.csv")
    except CapacitanceError as error:
        print(f"echora.capacitance: {error}", file=sys.stderr)
        return 1

    folders = run_folders(run)
    missing = {}
    for corner in CORNERS:
        for cext in CAPACITANCES:
            for iload in LOADS:
                key = (corner, cext, iload)
                if key not in values:
                    missing[key] = reason(folders.get(key))
    if not values:
        print(f"echora.capacitance: no {ROW} value in {run / 'spec' / 'values.csv'}", file=sys.stderr)
        for key, text in missing.items():
            print(f"echora.capacitance: {run_label(*key)}: {text}", file=sys.stderr)
        return 1

    titles = {}
    for (corner, _, _), folder in folders.items():
        if not titles.get(corner):
            titles[corner] = run_title(folder)
    points = collect(values)
    summary = summary_text(run, points, missing, netlists, titles)
    (run / "capacitance.txt").write_text(summary)
    Path(arguments.image).parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.image, points, run)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
