import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def wrdata_text(columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e}  " for value in row) for row in data]
    return "\n".join(lines) + "\n"


def ac_text(frequency, columns):
    """An .ac wrdata record: frequency, then each vector as real and imaginary columns."""
    names = list(columns)
    widths = [max(16, len(name) + 2) for name in names]
    lines = [" frequency       " + "".join(f"{name:<{width}}{name:<{width}}" for name, width in zip(names, widths))]
    for index, value in enumerate(frequency):
        fields = [value]
        for name in names:
            fields += [columns[name][index].real, columns[name][index].imag]
        lines.append(" " + "".join(f"{field: .10e}  " for field in fields))
    return "\n".join(lines) + "\n"


def uneven_time(stop, seed=1, shortest=0.02e-9, longest=4e-9):
    # log-uniform steps with the corners of every 10 MHz clock edge on the grid, as ngspice's breakpoints do
    generator = np.random.default_rng(seed)
    count = int(2 * stop / np.sqrt(shortest * longest)) + 10
    steps = np.exp(generator.uniform(np.log(shortest), np.log(longest), count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    edges = np.arange(0.0, stop, 50e-9)
    time = np.unique(np.concatenate((time, edges, edges + 1e-9)))

    # Drop points that would print the same time at eight digits.
    time = time[np.concatenate(([True], np.diff(time) > 1e-12))]
    time = time[time < stop - 1e-12]
    return np.append(time, stop)


def clock_ripple(time, amplitude):
    phase = np.mod(time, 100e-9)
    return amplitude * np.interp(phase, [0, 1e-9, 50e-9, 51e-9, 100e-9], [-1, 1, 1, -1, -1])


def spoil_file(path, damage, row=None, nan_column=1, columns_kept=2, keep_until=0.0, keep_rows=None):
    """Damage a wrdata file in one of the ways that a measurement must refuse."""
    path = Path(path)
    if damage == "missing":
        path.unlink()
        return
    if damage == "empty":
        path.write_text("")
        return

    lines = path.read_text().splitlines()
    row = len(lines) // 2 if row is None else row
    if damage == "garbled":
        lines[row] = lines[row].replace("e", "#", 1)
    elif damage == "nan":
        fields = lines[row].split()
        fields[nan_column] = "nan"
        lines[row] = " ".join(fields)
    elif damage == "backwards":
        lines[row], lines[row + 1] = lines[row + 1], lines[row]
    elif damage == "no column":
        lines = [" ".join(line.split()[:columns_kept]) for line in lines]
    elif damage == "short" and keep_rows is not None:
        lines = lines[:1 + keep_rows]
    elif damage == "short":
        lines = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= keep_until]
    else:
        raise ValueError(f"no such damage: {damage}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def spoil():
    return spoil_file


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def write():
    def writer(path, columns):
        Path(path).write_text(wrdata_text(columns))
        return Path(path)

    return writer


@pytest.fixture
def post():
    def runner(module, folder=None, arguments=()):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if folder is not None:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run(
            [sys.executable, "-m", f"echora.{module}", *map(str, arguments)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
        )

    return runner


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


@pytest.fixture
def parse():
    return figures


@pytest.fixture
def grid():
    return uneven_time


@pytest.fixture
def ripple():
    return clock_ripple
