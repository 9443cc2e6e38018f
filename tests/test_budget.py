import csv
import io
import re

import pytest

from echora import budget
from echora.budget import BudgetError


def rewrite(source, target, changes=(), drop=()):
    """Copy a values.csv, giving each (row, where) in changes a new mean and sigma and leaving out the rows in drop."""
    changes = dict(changes)
    lines = list(csv.reader(source.read_text().splitlines()))
    kept = [lines[0]]
    seen = {}
    for fields in lines[1:]:
        row, where = fields[0], fields[1]
        if (row, where) in drop or row in drop:
            continue
        if (row, where) in changes:
            mean, sigma = changes[(row, where)]
            end = seen.get((row, where), 0)
            seen[(row, where)] = end + 1
            fields = [row, where, repr(mean + (3 if end else -3) * sigma), *fields[3:]]
        kept.append(fields)
    out = io.StringIO()
    csv.writer(out, lineterminator="\n").writerows(kept)
    target.write_text(out.getvalue())
    return target


def where(corner, vdd=None):
    return f"{corner}" + (f" vdd={vdd}" if vdd else "") + ", 3sigma of 10 samples"


def totals(path):
    return {result.name: result.total for result in budget.budget(budget.read(path))}


def line(result, name):
    return next(item for item in result.lines if item.name == name)


def corner_of(path, name):
    return next(result for result in budget.budget(budget.read(path)) if result.name == name)


@pytest.fixture
def zero(cases):
    return cases / "budget_zero.csv"


# each term alone

def test_reference_alone(zero):
    assert totals(zero) == pytest.approx({"tt": 1.0, "ss": 1.0, "ff": 1.0}, abs=1e-12)


@pytest.mark.parametrize("mean", [0.8, -0.8])
def test_systematic_alone_counts_its_size(zero, tmp_path, mean):
    path = rewrite(zero, tmp_path / "values.csv", {("output_error_10ma", where("ff", 1.7)): (mean, 0.0)})
    assert totals(path) == pytest.approx({"tt": 1.0, "ss": 1.0, "ff": 1.8}, abs=1e-9)
    assert line(corner_of(path, "ff"), "systematic").mean == pytest.approx(mean, abs=1e-9)


def test_mismatch_alone_takes_three_sigma(zero, tmp_path):
    path = rewrite(zero, tmp_path / "values.csv", {("output_error_1ma", where("ss", 1.98)): (0.0, 0.4)})
    assert totals(path) == pytest.approx({"tt": 1.0, "ss": 2.2, "ff": 1.0}, abs=1e-9)
    assert line(corner_of(path, "ss"), "mismatch").sigma == pytest.approx(0.4, abs=1e-9)


def test_amplifier_alone_is_shown_not_added(zero, tmp_path):
    path = rewrite(zero, tmp_path / "values.csv", {("input_error", where("tt", 1.7)): (0.3, 0.2)})
    result = corner_of(path, "tt")
    offset = line(result, "amplifier offset")
    assert (offset.mean, offset.sigma) == pytest.approx((0.3, 0.2), abs=1e-9)
    assert result.total == pytest.approx(1.0, abs=1e-12)


def test_divider_alone_turns_the_sign_of_its_ratio(zero, tmp_path):
    path = rewrite(zero, tmp_path / "values.csv", {("divider_ratio", where("ff")): (0.1, 0.05)})
    mismatch = line(corner_of(path, "ff"), "divider mismatch")
    assert (mismatch.mean, mismatch.sigma) == pytest.approx((-0.1, 0.05), abs=1e-9)
    assert line(corner_of(path, "tt"), "divider mismatch").sigma == pytest.approx(0.0, abs=1e-12)


def test_line_regulation_alone(zero, tmp_path):
    changes = {(row, where("tt", 1.98)): (0.2, 0.0) for row in ("output_error_1ma", "output_error_10ma")}
    result = corner_of(rewrite(zero, tmp_path / "values.csv", changes), "tt")
    assert line(result, "line regulation").mean == pytest.approx(0.2, abs=1e-9)
    assert line(result, "load regulation").mean == pytest.approx(0.0, abs=1e-12)
    assert result.total == pytest.approx(1.2, abs=1e-9)


def test_load_regulation_alone(zero, tmp_path):
    changes = {("output_error_10ma", where("ss", vdd)): (-0.3, 0.0) for vdd in (1.7, 1.98)}
    result = corner_of(rewrite(zero, tmp_path / "values.csv", changes), "ss")
    assert line(result, "load regulation").mean == pytest.approx(-0.3, abs=1e-9)
    assert line(result, "line regulation").mean == pytest.approx(0.0, abs=1e-12)
    assert result.total == pytest.approx(1.3, abs=1e-9)


# the worst point within a corner, either way round

@pytest.mark.parametrize("first, second, expected", [(0.3, -0.7, 0.7), (-0.7, 0.3, 0.7)])
def test_systematic_takes_the_larger_mean_either_way(zero, tmp_path, first, second, expected):
    changes = {("output_error_1ma", where("tt", 1.7)): (first, 0.0), ("output_error_1ma", where("tt", 1.98)): (second, 0.0)}
    result = corner_of(rewrite(zero, tmp_path / "values.csv", changes), "tt")
    assert result.total == pytest.approx(1.0 + expected, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1, 0.25), (0.25, 0.1)])
def test_mismatch_takes_the_larger_sigma_either_way(zero, tmp_path, first, second):
    changes = {("output_error_1ma", where("ff", 1.7)): (0.0, first), ("output_error_10ma", where("ff", 1.98)): (0.0, second)}
    result = corner_of(rewrite(zero, tmp_path / "values.csv", changes), "ff")
    assert result.total == pytest.approx(1.75, abs=1e-9)


# sums worked by hand

def test_sum_at_every_corner(cases, capsys):
    # tt: 1 + 0.50 + 3 x 0.30, ss: 1 + 0.40 + 3 x 0.35, ff: 1 + 0.60 + 3 x 0.40
    path = cases / "budget_met.csv"
    assert totals(path) == pytest.approx({"tt": 2.40, "ss": 2.45, "ff": 2.80}, abs=1e-9)
    assert budget.main([str(path)]) == budget.MET
    assert capsys.readouterr().out.splitlines()[-1] == "BUDGET MET: 2.80 % at ff against 3 % (goal 2.7 %)"


def test_lines_of_a_hand_worked_corner(cases):
    result = corner_of(cases / "budget_met.csv", "tt")
    expected = {
        "reference": (None, None, 1.0),
        "amplifier offset": (-0.15, 0.25, None),
        "divider mismatch": (-0.04, 0.10, None),
        "line regulation": (0.20, None, None),
        "load regulation": (-0.30, None, None),
        "systematic": (-0.50, None, 0.50),
        "mismatch": (None, 0.30, 0.90),
    }
    for name, values in expected.items():
        item = line(result, name)
        for got, want in zip((item.mean, item.sigma, item.share), values):
            assert (got is None) == (want is None), name
            if want is not None:
                assert got == pytest.approx(want, abs=1e-9), name


@pytest.mark.parametrize("name, worst", [("budget_over.csv", "ff"), ("budget_over_first.csv", "tt")])
def test_worst_corner_is_found_in_either_order(cases, capsys, name, worst):
    # worst corner: 1 + 1.00 + 3 x 0.56
    path = cases / name
    assert totals(path)[worst] == pytest.approx(3.68, abs=1e-9)
    assert budget.main([str(path)]) == budget.OVER
    assert capsys.readouterr().out.splitlines()[-1] == f"BUDGET OVER at {worst}: 3.68 % at {worst} against 3 % (goal 2.7 %)"


def test_just_over_the_limit_fails(zero, tmp_path):
    path = rewrite(zero, tmp_path / "values.csv", {("output_error_10ma", where("ss", 1.7)): (-0.5, 0.51)})
    assert budget.main([str(path)]) == budget.OVER


def test_just_under_the_limit_passes(zero, tmp_path):
    path = rewrite(zero, tmp_path / "values.csv", {("output_error_10ma", where("ss", 1.7)): (-0.5, 0.49)})
    assert budget.main([str(path)]) == budget.MET


# netlists

def test_corner_names_its_netlist(cases):
    assert budget.table(corner_of(cases / "budget_met.csv", "tt")).splitlines()[0] == "corner tt, netlist as the run labels it: schematic"


def test_corner_names_both_netlists(cases, tmp_path):
    lines = (cases / "budget_met.csv").read_text().splitlines()
    lines = [text.replace(",%,schematic", ",%,extracted") if text.startswith("divider_ratio") else text for text in lines]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    first = budget.table(corner_of(path, "ff")).splitlines()[0]
    assert first == "corner ff, netlist as the run labels it: extracted and schematic"


# sigma check

def test_chi_square_interval_of_ten_samples():
    # 9 degrees of freedom: chi-square 2.700 and 19.023 at 2.5 % and 97.5 %
    low, high = budget.interval(1.0, 10)
    assert low == pytest.approx((9 / 19.023) ** 0.5, rel=1e-4)
    assert high == pytest.approx((9 / 2.700) ** 0.5, rel=1e-4)


@pytest.mark.parametrize("amplifier, inside", [(0.3, True), (0.1, False), (0.9, False)])
def test_sigma_check_against_its_parts(zero, tmp_path, amplifier, inside):
    # output sigma 0.4 % gives 0.275 to 0.730 %, against hypot(amplifier, 0.1)
    changes = {
        ("output_error_1ma", where("tt", 1.7)): (0.0, 0.4),
        ("input_error", where("tt", 1.7)): (0.0, amplifier),
        ("divider_ratio", where("tt")): (0.0, 0.1),
    }
    result = corner_of(rewrite(zero, tmp_path / "values.csv", changes), "tt")
    check = next(check for check in result.checks if check.vdd == 1.70)
    assert check.parts == pytest.approx((amplifier**2 + 0.01) ** 0.5, abs=1e-9)
    assert check.inside is inside


# inputs that must not give a budget

def failure(path, capsys):
    code = budget.main([str(path)])
    captured = capsys.readouterr()
    assert "BUDGET" not in captured.out
    return code, captured.err


def test_missing_corner_fails(cases, capsys):
    code, error = failure(cases / "budget_missing_corner.csv", capsys)
    assert code == budget.UNREADABLE
    assert "at ss" in error


def test_missing_term_fails(cases, capsys):
    code, error = failure(cases / "budget_missing_term.csv", capsys)
    assert code == budget.UNREADABLE
    assert "output_error_10ma at ff, 1.98 V" in error


@pytest.mark.parametrize("row", ["divider_ratio", "input_error", "output_error_1ma"])
def test_every_term_is_needed(cases, tmp_path, capsys, row):
    path = rewrite(cases / "budget_met.csv", tmp_path / "values.csv", drop={row})
    code, error = failure(path, capsys)
    assert code == budget.UNREADABLE
    assert f"no value of row {row}" in error


def test_garbled_row_fails(cases, capsys):
    code, error = failure(cases / "budget_garbled.csv", capsys)
    assert code == budget.UNREADABLE
    assert "line 33" in error


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("ff vdd=1.98, 3sigma", "ff vdd=1.98 sample 3", 1), "not a 3sigma statistic"),
    (lambda text: text.replace("ss vdd=1.7,", "ss vdd=1.8,", 2), "neither end of line"),
    (lambda text: text.replace('",-0.8,%,', '",-0.8,mV,', 1), "not in %"),
    (lambda text: text.replace(",%,schematic", ",nan,%,schematic", 1), "fields"),
    (lambda text: text.replace(",0.7,%", ",inf,%", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[1:]), "header"),
    (lambda text: re.sub(r"(input_error,\"tt vdd=1.7[^\n]*\n)", r"\1\1", text, count=1), "not the two ends"),
    (lambda text: "", "header"),
    (lambda text: text.replace(",%,schematic\ninput_error", ",%,\ninput_error", 1), "names no netlist"),
])
def test_damaged_file_fails(cases, tmp_path, capsys, damage, message):
    path = tmp_path / "values.csv"
    path.write_text(damage((cases / "budget_met.csv").read_text()))
    code, error = failure(path, capsys)
    assert code == budget.UNREADABLE
    assert message in error


def test_swapped_ends_fail(cases, tmp_path, capsys):
    lines = (cases / "budget_met.csv").read_text().splitlines()
    index = next(number for number, text in enumerate(lines) if text.startswith("divider_ratio"))
    lines[index], lines[index + 1] = lines[index + 1], lines[index]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    code, error = failure(path, capsys)
    assert code == budget.UNREADABLE
    assert "above its mean plus three sigma" in error


def test_ends_from_two_netlists_fail(cases, tmp_path, capsys):
    text = (cases / "budget_met.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(text.replace('input_error,"ss vdd=1.98, 3sigma of 10 samples",1.16,%,schematic',
                                 'input_error,"ss vdd=1.98, 3sigma of 10 samples",1.16,%,extracted', 1))
    assert path.read_text() != text
    code, error = failure(path, capsys)
    assert code == budget.UNREADABLE
    assert "input_error at ss, 1.98 V has 2 values, not the two ends" in error


def test_missing_file_fails(tmp_path, capsys):
    code, error = failure(tmp_path / "values.csv", capsys)
    assert code == budget.UNREADABLE
    assert "no such file" in error


def test_exit_codes_from_the_command_line(cases, post):
    assert post("budget", arguments=[cases / "budget_met.csv"]).returncode == budget.MET
    assert post("budget", arguments=[cases / "budget_over.csv"]).returncode == budget.OVER
    assert post("budget", arguments=[cases / "budget_garbled.csv"]).returncode == budget.UNREADABLE
    assert budget.OVER not in (1, budget.UNREADABLE)
    text = post("budget", arguments=["--help"]).stdout
    assert "3 when a corner is above it" in " ".join(text.split())


def test_spread_of_a_partial_run(cases, tmp_path, capsys):
    path = rewrite(cases / "budget_over.csv", tmp_path / "values.csv", drop={"divider_ratio"})
    assert budget.main(["--spread", str(path)]) == budget.MET
    out = capsys.readouterr().out
    assert "output_error_10ma at ff, 1.70 V: mean -1.000 %, sigma 0.560 % from 10 samples" in out
