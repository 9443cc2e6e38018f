import re

import numpy as np
import pytest

from echora.wakeup import wake_time
from echora.wrdata import MeasurementError

TAU = 0.5e-6


def enable_edge(time, at=1e-6, high=1.8, edge=1e-9):
    return np.interp(time, [0, at, at + edge, time[-1] + 1], [0, 0, high, high])


def settling(time, at=1e-6, final=1.40, tau=TAU):
    rise = np.clip(time - at, 0, None)
    return final * (1 - np.exp(-rise / tau))


def brute_force(signal, edge=1.0005e-6, stop=8e-6):
    fine = np.arange(0, stop, 0.01e-9)
    values = signal(fine)
    final = values[fine >= stop - 1e-6].mean()
    outside = np.flatnonzero(np.abs(values - final) > 0.02 * final)
    return fine[outside[-1]] - edge


def test_exponential_settling(grid, ripple):
    time = grid(8e-6)
    signal = lambda t: settling(t) + ripple(t, 0.5e-3)
    measured = wake_time(time, enable_edge(time), signal(time))
    assert measured == pytest.approx(brute_force(signal), abs=0.1e-9)
    assert measured == pytest.approx(TAU * np.log(50), abs=10e-9)


def test_edge_is_taken_at_half_of_the_final_enable_level(grid):
    time = grid(8e-6)
    enable = np.interp(time, [0, 1.0e-6, 1.2e-6, 9e-6], [0, 0, 2.0, 2.0])
    output = settling(time, at=1.1e-6)
    assert wake_time(time, enable, output) == pytest.approx(TAU * np.log(50), abs=1e-9)


def test_first_rising_edge_counts(grid):
    time = grid(8e-6)
    enable = np.interp(time, [0, 0.5e-6, 0.501e-6, 0.7e-6, 0.701e-6, 1e-6, 1.001e-6, 9e-6], [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    output = settling(time, at=1.2e-6)
    assert wake_time(time, enable, output) == pytest.approx(0.7005e-6 + TAU * np.log(50), abs=3e-9)


def test_falling_edge_is_not_taken_for_the_rise(grid):
    time = grid(8e-6)
    enable = np.interp(time, [0, 0.5e-6, 0.501e-6, 1e-6, 1.001e-6, 9e-6], [1.8, 1.8, 0, 0, 1.8, 1.8])
    output = settling(time, at=1.0005e-6)
    assert wake_time(time, enable, output) == pytest.approx(TAU * np.log(50), abs=3e-9)


@pytest.mark.parametrize("first, second", [(1.30, 1.50), (1.50, 1.30)], ids=["low then high", "high then low"])
def test_last_excursion_counts_in_either_direction(first, second):
    # piecewise-linear output whose last excursion ends at 3.5 us, entering the band over 0.1 us
    time = np.array([0, 1e-6, 1.001e-6, 2e-6, 2.4e-6, 3e-6, 3.4e-6, 3.6e-6, 8e-6])
    enable = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    output = np.array([0, 0, 0, first, 1.40, second, second, 1.40, 1.40])
    edge = 1.0005e-6
    entry = 3.4e-6 + (abs(second - 1.40) - 0.028) / abs(second - 1.40) * 0.2e-6
    assert wake_time(time, enable, output) == pytest.approx(entry - edge, abs=1e-12)


@pytest.mark.parametrize(
    "enable, output, message",
    [
        (lambda t: 0 * t, lambda t: settling(t), "not high"),
        (lambda t: 1.8 + 0 * t, lambda t: settling(t), "never rises"),
        (lambda t: enable_edge(t, at=7.5e-6), lambda t: settling(t), "inside the final window"),
        (lambda t: enable_edge(t), lambda t: 0 * t, "VOUT ends at"),
        (lambda t: enable_edge(t), lambda t: settling(t) + 0.1 * ((t > 7.3e-6) & (t < 7.35e-6)), "does not settle"),
        (lambda t: enable_edge(t), lambda t: 1.4 + 0 * t, "never leaves 2 %"),
        (lambda t: enable_edge(t), lambda t: settling(t) + 0.1 * (t > 7.99e-6), "ends outside"),
    ],
)
def test_undecidable_wake_up_fails(grid, enable, output, message):
    time = grid(8e-6)
    with pytest.raises(MeasurementError, match=message):
        wake_time(time, enable(time), output(time))


def test_record_shorter_than_the_final_window_fails(grid):
    time = grid(0.8e-6)
    with pytest.raises(MeasurementError, match="too short"):
        wake_time(time, enable_edge(time, at=0.1e-6), settling(time, at=0.1e-6))


@pytest.fixture
def folder(tmp_path, write, grid, ripple):
    time = grid(8e-6)
    write(tmp_path / "wakeup.txt", {"time": time, "v(en)": enable_edge(time), "v(vout)": settling(time) + ripple(time, 0.5e-3)})
    return tmp_path


def test_command_line(folder, post, parse, ripple):
    result = post("wakeup", folder)
    assert result.returncode == 0, result.stderr
    expected = brute_force(lambda t: settling(t) + ripple(t, 0.5e-3))
    assert parse(result.stdout) == {"wake_us": pytest.approx(expected * 1e6, abs=0.001)}


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing", "no such file"),
        ("empty", "empty"),
        ("garbled", "not a row of numbers"),
        ("nan", "not finite"),
        ("backwards", "does not increase"),
        ("no column", "no column v\\(vout\\)"),
        ("short", "too short"),
    ],
)
def test_damaged_input_fails(folder, post, spoil, damage, message):
    spoil(folder / "wakeup.txt", damage, nan_column=2, keep_rows=2)
    result = post("wakeup", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "wakeup.txt" in result.stderr
    assert re.search(message, result.stderr)
