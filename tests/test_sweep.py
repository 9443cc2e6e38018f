import csv
import math
import re
import shutil

import numpy as np
import pytest

from echora import sweep
from echora.sweep import FREQUENCIES, MODEL_LIMIT, fit_figures, fit_folder, header_facts, lowest, point_rejection, timing
from echora.wrdata import MeasurementError


def tone_run(frequency, gain, phase=-0.7, seed=1):
    """A sweep record over the saved part of the run, sampled unevenly at about a hundred points a period."""
    settings = timing(frequency)
    period = 1 / frequency
    generator = np.random.default_rng(seed)
    steps = np.exp(generator.uniform(np.log(period / 300), np.log(period / 60), 400 * (settings["periods"] + 2)))
    time = settings["run_save"] + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < settings["run_stop"] - 1e-3 * period], settings["run_stop"])
    omega = 2 * np.pi * frequency
    vin = 1.70 + 0.02 * np.sin(omega * (time - settings["tone_start"]))
    vout = 1.40 + gain * 0.02 * np.sin(omega * (time - settings["tone_start"]) + phase)
    return {"time": time, "v(vin)": vin, "v(vout)": vout}, settings["periods"]


@pytest.mark.parametrize("frequency, gain, expected", [(10e3, 1 / 20, 26.02), (1e6, 1 / 100, 40.0), (50e6, 1 / 10, 20.0)])
def test_known_attenuation(tmp_path, write, frequency, gain, expected):
    columns, periods = tone_run(frequency, gain)
    path = write(tmp_path / "sweep.txt", columns)
    assert point_rejection(path, frequency, periods) == pytest.approx(expected, abs=0.01)


def test_swapped_input_and_output_turn_negative(tmp_path, write):
    columns, periods = tone_run(20e3, 1 / 20)
    columns["v(vin)"], columns["v(vout)"] = columns["v(vout)"], columns["v(vin)"]
    path = write(tmp_path / "sweep.txt", columns)
    assert point_rejection(path, 20e3, periods) == pytest.approx(-26.02, abs=0.01)


def test_only_the_read_window_counts(tmp_path, write):
    columns, periods = tone_run(100e3, 1 / 20)
    early = columns["time"] < columns["time"][-1] - (periods + 0.5) / 100e3
    columns["v(vout)"][early] += 0.05 * np.sin(2 * np.pi * 100e3 * columns["time"][early])
    path = write(tmp_path / "sweep.txt", columns)
    assert point_rejection(path, 100e3, periods) == pytest.approx(26.02, abs=0.01)


def test_tone_at_another_frequency_is_not_counted(tmp_path, write):
    columns, periods = tone_run(1e6, 1 / 20)
    columns["v(vout)"] += 5e-3 * np.sin(2 * np.pi * 10e6 * columns["time"])
    path = write(tmp_path / "sweep.txt", columns)
    assert point_rejection(path, 1e6, periods) == pytest.approx(26.02, abs=0.01)


def test_missing_input_tone_fails(tmp_path, write):
    columns, periods = tone_run(1e6, 1 / 20)
    columns["v(vin)"] = np.full_like(columns["time"], 1.70)
    path = write(tmp_path / "sweep.txt", columns)
    with pytest.raises(MeasurementError, match="v\\(vin\\) carries only"):
        point_rejection(path, 1e6, periods)


@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing", "no such file"),
        ("empty", "empty"),
        ("garbled", "not a row of numbers"),
        ("nan", "not finite"),
        ("no column", "no column v\\(vout\\)"),
        ("short", "not covered"),
    ],
)
def test_damaged_record_fails(tmp_path, write, spoil, damage, message):
    columns, periods = tone_run(50e3, 1 / 20)
    path = write(tmp_path / "sweep.txt", columns)
    spoil(path, damage, nan_column=2, keep_rows=len(columns["time"]) // 2)
    with pytest.raises(MeasurementError, match=message):
        point_rejection(path, 50e3, periods)


def test_points_run_from_10_khz_to_50_mhz_in_a_1_2_5_series():
    assert FREQUENCIES[0] == pytest.approx(10e3) and FREQUENCIES[-1] == pytest.approx(50e6)
    assert len(FREQUENCIES) == 12
    for low, high in zip(FREQUENCIES[:-1], FREQUENCIES[1:]):
        assert high / low == pytest.approx(2) or high / low == pytest.approx(2.5)
    for decade in range(4, 7):
        assert sum(10**decade <= frequency < 10 ** (decade + 1) for frequency in FREQUENCIES) >= 3


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_timing_reads_whole_periods_after_the_lead_in(frequency):
    settings = timing(frequency)
    period = 1 / frequency
    window = settings["periods"] * period
    read_from = settings["run_stop"] - window
    assert window >= max(2e-6, 2 * period) * (1 - 1e-9)
    assert read_from - settings["tone_start"] >= max(2e-6, period) * (1 - 1e-6)
    assert (read_from - settings["tone_start"]) * frequency == pytest.approx(
        round((read_from - settings["tone_start"]) * frequency), abs=1e-6)
    assert settings["run_save"] < read_from
    assert settings["run_step"] <= period / 100


def test_lowest_point_in_either_order():
    low_first = {1e6: (26.0, ""), 2e6: (28.0, ""), 10e6: (20.0, "")}
    low_last = {1e6: (28.0, ""), 2e6: (26.0, ""), 10e6: (20.0, "")}
    assert lowest(low_first) == (1e6, 26.0)
    assert lowest(low_last) == (2e6, 26.0)


def test_lowest_skips_failed_points_and_those_outside_the_model():
    results = {1e6: (None, "ngspice failed"), 5e6: (27.0, ""), 20e6: (21.0, "")}
    assert lowest(results) == (5e6, 27.0)
    assert lowest({20e6: (21.0, "")}) is None
    assert MODEL_LIMIT == pytest.approx(5e6)


# fit run

def make_fit(root, corner="ff_vdd_1.7", log="rejection_transistors_db = 28.71\nrejection_5mhz_transistors_db = 26.31\n"):
    folder = root / "fit" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ff\n.option seed=1\n.temp 100\n.param vdd=1.7\n.param vref=0.7\n")
    (folder / "model.spice").write_text("* no cells\n")
    (folder / "command.log").write_text(log)
    return root / "fit"


def test_fit_run_is_found_and_read(tmp_path):
    folder = fit_folder(make_fit(tmp_path))
    assert folder.name == "ff_vdd_1.7"
    assert header_facts(folder / "header.spice") == {"corner": "ff", "vdd": 1.7, "temp": 100.0}
    assert fit_figures(folder, ["rejection_transistors_db", "rejection_5mhz_transistors_db"]) == {
        "rejection_transistors_db": 28.71, "rejection_5mhz_transistors_db": 26.31}


def test_missing_or_doubled_fit_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="has not run there"):
        fit_folder(tmp_path)
    make_fit(tmp_path)
    shutil.copytree(tmp_path / "fit/spec/model/ff_vdd_1.7", tmp_path / "fit/spec/model/ff")
    with pytest.raises(MeasurementError, match="2 model runs"):
        fit_folder(tmp_path / "fit")


@pytest.mark.parametrize(
    "log, message",
    [
        ("rejection_transistors_db = 28.71\n", "printed no rejection_5mhz_transistors_db"),
        ("rejection_transistors_db = nan\nrejection_5mhz_transistors_db = 26.31\n", "printed no rejection_transistors_db"),
        ("", "printed no rejection_transistors_db, rejection_5mhz_transistors_db"),
    ],
)
def test_fit_log_without_the_transistor_figures_fails(tmp_path, log, message):
    folder = fit_folder(make_fit(tmp_path, log=log))
    with pytest.raises(MeasurementError, match=message):
        fit_figures(folder, ["rejection_transistors_db", "rejection_5mhz_transistors_db"])


def test_header_without_a_supply_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ff\n.temp 100\n.param vref=0.7\n")
    with pytest.raises(MeasurementError, match="param vdd"):
        header_facts(path)


# results

def test_failed_point_is_kept_in_the_records(tmp_path):
    results = {frequency: (30.0 - math.log10(frequency), "") for frequency in FREQUENCIES}
    results[2e6] = (None, "2mhz: ngspice exited with 1")
    facts = {"corner": "ff", "vdd": 1.7, "temp": 100.0}
    transistors = {1e6: 28.71, 5e6: 26.31}

    sweep.write_csv(tmp_path / "sweep.csv", results)
    rows = list(csv.DictReader(open(tmp_path / "sweep.csv")))
    assert len(rows) == len(FREQUENCIES)
    failed = [row for row in rows if row["status"] == "failed"]
    assert [row["frequency_hz"] for row in failed] == ["2e+06"]
    assert failed[0]["rejection_db"] == "" and "exited" in failed[0]["error"]
    assert {row["range"] for row in rows if float(row["frequency_hz"]) > 5e6} == {"outside model"}

    text = sweep.summary_text("build/sweep/fit/spec/model/ff_vdd_1.7", facts, results, transistors)
    assert "failed points: 2 MHz" in text
    assert re.search(r"2 MHz\s+failed", text)
    assert "transistors at 1 MHz: 28.71 dB" in text

    image = tmp_path / "sweep.png"
    sweep.draw(image, facts, results, transistors, "build/sweep/fit")
    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150_000


def test_points_that_fail_to_simulate_make_the_sweep_fail(tmp_path, monkeypatch):
    # a netlist with no cells stops every ngspice run at once
    fit = make_fit(tmp_path)
    monkeypatch.setattr(sweep, "FREQUENCIES", (1e6, 5e6))
    out = tmp_path / "sweep"
    image = tmp_path / "sweep.png"
    code = sweep.main([str(fit), str(out), str(image), "--jobs", "2"])
    assert code != 0
    rows = list(csv.DictReader(open(out / "sweep.csv")))
    assert [row["status"] for row in rows] == ["failed", "failed"]
    assert "failed points: 1 MHz, 5 MHz" in (out / "summary.txt").read_text()
    assert image.exists()
