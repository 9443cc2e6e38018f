import csv
import io
import itertools
import math
import re
import shutil
import struct

import pytest

from echora import capacitance
from echora.capacitance import CAPACITANCES, CORNERS, LOADS, CapacitanceError, collect, read_values

# Each point gets the three offsets in another order, so the worst corner moves round and the
# best and middle corners swap as well.
OFFSETS = list(itertools.permutations((0.0, 2.5, 6.0)))
HOLE = ("ss", 680e-12, 0.0)


def where(corner, cext, iload):
    return f"{corner} cext={cext!r} iload={iload!r}"


def folder_name(corner, cext, iload):
    return f"{corner}_cext_{cext!r}_iload_{iload!r}"


def expected_worst():
    """Worst margin and corner at each (cext, iload), and every run's margin."""
    worst, margins = {}, {}
    for index, (cext, iload) in enumerate(itertools.product(CAPACITANCES, LOADS)):
        base = 90.0 - 0.05 * cext * 1e12 - 10 * LOADS.index(iload)
        offsets = dict(zip(CORNERS, OFFSETS[index % len(OFFSETS)]))
        for corner in CORNERS:
            margins[(corner, cext, iload)] = base + offsets[corner]
        worst[(cext, iload)] = (base, min(CORNERS, key=offsets.get))
    return worst, margins


def write_run(root, drop=(), extra=(), post_log=None):
    """A make capacitance run folder with its values.csv, leaving out the runs in drop."""
    _, margins = expected_worst()
    rows = [["row", "where", "value", "unit", "netlist"], ["rejection", "ff vdd=1.7", "31.2163", "dB", "schematic"]]
    for key, margin in margins.items():
        if key in drop:
            continue
        for row in ("phase_margin", "phase_margin_no_load"):
            rows.append([row, where(*key), f"{margin:.4f}", "deg", "schematic"])
    rows += extra
    out = io.StringIO()
    csv.writer(out, lineterminator="\n").writerows(rows)
    (root / "spec").mkdir(parents=True, exist_ok=True)
    (root / "spec" / "values.csv").write_text(out.getvalue())

    # run folders for the runs without a value
    for key in drop:
        if post_log is not None:
            folder = root / "spec" / "loop" / folder_name(*key)
            folder.mkdir(parents=True)
            shutil.copy(post_log, folder / "post.log")
    return root


def table_cell(text, cext, iload):
    # eight characters of cext, then a column of 24 for each load
    label = f"{cext * 1e12:g} pF"
    line = next(line for line in text.splitlines() if line[:8].strip() == label)
    start = 8 + 24 * LOADS.index(iload)
    return line[start:start + 24].strip()


@pytest.fixture
def hole_log(cases):
    return cases / "capacitance_post.log"


# worst over the corners

def test_grid_is_that_of_make_capacitance():
    assert CORNERS == ("tt", "ss", "ff")
    assert LOADS == (0.0, 1e-3, 10e-3)
    assert CAPACITANCES == pytest.approx((0.0, 100e-12, 220e-12, 330e-12, 470e-12, 680e-12), rel=1e-12, abs=0)


def test_offsets_put_the_worst_at_every_corner_in_both_orders():
    worst, margins = expected_worst()
    assert {corner for _, corner in worst.values()} == set(CORNERS)
    orders = {tuple(sorted(CORNERS, key=lambda corner: margins[(corner, cext, iload)])) for cext, iload in worst}
    assert len(orders) == 6


def test_worst_corner_at_every_point(tmp_path):
    run = write_run(tmp_path / "run")
    values, netlists = read_values(run / "spec" / "values.csv")
    assert netlists == {"schematic"}
    assert len(values) == len(CORNERS) * len(CAPACITANCES) * len(LOADS)

    worst, _ = expected_worst()
    points = collect(values)
    assert len(points) == len(worst)
    for point in points:
        margin, corner = point.worst
        assert margin == pytest.approx(worst[(point.cext, point.iload)][0], abs=1e-9)
        assert corner == worst[(point.cext, point.iload)][1]


def test_table_names_each_worst_corner(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    assert capacitance.main([str(run), str(tmp_path / "plot.png")]) == 0
    text = capsys.readouterr().out
    assert (run / "capacitance.txt").read_text() == text
    assert f"run: {run}" in text
    assert "every run gave a value" in text

    worst, _ = expected_worst()
    for (cext, iload), (margin, corner) in worst.items():
        assert table_cell(text, cext, iload) == f"{margin:.1f} {corner}"


# runs without a value

def test_run_without_a_value_is_reported_with_its_reason(tmp_path, capsys, hole_log):
    run = write_run(tmp_path / "run", drop=[HOLE], post_log=hole_log)
    assert capacitance.main([str(run), str(tmp_path / "plot.png")]) == 0
    text = capsys.readouterr().out

    assert table_cell(text, 680e-12, 0.0) == "no value at ss"
    reason = [line for line in text.splitlines() if line.startswith("  ss, 680 pF, 0 mA: ")]
    assert len(reason) == 1
    assert "phase of T is -187.4 deg at 1 MHz" in reason[0]
    assert "note:" not in reason[0]
    assert str(run / "spec" / "loop" / folder_name(*HOLE) / "post.log") in reason[0]


def test_point_with_a_corner_missing_has_no_worst(tmp_path, hole_log):
    run = write_run(tmp_path / "run", drop=[HOLE], post_log=hole_log)
    values, _ = read_values(run / "spec" / "values.csv")
    point = next(point for point in collect(values) if (point.cext, point.iload) == (680e-12, 0.0))
    assert point.missing == ["ss"]
    assert point.worst is None


def test_run_without_a_value_is_not_drawn_as_zero(tmp_path, hole_log):
    run = write_run(tmp_path / "run", drop=[HOLE], post_log=hole_log)
    values, _ = read_values(run / "spec" / "values.csv")
    figure = capacitance.draw(tmp_path / "plot.png", collect(values), run)
    axes = figure.axes[0]

    line = next(line for line in axes.get_lines() if line.get_label() == "0 mA")
    assert math.isnan(line.get_ydata()[-1])
    assert all(not math.isnan(value) for value in line.get_ydata()[:-1])

    # the open marker sits on the bottom edge in axes units, not at 0 deg
    holes = [line for line in axes.get_lines() if line.get_markerfacecolor() == "none"]
    assert len(holes) == 1
    assert list(holes[0].get_xdata()) == [680.0]
    assert holes[0].get_transform() != axes.transData
    assert axes.get_ylim()[0] > 0


def test_run_at_one_corner_alone_is_drawn_as_holes(tmp_path, capsys):
    _, margins = expected_worst()
    run = write_run(tmp_path / "run", drop=[key for key in margins if key[0] != "ff"])
    assert capacitance.main([str(run), str(tmp_path / "plot.png")]) == 0
    text = capsys.readouterr().out
    assert table_cell(text, 0.0, 10e-3) == "no value at tt, ss"
    assert (tmp_path / "plot.png").exists()

    # the corner table still shows what ff measured
    line = next(line for line in text.splitlines()[text.splitlines().index("margin in deg at each corner"):]
                if line[:8].strip() == "330 pF")
    expected = [f"{margins[('ff', 330e-12, iload)]:.1f}" for iload in LOADS]
    assert line.split()[2:] == ["-", "-", expected[0], "-", "-", expected[1], "-", "-", expected[2]]


def test_run_without_a_folder_or_post_log(tmp_path, capsys):
    gone = ("tt", 0.0, 1e-3)
    run = write_run(tmp_path / "run", drop=[HOLE, gone])
    (run / "spec" / "loop" / folder_name(*HOLE)).mkdir(parents=True)
    assert capacitance.main([str(run), str(tmp_path / "plot.png")]) == 0
    text = capsys.readouterr().out
    assert "  tt, 0 pF, 1 mA: no run folder" in text
    assert "  ss, 680 pF, 0 mA: no post.log" in text


def test_post_log_reason_skips_the_notes(tmp_path, hole_log):
    shutil.copy(hole_log, tmp_path / "post.log")
    text = capacitance.reason(tmp_path)
    assert text.startswith("phase of T is -187.4 deg at 1 MHz, where |T| is 1.62")
    assert text.endswith(f"({tmp_path / 'post.log'})")


def test_run_folders_are_matched_by_value(tmp_path):
    for name in ("ff_cext_4.7e-10_iload_0.01", "tt_cext_0.0_iload_0.0", "ss_cext_1e-09_iload_0.0", "notes"):
        (tmp_path / "spec" / "loop" / name).mkdir(parents=True)
    folders = capacitance.run_folders(tmp_path)
    assert sorted(folders) == sorted([("ff", 470e-12, 10e-3), ("tt", 0.0, 0.0)])


# inputs that must fail

@pytest.mark.parametrize("fields, message", [
    (["phase_margin", "ff cext=4.7e-10 iload=0.0", "6x.1", "deg", "schematic"], "is not a number"),
    (["phase_margin", "ff cext=4.7e-10 iload=0.0", "nan", "deg", "schematic"], "not finite"),
    (["phase_margin", "ff cext=abc iload=0.0", "41.2", "deg", "schematic"], "cext=abc is not a number"),
    (["phase_margin", "ff cext=4.7e-10", "41.2", "deg", "schematic"], "not at cext and iload alone"),
    (["phase_margin", "ff cext=4.7e-10 iload=0.0 vdd=1.7", "41.2", "deg", "schematic"], "not at cext and iload alone"),
    (["phase_margin", "ff, cext=4.7e-10 iload=0.0", "41.2", "deg", "schematic"], "not a corner and its parameters"),
    (["phase_margin", "ff cext=4.7e-10 iload=0.0", "41.2", "rad", "schematic"], "not in deg"),
    (["phase_margin", "ff cext=4.7e-10 iload=0.0", "41.2", "deg", ""], "names no netlist"),
    (["phase_margin", "ff cext=4.7e-10 iload=0.0", "41.2", "deg"], "4 fields"),
    (["phase_margin", "ff cext=1e-09 iload=0.0", "41.2", "deg", "schematic"], "not one of make capacitance's runs"),
    (["phase_margin", "sf cext=4.7e-10 iload=0.0", "41.2", "deg", "schematic"], "not one of make capacitance's runs"),
    (["phase_margin", "ff cext=4.7e-10 iload=0.0", "41.2", "deg", "schematic"], "a second value"),
])
def test_garbled_row_fails(tmp_path, capsys, fields, message):
    run = write_run(tmp_path / "run", extra=[fields])
    with pytest.raises(CapacitanceError, match=re.escape(message)):
        read_values(run / "spec" / "values.csv")

    assert capacitance.main([str(run), str(tmp_path / "plot.png")]) == 1
    error = capsys.readouterr().err
    assert message in error
    assert f"line {len((run / 'spec' / 'values.csv').read_text().splitlines())}" in error
    assert not (tmp_path / "plot.png").exists()


@pytest.mark.parametrize("text", ["", "row,where,value\n", "phase_margin,tt cext=0.0 iload=0.0,60.1,deg,schematic\n",
                                  'row,where,value,unit,netlist\nphase_margin,"tt cext=0.0\n'])
def test_garbled_file_fails(tmp_path, capsys, text):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    assert capacitance.main([str(tmp_path), str(tmp_path / "plot.png")]) == 1
    assert "echora.capacitance:" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_missing_values_file_fails(tmp_path, capsys):
    assert capacitance.main([str(tmp_path), str(tmp_path / "plot.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_no_value_at_all_fails_and_says_why(tmp_path, capsys, hole_log):
    _, margins = expected_worst()
    run = write_run(tmp_path / "run", drop=list(margins), post_log=hole_log)
    assert capacitance.main([str(run), str(tmp_path / "plot.png")]) == 1
    error = capsys.readouterr().err
    assert "no phase_margin value" in error
    assert error.count("phase of T is -187.4 deg") == len(margins)
    assert not (tmp_path / "plot.png").exists()


# the picture

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def test_png_is_written_small(tmp_path, post, hole_log):
    run = write_run(tmp_path / "run", drop=[HOLE], post_log=hole_log)
    image = tmp_path / "plots" / "phase_margin_capacitance.png"
    result = post("capacitance", arguments=(run, image))
    assert result.returncode == 0, result.stderr
    assert "ss, 680 pF, 0 mA: phase of T" in result.stdout
    assert png_size(image) == (600, 400)
    assert image.stat().st_size < 100_000
