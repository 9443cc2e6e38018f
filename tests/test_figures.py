import re
import shutil

import numpy as np
import pytest

from echora import figures
from echora.budget import BudgetError
from echora.figures import FigureError
from echora.wrdata import MeasurementError

TAU = 0.5e-6
PNG = b"\x89PNG\r\n\x1a\n"


def wakeup_columns(time, start=1e-6, final=1.40, enable_at=0.5e-6):
    enable = np.interp(time, [0, enable_at, enable_at + 1e-9, 1], [0, 0, 1.8, 1.8])
    output = final * (1 - np.exp(-np.clip(time - start, 0, None) / TAU))
    return {"time": time, "v(en)": enable, "v(vout)": output}


def load_step_columns(stop=13e-6, dips=((7.01e-6, 0.12),), peaks=((11.01e-6, 0.08),), before=1.40, loaded=1.395):
    # piecewise-linear VOUT with every corner on the time grid, so that its extremes are exact
    corners = [(0, before), (7e-6, before), (7.5e-6, loaded), (11e-6, loaded), (11.5e-6, before), (stop, before)]
    corners += [(at, before - depth) for at, depth in dips] + [(at, before + height) for at, height in peaks]
    corners.sort()
    at, level = np.array(corners).T
    time = np.unique(np.round(np.concatenate((np.linspace(0, stop, 2601), at)), 13))
    output = np.interp(time, at, level)
    return {"time": time, "v(vout)": output, "v(xdut.xopen.gate)": output + 0.41}


@pytest.fixture
def run(tmp_path, write, cases):
    """A run folder in signoff's layout, with records written here and inputs from the cases."""

    def builder(cells="figures_cells_extracted.spice", values="budget_met.csv"):
        root = tmp_path / "run"
        spec = root / "spec"
        for offset, corner in enumerate(figures.CORNERS):
            for bench in ("wakeup", "load_step"):
                (spec / bench / corner).mkdir(parents=True)
                shutil.copy(cases / cells, spec / bench / corner / "cells.spice")
            time = np.linspace(0, 9e-6, 4501)
            write(spec / "wakeup" / corner / "wakeup.txt", wakeup_columns(time, start=(1 + 0.2 * offset) * 1e-6))
            write(spec / "load_step" / corner / "load_step.txt", load_step_columns(dips=((7.01e-6, 0.10 + 0.02 * offset),)))
        for folder in ("tt_vdd_1.7_sample_1", "ff_vdd_1.98_sample_10"):
            (spec / "regulation" / folder).mkdir(parents=True)
            shutil.copy(cases / cells, spec / "regulation" / folder / "cells.spice")
        (spec / "divider" / "tt_sample_1").mkdir(parents=True)
        shutil.copy(cases / "figures_cells_divider.spice", spec / "divider" / "tt_sample_1" / "cells.spice")
        shutil.copy(cases / values, spec / "values.csv")
        return root

    return builder


# netlists

def cells_of(tmp_path, cases, name):
    if (cases / name).exists():
        shutil.copy(cases / name, tmp_path / "cells.spice")
    return figures.netlist(tmp_path)


def test_extracted_core_is_named(tmp_path, cases):
    extracted, schematic = cells_of(tmp_path, cases, "figures_cells_extracted.spice")
    assert extracted == {"echora_core": "Magic"}
    assert schematic == ("echora_enable", "echora_pass", "echora_divider", "echora_output_cap")
    assert figures.describe(extracted, schematic) == "core extracted by Magic, other blocks from schematics"


def test_schematic_core_is_named(tmp_path, cases):
    extracted, schematic = cells_of(tmp_path, cases, "figures_cells_schematic.spice")
    assert extracted == {}
    assert figures.describe(extracted, schematic) == "every block from its schematic"


def test_benches_that_agree_give_one_description(run):
    root = run()
    folders = figures.bench_folders(root, "regulation") + figures.bench_folders(root, "divider")
    assert figures.netlist_of(folders) == "core extracted by Magic, other blocks from schematics"


def test_benches_that_disagree_fail(run, cases):
    root = run()
    shutil.copy(cases / "figures_cells_schematic.spice", root / "spec" / "wakeup" / "ss" / "cells.spice")
    with pytest.raises(FigureError, match="echora_core from different netlists"):
        figures.netlist_of(figures.bench_folders(root, "wakeup", figures.CORNERS))


@pytest.mark.parametrize("case, message", [("figures_cells_cut.spice", "names no cell"), ("absent.spice", "no such file")])
def test_unreadable_cells_fail(tmp_path, cases, case, message):
    with pytest.raises(FigureError, match=message):
        cells_of(tmp_path, cases, case)


# run folders

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FigureError, match="not the folder of a signoff run"):
        figures.bench_folders(tmp_path / "nowhere", "wakeup", figures.CORNERS)


def test_missing_corner_folder_fails(run):
    root = run()
    shutil.rmtree(root / "spec" / "load_step" / "ss")
    with pytest.raises(FigureError, match=r"no run folder for ss \(present: ff, tt\)"):
        figures.bench_folders(root, "load_step", figures.CORNERS)


def test_missing_bench_fails(run):
    root = run()
    shutil.rmtree(root / "spec" / "divider")
    with pytest.raises(FigureError, match="did not simulate bench divider"):
        figures.bench_folders(root, "divider")


# wake-up record

def test_wakeup_record(tmp_path, write):
    time = np.linspace(0, 9e-6, 9001)
    write(tmp_path / "wakeup.txt", wakeup_columns(time))
    record = figures.wakeup_record(tmp_path)
    assert record.edge == pytest.approx(0.5005e-6, abs=1e-12)
    assert record.final == pytest.approx(1.40, abs=1e-6)
    assert record.wake == pytest.approx(1e-6 + TAU * np.log(50) - 0.5005e-6, abs=2e-9)


@pytest.mark.parametrize("damage, message", [("missing", "no such file"), ("garbled", "not a row of numbers"),
                                             ("no column", "no column v\\(vout\\)")])
def test_bad_wakeup_record_fails(tmp_path, write, spoil, damage, message):
    path = write(tmp_path / "wakeup.txt", wakeup_columns(np.linspace(0, 9e-6, 901)))
    spoil(path, damage)
    with pytest.raises(MeasurementError, match=message):
        figures.wakeup_record(tmp_path)


def test_wakeup_record_that_never_settles_fails(tmp_path, write):
    write(tmp_path / "wakeup.txt", wakeup_columns(np.linspace(0, 9e-6, 901), start=7.5e-6))
    with pytest.raises(MeasurementError, match="wakeup.txt: VOUT"):
        figures.wakeup_record(tmp_path)


# load-step record

def test_load_step_record(tmp_path, write):
    write(tmp_path / "load_step.txt", load_step_columns())
    record = figures.load_step_record(tmp_path)
    assert record.before == pytest.approx(1.40, abs=1e-9)
    assert record.undershoot == pytest.approx(0.12, abs=1e-9)
    assert record.overshoot == pytest.approx(0.08, abs=1e-9)
    assert record.lowest[0] == pytest.approx(7.01e-6, abs=1e-12)
    assert record.highest[0] == pytest.approx(11.01e-6, abs=1e-12)
    assert np.allclose(record.gate - record.output, 0.41)


@pytest.mark.parametrize("first, second", [(0.12, 0.07), (0.07, 0.12)])
def test_deepest_dip_and_highest_peak_count_either_way(tmp_path, write, first, second):
    columns = load_step_columns(dips=((7.01e-6, first), (7.3e-6, second)), peaks=((11.01e-6, second), (11.3e-6, first)))
    write(tmp_path / "load_step.txt", columns)
    record = figures.load_step_record(tmp_path)
    assert record.undershoot == pytest.approx(0.12, abs=1e-9)
    assert record.overshoot == pytest.approx(0.12, abs=1e-9)
    assert record.lowest[0] == pytest.approx(7.01e-6 if first > second else 7.3e-6, abs=1e-12)


def test_excursions_outside_the_edges_do_not_count(tmp_path, write):
    columns = load_step_columns(dips=((7.01e-6, 0.12), (12.5e-6, 0.3)), peaks=((11.01e-6, 0.08), (9e-6, 0.2)))
    write(tmp_path / "load_step.txt", columns)
    record = figures.load_step_record(tmp_path)
    assert (record.undershoot, record.overshoot) == pytest.approx((0.12, 0.08), abs=1e-9)


def test_short_load_step_record_fails(tmp_path, write):
    write(tmp_path / "load_step.txt", load_step_columns(stop=12e-6))
    with pytest.raises(MeasurementError, match="load_step.txt: window .* is not covered"):
        figures.load_step_record(tmp_path)


@pytest.mark.parametrize("damage, message", [("missing", "no such file"), ("no column", "no column v\\(xdut.xopen.gate\\)"),
                                             ("nan", "not finite")])
def test_bad_load_step_record_fails(tmp_path, write, spoil, damage, message):
    path = write(tmp_path / "load_step.txt", load_step_columns())
    spoil(path, damage)
    with pytest.raises(MeasurementError, match=message):
        figures.load_step_record(tmp_path)


# regulation points

def test_regulation_points(cases):
    points = figures.regulation_points(cases / "budget_met.csv")
    expected = {
        ("tt", 1): [(1.70, -0.2, 0.90), (1.98, -0.1, 0.75)],
        ("ss", 1): [(1.70, 0.3, 1.05), (1.98, 0.4, 0.90)],
        ("ff", 10): [(1.70, -0.6, 1.20), (1.98, -0.4, 1.05)],
    }
    for key, line in expected.items():
        for point, (vdd, mean, spread) in zip(points[key], line):
            assert point.vdd == vdd
            assert point.mean == pytest.approx(1.40 * (1 + mean / 100), abs=1e-9)
            assert point.three_sigma == pytest.approx(1.40 * spread / 100, abs=1e-9)
            assert point.samples == 10
    assert len(points) == 6


def test_regulation_missing_point_fails(cases):
    with pytest.raises(FigureError, match="no row output_error_10ma at ff, 1.98 V"):
        figures.regulation_points(cases / "budget_missing_term.csv")


def test_regulation_at_the_corners_present(cases):
    points = figures.regulation_points(cases / "budget_missing_corner.csv", ("tt", "ff"))
    assert sorted(points) == [("ff", 1), ("ff", 10), ("tt", 1), ("tt", 10)]
    with pytest.raises(FigureError, match="at ss"):
        figures.regulation_points(cases / "budget_missing_corner.csv")


def test_regulation_garbled_values_fail(cases):
    with pytest.raises(BudgetError, match="line 33"):
        figures.regulation_points(cases / "budget_garbled.csv")


# budget bars

def test_budget_bars(cases):
    bars = {bar.corner: bar for bar in figures.budget_bars(cases / "budget_met.csv")}
    expected = {"tt": (1.0, 0.50, 0.90, 2.40), "ss": (1.0, 0.40, 1.05, 2.45), "ff": (1.0, 0.60, 1.20, 2.80)}
    for corner, (reference, systematic, mismatch, total) in expected.items():
        bar = bars[corner]
        assert (bar.reference, bar.systematic, bar.mismatch, bar.total) == pytest.approx(
            (reference, systematic, mismatch, total), abs=1e-9)


def test_budget_bars_missing_term_fail(cases):
    with pytest.raises(BudgetError, match="output_error_10ma at ff, 1.98 V"):
        figures.budget_bars(cases / "budget_missing_term.csv")


# layout picture

def test_layout_picture(tmp_path, cases):
    path = tmp_path / "layout.png"
    path.write_bytes(PNG + b"rest")
    assert figures.layout(path) == path
    with pytest.raises(FigureError, match="no such file, run make layout-png"):
        figures.layout(tmp_path / "absent.png")
    with pytest.raises(FigureError, match="not a PNG"):
        figures.layout(cases / "figures_layout_garbled.png")


# figures and command line

def test_captions_name_the_run_and_the_netlist(run):
    root = run()
    for draw in (figures.wakeup, figures.load_step, figures.regulation, figures.error_budget):
        text = draw(root).texts[-1].get_text()
        assert text.startswith(f"Run {root}")
        assert "spec/values.csv" in text if draw in (figures.regulation, figures.error_budget) else ":" in text
        assert text.endswith("core extracted by Magic, other blocks from schematics")


def test_caption_of_a_schematic_run(run):
    assert figures.wakeup(run(cells="figures_cells_schematic.spice")).texts[-1].get_text().endswith(
        "every block from its schematic")


def test_regulation_axis_says_mismatch_samples(run):
    axes = figures.regulation(run()).axes[0]
    assert "of 10 mismatch samples" in axes.get_ylabel()


def test_every_picture_is_written(run, tmp_path, post):
    root = run()
    layout = tmp_path / "layout.png"
    layout.write_bytes(PNG)
    out = tmp_path / "plots"
    result = post("figures", arguments=[root, "--out", out, "--layout", layout])
    assert result.returncode == 0, result.stderr
    for name in ("wakeup", "load_step", "regulation", "budget"):
        data = (out / f"{name}.png").read_bytes()
        assert data.startswith(PNG) and len(data) < figures.LARGEST


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "spec" / "load_step" / "ff" / "load_step.txt").write_text("time v(vout)\n"), "load_step.png: "),
    (lambda root: shutil.rmtree(root / "spec"), "not the folder of a signoff run"),
    (lambda root: (root / "spec" / "values.csv").unlink(), "regulation.png: .*values.csv: no such file"),
    (lambda root: (root / "layout.png").unlink(), "no such file, run make layout-png"),
])
def test_a_failure_writes_no_picture(run, tmp_path, post, damage, message):
    root = run()
    (root / "layout.png").write_bytes(PNG)
    damage(root)
    out = tmp_path / "plots"
    result = post("figures", arguments=[root, "--out", out, "--layout", root / "layout.png"])
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


def test_oversized_picture_fails(run, monkeypatch):
    monkeypatch.setattr(figures, "LARGEST", 1000)
    with pytest.raises(FigureError, match="more than 1 kB"):
        figures.render(figures.error_budget(run()))
