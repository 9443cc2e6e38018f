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


# damage near the end, inside the lock-in window
@pytest.mark.parametrize(
    "damage, row, message",
    [
        ("missing", None, "no such file"),
        ("empty", None, "empty"),
        ("garbled", None, "not a row of numbers"),
        ("nan", -10, "not finite"),
        ("backwards", -21, "does not increase"),
        ("no column", None, "no column v\\(vout\\)"),
        ("short", None, "not covered"),
    ],
)
@pytest.mark.parametrize("file", ["rejection_1mhz.txt", "rejection_5mhz.txt"])
def test_damaged_input_fails(folder, post, spoil, damage, row, message, file):
    spoil(folder / file, damage, row=row, nan_column=2, keep_until=1.5e-6)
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
