import numpy as np
import pytest


@pytest.fixture
def record(tmp_path, write, grid, ripple):
    def writer(current=True):
        time = grid(10e-6)
        enable = np.interp(time, [0, 1e-6, 1.001e-6, 1], [0, 0, 1.8, 1.8])
        output = 1.4 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6)) + ripple(time, 1e-3)
        step = np.interp(time, [0, 6e-6, 6.01e-6, 8e-6, 8.01e-6, 1], [1e-3, 1e-3, 10e-3, 10e-3, 1e-3, 1e-3])
        output -= 0.15 * (step - 1e-3) / 9e-3 * np.exp(-np.clip(time - 6e-6, 0, None) / 0.2e-6) * (time < 8e-6)
        columns = {"time": time, "v(en)": enable, "v(vout)": output, "v(gate)": output + 0.7}
        if current:
            columns["i(vstep)"] = step
        return write(tmp_path / "function.txt", columns)

    return writer


def is_small_png(path):
    data = path.read_bytes()
    return data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


def test_wake_up_alone(record, tmp_path, post):
    image = tmp_path / "wakeup.png"
    result = post("plot", arguments=[record(current=False), image])
    assert result.returncode == 0, result.stderr
    assert is_small_png(image)


def test_wake_up_and_load_step(record, tmp_path, post):
    image = tmp_path / "function.png"
    result = post("plot", arguments=[record(), image, "--step", 5.8, 8.5])
    assert result.returncode == 0, result.stderr
    assert is_small_png(image)


def test_step_window_outside_the_record_fails(record, tmp_path, post):
    image = tmp_path / "function.png"
    result = post("plot", arguments=[record(), image, "--step", 12, 14])
    assert result.returncode != 0
    assert "holds no data" in result.stderr
    assert not image.exists()


def test_missing_gate_column_fails(tmp_path, write, grid, post):
    time = grid(2e-6)
    path = write(tmp_path / "partial.txt", {"time": time, "v(en)": 0 * time, "v(vout)": 0 * time})
    result = post("plot", arguments=[path, tmp_path / "partial.png"])
    assert result.returncode != 0
    assert "no column v(gate)" in result.stderr
