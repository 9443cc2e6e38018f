import re

import numpy as np
import pytest

from echora.rejection import rejection_db
from echora.wrdata import MeasurementError


def ripple_run(grid, ripple, frequency, gain, stop=6e-6, phase=-0.7):
    time = grid(stop, seed=int(frequency / 1e6))
    vin = 1.70 + 0.02 * np.sin(2 * np.pi * frequency * time) + ripple(time, 1e-3)
    vout = 1.40 + gain * 0.02 * np.sin(2 * np.pi * frequency * time + phase) + ripple(time, 2e-3)
    return {"time": time, "v(vin)": vin, "v(vout)": vout}


@pytest.fixture
def folder(tmp_path, write, grid, ripple):
    write(tmp_path / "rejection_1mhz.txt", ripple_run(grid, ripple, 1e6, 1 / 20))
    write(tmp_path / "rejection_5mhz.txt", ripple_run(grid, ripple, 5e6, 1 / 10))
    return tmp_path


def test_known_attenuations(folder, post, parse):
    result = post("rejection", folder)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert set(figures) == {"rejection_db", "rejection_5mhz_db"}
    assert figures["rejection_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["rejection_5mhz_db"] == pytest.approx(20.00, abs=0.01)


def test_swapped_input_and_output_turn_negative(tmp_path, write, grid, ripple):
    columns = ripple_run(grid, ripple, 1e6, 1 / 20)
    columns["v(vin)"], columns["v(vout)"] = columns["v(vout)"], columns["v(vin)"]
    path = write(tmp_path / "swapped.txt", columns)
    assert rejection_db(path, 1e6) == pytest.approx(-26.02, abs=0.01)


def test_only_the_last_window_counts(tmp_path, write, grid, ripple):
    columns = ripple_run(grid, ripple, 1e6, 1 / 20)
    early = columns["time"] < 3.5e-6
    columns["v(vout)"][early] += 0.05 * np.sin(2 * np.pi * 1e6 * columns["time"][early])
    path = write(tmp_path / "early.txt", columns)
    assert rejection_db(path, 1e6) == pytest.approx(26.02, abs=0.01)


def test_output_tone_at_another_frequency_is_not_counted(tmp_path, write, grid, ripple):
    columns = ripple_run(grid, ripple, 1e6, 1 / 20)
    columns["v(vout)"] += 5e-3 * np.sin(2 * np.pi * 5e6 * columns["time"])
    path = write(tmp_path / "other.txt", columns)
    assert rejection_db(path, 1e6) == pytest.approx(26.02, abs=0.01)


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:20] + " x1.0"
    path.write_text("\n".join(lines) + "\n")


def insert_nan(path):
    lines = path.read_text().splitlines()
    fields = lines[-10].split()
    fields[2] = "nan"
    lines[-10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def reverse_time(path):
    lines = path.read_text().splitlines()
    lines[-20], lines[-21] = lines[-21], lines[-20]
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")


def truncate(path):
    lines = path.read_text().splitlines()
    keep = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= 1.5e-6]
    path.write_text("\n".join(keep) + "\n")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda path: path.unlink(), "no such file"),
        (lambda path: path.write_text(""), "empty"),
        (garble, "not a row of numbers"),
        (insert_nan, "not finite"),
        (reverse_time, "does not increase"),
        (drop_column, "no column v\\(vout\\)"),
        (truncate, "not covered"),
    ],
)
@pytest.mark.parametrize("file", ["rejection_1mhz.txt", "rejection_5mhz.txt"])
def test_damaged_input_fails(folder, post, damage, message, file):
    damage(folder / file)
    result = post("rejection", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert file in result.stderr
    assert re.search(message, result.stderr)


def test_missing_input_tone_fails(tmp_path, write, grid, ripple):
    columns = ripple_run(grid, ripple, 1e6, 1 / 20)
    columns["v(vin)"] = 1.70 + ripple(columns["time"], 1e-3)
    path = write(tmp_path / "flat.txt", columns)
    with pytest.raises(MeasurementError, match="v\\(vin\\) carries only"):
        rejection_db(path, 1e6)


def test_unset_signoff_dir_fails(post):
    result = post("rejection")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
