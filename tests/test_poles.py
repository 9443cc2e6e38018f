import math

import numpy as np
import pytest
from scipy.optimize import brentq

from echora import poles
from echora.loop import crossover
from echora.poles import node_poles, pole
from echora.wrdata import MeasurementError
from conftest import ac_text

# a loop like the one at ff: amplifier pole and gain, follower pole and gain, divider ratio
AMPLIFIER_POLE, AMPLIFIER_GAIN = 170.0, 9400.0
FOLLOWER_POLE, FOLLOWER_GAIN = 1.06e6, 0.95
DIVIDER = 0.5
NODE_SWEEP = np.logspace(0, 8, 321)
TIAN_SWEEP = np.logspace(3, 8, 201)


def one_pole(frequency, corner, gain=1.0):
    return gain / (1 + 1j * np.asarray(frequency) / corner)


def amplifier(frequency):
    return -one_pole(frequency, AMPLIFIER_POLE, AMPLIFIER_GAIN)


def follower(frequency, corner=FOLLOWER_POLE):
    return one_pole(frequency, corner, FOLLOWER_GAIN)


def loop(frequency, corner=FOLLOWER_POLE):
    return -amplifier(frequency) * follower(frequency, corner) * DIVIDER


def three_db(transfer, low, high):
    level = abs(transfer(1e-3)) / math.sqrt(2)
    return math.exp(brentq(lambda x: abs(transfer(math.exp(x))) - level, math.log(low), math.log(high)))


def write_nodes(path, corner=FOLLOWER_POLE, names=("v(x)", "v(xdut.xopen.gate)", "v(vout)")):
    # voltage injection of 1 V between fbd and x, so x carries 1 / (1 + T)
    x = 1 / (1 + loop(NODE_SWEEP, corner))
    gate = amplifier(NODE_SWEEP) * x
    vout = follower(NODE_SWEEP, corner) * gate
    path.write_text(ac_text(NODE_SWEEP, dict(zip(names, (x, gate, vout)))))
    return path


def write_tian(folder, corner=FOLLOWER_POLE, current_sign=1):
    gain = loop(TIAN_SWEEP, corner)
    zero = np.zeros_like(gain)
    one = current_sign * np.ones_like(gain)
    x = 1 / (1 + gain)
    (folder / "poles_v.txt").write_text(ac_text(TIAN_SWEEP, {"v(x)": x, "v(fbd)": x - 1, "i(vtian)": zero}))
    (folder / "poles_i.txt").write_text(ac_text(TIAN_SWEEP, {"v(x)": zero, "v(fbd)": zero, "i(vtian)": one}))


# pole finder

@pytest.mark.parametrize("corner", [AMPLIFIER_POLE, 1.5e3, FOLLOWER_POLE, 0.21e6])
def test_one_pole_is_found(corner):
    assert pole(NODE_SWEEP, one_pole(NODE_SWEEP, corner, 3.0)) == pytest.approx(corner, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.5e6, 1.0e6), (1.0e6, 0.5e6), (AMPLIFIER_POLE, FOLLOWER_POLE)])
def test_two_poles_give_their_joint_3db_point(first, second):
    def transfer(frequency):
        return one_pole(frequency, first) * one_pole(frequency, second)

    expected = three_db(transfer, 1.0, 1e8)
    assert pole(NODE_SWEEP, transfer(NODE_SWEEP)) == pytest.approx(expected, rel=0.02)
    if abs(math.log10(first / second)) < 1:
        assert expected < 0.95 * min(first, second)


def test_sign_of_the_transfer_does_not_matter():
    assert pole(NODE_SWEEP, -one_pole(NODE_SWEEP, 2e3)) == pytest.approx(2e3, rel=0.02)


@pytest.mark.parametrize("transfer", [
    np.full(NODE_SWEEP.size, 2.0 + 0j),
    one_pole(NODE_SWEEP, 1e9),
    1 + 1j * NODE_SWEEP / 1e4,
])
def test_transfer_that_never_falls_3db_fails(transfer):
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        pole(NODE_SWEEP, transfer)


def test_pole_near_the_sweep_start_fails():
    frequency = np.logspace(3, 8, 201)
    with pytest.raises(MeasurementError, match="less than a decade above the sweep's start"):
        pole(frequency, one_pole(frequency, 1.5e3))


@pytest.mark.parametrize("transfer, message", [
    (np.zeros(NODE_SWEEP.size, dtype=complex), "is zero"),
    (np.where(NODE_SWEEP > 1e4, np.nan, 1.0), "not finite"),
    (np.ones(5), "5 values for 321 frequencies"),
])
def test_unusable_transfer_fails(transfer, message):
    with pytest.raises(MeasurementError, match=message):
        pole(NODE_SWEEP, transfer)


# node sweep

def test_poles_of_a_known_node_sweep(tmp_path):
    found = node_poles(write_nodes(tmp_path / "poles_nodes.txt"))
    assert found["amplifier_pole"] == pytest.approx(AMPLIFIER_POLE, rel=0.02)
    assert found["follower_pole"] == pytest.approx(FOLLOWER_POLE, rel=0.02)
    assert found["amplifier_gain"] == pytest.approx(AMPLIFIER_GAIN, rel=1e-3)
    assert found["follower_gain"] == pytest.approx(FOLLOWER_GAIN, rel=1e-3)


def test_columns_are_read_by_name_in_any_order(tmp_path):
    path = tmp_path / "poles_nodes.txt"
    x = 1 / (1 + loop(NODE_SWEEP))
    gate = amplifier(NODE_SWEEP) * x
    path.write_text(ac_text(NODE_SWEEP, {"v(vout)": follower(NODE_SWEEP) * gate, "v(x)": x,
                                         "v(xdut.xopen.gate)": gate}))
    found = node_poles(path)
    assert found["follower_pole"] == pytest.approx(FOLLOWER_POLE, rel=0.02)


def test_swapped_gate_and_output_are_caught(tmp_path):
    path = write_nodes(tmp_path / "poles_nodes.txt", names=("v(x)", "v(vout)", "v(xdut.xopen.gate)"))
    with pytest.raises(MeasurementError, match="VOUT/GATE.*never falls 3 dB"):
        node_poles(path)


@pytest.mark.parametrize("damage, options, message", [
    ("missing", {}, "no such file"),
    ("empty", {}, "empty"),
    ("garbled", {}, "not a row of numbers"),
    ("nan", {"nan_column": 3}, "not finite"),
    ("backwards", {}, "does not increase"),
    ("no column", {"columns_kept": 5}, "no column v\\(vout\\)"),
    ("short", {"keep_rows": 1}, "fewer than two rows"),
])
def test_damaged_node_sweep_fails(tmp_path, spoil, damage, options, message):
    path = write_nodes(tmp_path / "poles_nodes.txt")
    spoil(path, damage, **options)
    with pytest.raises(MeasurementError, match=message):
        node_poles(path)


# runs

UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6}


def row(text, cext):
    return next(line for line in text.splitlines() if line.strip().startswith(cext)).split()


def reading(fields, index):
    return float(fields[index]) * UNITS[fields[index + 1]]


def fake_simulate(printed=None, corner=FOLLOWER_POLE, write=True, current_sign=1):
    values = {"op_vout_v": 1.4004, "op_gate_v": 1.6432, "op_vboost_v": 3.5197} if printed is None else printed

    def simulate(folder, deck, header, netlist, osdi=False):
        assert deck == poles.DECK and osdi
        assert ".param cext=" in netlist
        folder.mkdir(parents=True, exist_ok=True)
        if write:
            write_nodes(folder / "poles_nodes.txt", corner)
            write_tian(folder, corner, current_sign)
        return dict(values)

    return simulate


def fit_run(root):
    folder = root / "fit" / "spec" / "model" / "ff"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* ff\n.temp 100\n.param vdd=1.98\n")
    (folder / "model.spice").write_text(".subckt echora_core\n.ends\n")
    return root / "fit"


def test_run_reports_poles_crossover_and_operating_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(poles, "simulate", fake_simulate())
    assert poles.main([str(fit_run(tmp_path)), str(tmp_path / "out"), "--cext", "0", "470e-12", "--jobs", "1"]) == 0
    text = (tmp_path / "out" / "poles.txt").read_text()
    assert text == capsys.readouterr().out
    assert "fit run: " + str(tmp_path / "fit" / "spec" / "model" / "ff") in text
    assert "corner: ff, 100 C, supply 1.98 V" in text
    assert "operating point at 470 pF: VOUT 1.4004 V, GATE 1.6432 V, VBOOST 3.5197 V" in text

    frequency, margin = crossover(TIAN_SWEEP, loop(TIAN_SWEEP))
    fields = row(text, "0 pF")
    assert reading(fields, 2) == pytest.approx(AMPLIFIER_POLE, rel=0.02)
    assert reading(fields, 6) == pytest.approx(FOLLOWER_POLE, rel=0.02)
    assert reading(fields, 10) == pytest.approx(frequency, rel=1e-3)
    assert float(fields[12]) == pytest.approx(margin, abs=0.05)
    assert fields[4:6] == ["79.5", "dB"] and fields[8:10] == ["-0.4", "dB"]


def test_failed_run_is_named_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(poles, "simulate", fake_simulate(printed={"op_vout_v": 1.4, "op_gate_v": 1.6}))
    assert poles.main([str(fit_run(tmp_path)), str(tmp_path / "out"), "--cext", "0"]) == 1
    captured = capsys.readouterr()
    assert "ngspice printed no op_vboost_v" in captured.err
    assert row(captured.out, "0 pF")[2:] == ["failed"] * 6


def test_missing_output_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(poles, "simulate", fake_simulate(write=False))
    assert poles.main([str(fit_run(tmp_path)), str(tmp_path / "out"), "--cext", "0"]) == 1
    error = capsys.readouterr().err
    assert "poles_nodes.txt: no such file" in error and "poles_v.txt: no such file" in error


def test_failed_crossover_fails_but_keeps_the_poles(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(poles, "simulate", fake_simulate(corner=20e3, current_sign=-1))
    assert poles.main([str(fit_run(tmp_path)), str(tmp_path / "out"), "--cext", "0"]) == 1
    captured = capsys.readouterr()
    assert "crossover: |T| is" in captured.err
    fields = row(captured.out, "0 pF")
    assert reading(fields, 6) == pytest.approx(20e3, rel=0.02)
    assert fields[10:] == ["failed", "failed"]


@pytest.mark.parametrize("values, message", [
    (["0", "0"], "given twice"),
    (["-0.5"], "not a capacitance"),
    (["nan"], "not a capacitance"),
])
def test_bad_capacitances_fail(tmp_path, capsys, values, message):
    assert poles.main([str(fit_run(tmp_path)), str(tmp_path / "out"), "--cext", *values]) == 1
    assert message in capsys.readouterr().err


def test_missing_fit_run_fails(tmp_path, post):
    result = post("poles", arguments=[tmp_path / "fit", tmp_path / "out", "--cext", "0"])
    assert result.returncode != 0
    assert "has not run there" in result.stderr
