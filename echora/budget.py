"""Untrimmed error budget of the 1.40 V output at each corner, from the figures of a signoff run.

At each corner the budget adds a 1.0 % allowance for the reference (the benches' reference is
exact), the systematic error (the largest |mean| of the signed output error over 1.70 and 1.98 V
and 1 and 10 mA) and three times the largest sigma of that error over the same four points.
The amplifier offset (gate current included), divider mismatch, line regulation and load
regulation are shown beside it as lines of their own, and the sampled sigma of the output is
checked against the root-sum-square of the amplifier's and the divider's sigma. Each corner
repeats the netlist label that the run wrote beside its figures.
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import chi2

from echora.wrdata import text_of

LIMIT = 3.0
GOAL = 2.7
REFERENCE = 1.0
CORNERS = ("tt", "ss", "ff")
LINE = (1.70, 1.98)
OUTPUT = {1: "output_error_1ma", 10: "output_error_10ma"}
AMPLIFIER = "input_error"
DIVIDER = "divider_ratio"
ROWS = (*OUTPUT.values(), AMPLIFIER, DIVIDER)
CONFIDENCE = 0.95
DEFAULT = "build/signoff/echora/spec/values.csv"

# A crash of the interpreter exits with 1, so a total over the limit takes 3 to stay apart from it.
MET = 0
UNREADABLE = 2
OVER = 3

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"(?P<corner>[a-z]+)(?P<at>(?: [a-z_]+=\S+)*), 3sigma of (?P<samples>\d+) samples")


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    samples: int
    netlist: str


@dataclass(frozen=True)
class Line:
    name: str
    mean: float | None
    sigma: float | None
    share: float | None
    source: str


@dataclass(frozen=True)
class Check:
    vdd: float
    sigma: float
    low: float
    high: float
    parts: float

    @property
    def inside(self):
        return self.low <= self.parts <= self.high


@dataclass(frozen=True)
class Corner:
    name: str
    lines: list
    checks: list
    total: float
    netlists: tuple


def _where(text, row, number):
    match = WHERE.fullmatch(text)
    if not match:
        raise BudgetError(f"line {number}: row {row} at '{text}' is not a 3sigma statistic of samples")
    at = {}
    for item in match["at"].split():
        key, value = item.split("=", 1)
        try:
            at[key] = float(value)
        except ValueError:
            raise BudgetError(f"line {number}: {key}={value} is not a number") from None
    if set(at) - {"vdd"}:
        raise BudgetError(f"line {number}: row {row} is swept over {', '.join(sorted(set(at) - {'vdd'}))}, not only vdd")
    vdd = at.get("vdd")
    if vdd is not None:
        line = [end for end in LINE if math.isclose(vdd, end, abs_tol=1e-6)]
        if not line:
            raise BudgetError(f"line {number}: row {row} at vdd={vdd:g}, which is neither end of line")
        vdd = line[0]
    return match["corner"], vdd, int(match["samples"])


def read(path):
    """Spreads of the budget's rows, keyed by (row, corner, vdd); vdd is None for the divider."""
    path = Path(path)
    text = text_of(path, BudgetError, "utf-8")

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise BudgetError(f"{path}: the header is not {','.join(HEADER)}")

    # both ends of each 3sigma pair
    ends = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise BudgetError(f"{path}, line {number}: {len(fields)} fields where the header has {len(HEADER)}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise BudgetError(f"{path}, line {number}: value '{value}' is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}, line {number}: value is not finite")
        if row not in ROWS:
            continue
        if unit != "%":
            raise BudgetError(f"{path}, line {number}: row {row} is in '{unit}', not in %")
        if not netlist:
            raise BudgetError(f"{path}, line {number}: row {row} names no netlist")
        try:
            corner, vdd, samples = _where(where, row, number)
        except BudgetError as error:
            raise BudgetError(f"{path}, {error}") from None
        ends.setdefault((row, corner, vdd), []).append((value, samples, netlist))

    spreads = {}
    for (row, corner, vdd), values in ends.items():
        place = f"row {row} at {corner}" + (f", {vdd:.2f} V" if vdd is not None else "")
        if len(values) != 2 or values[0][1:] != values[1][1:]:
            raise BudgetError(f"{path}: {place} has {len(values)} values, not the two ends of one 3sigma")
        (low, samples, netlist), (high, _, _) = values
        if low > high:
            raise BudgetError(f"{path}: {place} has its mean less three sigma above its mean plus three sigma")
        if samples < 2:
            raise BudgetError(f"{path}: {place} comes from {samples} sample")
        spreads[(row, corner, vdd)] = Spread((low + high) / 2, (high - low) / 6, samples, netlist)
    return spreads


def _term(spreads, row, corner, vdd=None):
    spread = spreads.get((row, corner, vdd))
    if spread is None:
        place = f"{corner}" + (f", {vdd:.2f} V" if vdd is not None else "")
        raise BudgetError(f"no value of row {row} at {place}")
    return spread


def interval(sigma, samples, confidence=CONFIDENCE):
    """Two-sided interval of the true sigma, given a sample sigma from this many samples."""
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)), sigma * math.sqrt(freedom / chi2.ppf(tail, freedom))


def corner(spreads, name):
    output = {(vdd, load): _term(spreads, row, name, vdd) for load, row in OUTPUT.items() for vdd in LINE}
    amplifier = {vdd: _term(spreads, AMPLIFIER, name, vdd) for vdd in LINE}
    divider = _term(spreads, DIVIDER, name)

    # systematic error and spread of the output
    worst_mean = max(output, key=lambda point: abs(output[point].mean))
    worst_sigma = max(output, key=lambda point: output[point].sigma)
    systematic = abs(output[worst_mean].mean)
    mismatch = 3 * output[worst_sigma].sigma
    total = REFERENCE + systematic + mismatch

    # lines that explain it
    def at(point):
        vdd, load = point
        return f"{vdd:.2f} V, {load} mA"

    offset_vdd = max(LINE, key=lambda vdd: amplifier[vdd].sigma)
    line_load = max(OUTPUT, key=lambda load: abs(output[(LINE[1], load)].mean - output[(LINE[0], load)].mean))
    load_vdd = max(LINE, key=lambda vdd: abs(output[(vdd, 10)].mean - output[(vdd, 1)].mean))
    line_change = output[(LINE[1], line_load)].mean - output[(LINE[0], line_load)].mean
    load_change = output[(load_vdd, 10)].mean - output[(load_vdd, 1)].mean
    samples = output[worst_sigma].samples
    lines = [
        Line("reference", None, None, REFERENCE, "allowance, as the benches' reference is exact"),
        Line("amplifier offset", amplifier[offset_vdd].mean, amplifier[offset_vdd].sigma, None,
             f"{amplifier[offset_vdd].samples} samples of FB - VREF over VREF, gate current included, "
             f"{offset_vdd:.2f} V, 1 mA"),
        Line("divider mismatch", -divider.mean, divider.sigma, None,
             f"{divider.samples} samples of the divider alone, ratio error with its sign turned"),
        Line("line regulation", line_change, None, None,
             f"mean at {LINE[1]:.2f} V less mean at {LINE[0]:.2f} V, {line_load} mA"),
        Line("load regulation", load_change, None, None, f"mean at 10 mA less mean at 1 mA, {load_vdd:.2f} V"),
        Line("systematic", output[worst_mean].mean, None, systematic, f"largest |mean| of the output, {at(worst_mean)}"),
        Line("mismatch", None, output[worst_sigma].sigma, mismatch,
             f"three sigma of the output from {samples} samples, {at(worst_sigma)}"),
    ]

    # sampled sigma of the output against its parts
    checks = []
    for vdd in LINE:
        sigma = output[(vdd, 1)].sigma
        low, high = interval(sigma, output[(vdd, 1)].samples)
        parts = math.hypot(amplifier[vdd].sigma, divider.sigma)
        checks.append(Check(vdd, sigma, low, high, parts))

    netlists = tuple(sorted({spread.netlist for spread in (*output.values(), *amplifier.values(), divider)}))
    return Corner(name, lines, checks, total, netlists)


def budget(spreads):
    return [corner(spreads, name) for name in CORNERS]


def _number(value, signed=False):
    if value is None:
        return ""
    return f"{value:+.3f}" if signed else f"{value:.3f}"


def table(result):
    rows = [("term", "mean %", "sigma %", "budget %", "source")]
    rows += [(line.name, _number(line.mean, True), _number(line.sigma), _number(line.share), line.source)
             for line in result.lines]
    status = "over" if result.total > LIMIT else "within"
    rows.append(("total", "", "", _number(result.total), f"{status} the limit of {LIMIT:g} %"))
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    text = [f"corner {result.name}, netlist as the run labels it: {' and '.join(result.netlists)}"]
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:4], widths[1:])]
        text.append("  " + "  ".join(cells) + "  " + row[4])
    for check in result.checks:
        verdict = "inside" if check.inside else "outside"
        text.append(
            f"  sigma check at {check.vdd:.2f} V, 1 mA: output {check.sigma:.3f} %, "
            f"{CONFIDENCE:.0%} interval {check.low:.3f} to {check.high:.3f} %, "
            f"amplifier and divider {check.parts:.3f} %, {verdict}"
        )
    return "\n".join(text)


def spread_table(spreads):
    if not spreads:
        raise BudgetError("no row of the budget was found")
    text = []
    for (row, name, vdd), spread in sorted(spreads.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or 0)):
        low, high = interval(spread.sigma, spread.samples)
        place = f"{name}" + (f", {vdd:.2f} V" if vdd is not None else "")
        text.append(
            f"{row} at {place}: mean {spread.mean:+.3f} %, sigma {spread.sigma:.3f} % from {spread.samples} samples "
            f"(netlist label {spread.netlist}), "
            f"{CONFIDENCE:.0%} interval of sigma {low:.3f} to {high:.3f} %"
        )
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m echora.budget",
        description="Untrimmed error budget of the 1.40 V output at each corner, from a signoff values.csv.",
        epilog=f"Exit status: {MET} when every corner is within {LIMIT:g} % (last line BUDGET MET), "
               f"{OVER} when a corner is above it (last line BUDGET OVER), "
               f"{UNREADABLE} when the file is missing or garbled or lacks a corner or a term (no verdict line).",
    )
    parser.add_argument("values", nargs="?", default=DEFAULT, help=f"values.csv of a signoff run (default {DEFAULT})")
    parser.add_argument("--spread", action="store_true",
                        help="print the mean and sigma of each row found, with no budget and no verdict")
    arguments = parser.parse_args(argv)

    try:
        if arguments.spread:
            print(spread_table(read(arguments.values)))
            return MET
        results = budget(read(arguments.values))
    except BudgetError as error:
        print(f"echora.budget: {error}", file=sys.stderr)
        return UNREADABLE

    print(f"Untrimmed error budget from {arguments.values}\n")
    for result in results:
        print(table(result) + "\n")
    worst = max(results, key=lambda result: result.total)
    over = [result.name for result in results if result.total > LIMIT]
    figure = f"{worst.total:.2f} % at {worst.name} against {LIMIT:g} % (goal {GOAL:g} %)"
    print(f"BUDGET OVER at {', '.join(over)}: {figure}" if over else f"BUDGET MET: {figure}")
    return OVER if over else MET


if __name__ == "__main__":
    sys.exit(main())
