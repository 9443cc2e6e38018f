import numpy as np
import pytest

from echora.lockin import phasor
from echora.wrdata import MeasurementError


@pytest.fixture
def record(grid, ripple):
    time = grid(4e-6)
    return time, ripple(time, 3e-3)


def test_amplitude_and_phase_of_a_cosine(record):
    time, clock = record
    signal = 1.4 + clock + 1e-3 * np.cos(2 * np.pi * 1e6 * time + np.radians(30))
    value = phasor(time, signal, 1e6, 2e-6, 4e-6)
    assert abs(value) == pytest.approx(1e-3, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(30, abs=0.1)


def test_sine_from_zero_lags_by_90_degrees(record):
    time, _ = record
    value = phasor(time, 0.2e-6 * np.sin(2 * np.pi * 2.5e6 * time), 2.5e6, 2e-6, 4e-6)
    assert abs(value) == pytest.approx(0.2e-6, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-90, abs=0.1)


def test_neighbouring_tones_do_not_leak(record):
    time, clock = record
    tones = {0.5e6: 2e-3, 1e6: 1e-3, 1.5e6: 4e-3, 4e6: 0.5e-3}
    signal = 1.7 + clock + sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in tones.items())
    for frequency, amplitude in tones.items():
        assert abs(phasor(time, signal, frequency, 2e-6, 4e-6)) == pytest.approx(amplitude, rel=2e-3)


def test_window_with_a_fraction_of_a_period_fails(record):
    time, _ = record
    with pytest.raises(MeasurementError, match="not a whole number"):
        phasor(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 2.25e-6, 4e-6)


def test_window_shorter_than_a_period_fails(record):
    time, _ = record
    with pytest.raises(MeasurementError, match="not a whole number"):
        phasor(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 3.9e-6, 4e-6)


def test_window_outside_the_record_fails(record):
    time, _ = record
    with pytest.raises(MeasurementError, match="not covered"):
        phasor(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 3e-6, 5e-6)
    with pytest.raises(MeasurementError, match="not covered"):
        phasor(time + 1e-6, np.sin(2 * np.pi * 1e6 * time), 1e6, 0.0, 2e-6)


def test_bad_frequency_fails(record):
    time, _ = record
    with pytest.raises(MeasurementError, match="not positive"):
        phasor(time, np.sin(time), 0.0, 2e-6, 4e-6)


def test_command_line(tmp_path, write, record, post, parse):
    time, clock = record
    write(tmp_path / "tone.txt", {"time": time, "v(vout)": 1.4 + clock + 2e-3 * np.cos(2 * np.pi * 5e6 * time - 1.0)})
    result = post("lockin", arguments=[tmp_path / "tone.txt", "v(vout)", 5e6])
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["amplitude"] == pytest.approx(2e-3, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(np.degrees(-1.0), abs=0.1)


def test_command_line_fails_on_a_missing_column(tmp_path, write, record, post):
    time, clock = record
    write(tmp_path / "tone.txt", {"time": time, "v(vout)": clock})
    result = post("lockin", arguments=[tmp_path / "tone.txt", "v(vin)", 5e6])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no column v(vin)" in result.stderr
