import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from echora import bode
from echora.bode import ac_loop_gain, read_ac, read_cext, read_iload, transient_runs
from echora.loop import crossover
from echora.wrdata import MeasurementError
from conftest import ac_text

# the two-port of tests/cases/tian_two_port.sp
GAIN, POLE, ROUT, RLOAD, CLOAD, RIN, CIN = 2000, 1.5e3, 2e3, 17.5e3, 10e-12, 50e3, 0.5e-12


def admittance(resistance, capacitance, frequency):
    return 1 / resistance + 2j * np.pi * frequency * capacitance


def loop_by_hand(frequency):
    # with x and fbd joined, the amplifier drives Zi parallel Zl through Zo
    shunt = 1 / (admittance(RIN, CIN, frequency) + admittance(RLOAD, CLOAD, frequency))
    return GAIN / (1 + 1j * frequency / POLE) * shunt / (shunt + ROUT)


def margin_by_hand():
    magnitude = lambda log_frequency: np.log(abs(loop_by_hand(np.exp(log_frequency))))
    frequency = np.exp(brentq(magnitude, np.log(1e4), np.log(1e8)))
    return frequency, 180 + np.degrees(np.angle(loop_by_hand(frequency)))


def probe(frequency, voltage, current):
    """v(x), v(fbd) and i(vtian) of the two-port with VTIAN x fbd and ITIAN 0 x."""
    amplifier = GAIN / (1 + 1j * frequency / POLE)
    matrix = np.array([
        [admittance(RIN, CIN, frequency), 0, 1],
        [amplifier / ROUT, 1 / ROUT + admittance(RLOAD, CLOAD, frequency), -1],
        [1, -1, 0],
    ], dtype=complex)
    return np.linalg.solve(matrix, np.array([current, 0, voltage], dtype=complex))


def write_ac(folder, frequency=None, flip_current=False):
    frequency = np.logspace(3, 8, 201) if frequency is None else frequency
    for name, voltage, current in (("bode_v.txt", 1.0, 0.0), ("bode_i.txt", 0.0, 1.0)):
        solved = np.array([probe(value, voltage, current) for value in frequency])
        sign = -1 if flip_current else 1
        columns = {"v(x)": solved[:, 0], "v(fbd)": solved[:, 1], "i(vtian)": sign * solved[:, 2]}
        (folder / name).write_text(ac_text(frequency, columns))
    return folder / "bode_v.txt", folder / "bode_i.txt"


def test_loop_gain_of_a_known_two_port(tmp_path):
    frequency, gain = ac_loop_gain(*write_ac(tmp_path))
    assert np.allclose(gain, loop_by_hand(frequency), rtol=1e-6)
    expected_frequency, expected_margin = margin_by_hand()
    found_frequency, found_margin = crossover(frequency, gain)
    assert found_frequency == pytest.approx(expected_frequency, rel=0.01)
    assert found_margin == pytest.approx(expected_margin, abs=0.2)
    assert 60 < expected_margin < 85


def test_ngspice_gives_the_loop_gain_of_the_two_port(tmp_path, cases):
    shutil.copy(cases / "tian_two_port.sp", tmp_path / "run.sp")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, gain = ac_loop_gain(tmp_path / "bode_v.txt", tmp_path / "bode_i.txt")
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(100e6)
    assert np.allclose(gain, loop_by_hand(frequency), rtol=1e-4)
    assert crossover(frequency, gain)[1] == pytest.approx(margin_by_hand()[1], abs=0.2)


def test_reversed_current_sign_is_caught(tmp_path):
    frequency, gain = ac_loop_gain(*write_ac(tmp_path, flip_current=True))
    assert abs(gain[0]) < 1
    with pytest.raises(MeasurementError, match="below the tones"):
        crossover(frequency, gain)


def test_swapped_runs_are_caught(tmp_path):
    voltage, current = write_ac(tmp_path)
    with pytest.raises(MeasurementError, match="carries only"):
        ac_loop_gain(current, voltage)


def test_runs_at_different_frequencies_fail(tmp_path):
    voltage, _ = write_ac(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    _, current = write_ac(other, frequency=np.logspace(3, 8, 101))
    with pytest.raises(MeasurementError, match="not at the same frequencies"):
        ac_loop_gain(voltage, current)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [], "empty"),
        (lambda lines: [lines[0].replace("frequency", "time")] + lines[1:], "not frequency"),
        (lambda lines: [lines[0].replace("v(fbd)          v(fbd)", "v(fbd)          v(out)")] + lines[1:], "pairs"),
        (lambda lines: [lines[0].replace("i(vtian)", "i(vother)", 1)] + lines[1:], "pairs"),
        (lambda lines: [lines[0].replace("i(vtian)", "i(vother)")] + lines[1:], "no column i\\(vtian\\)"),
        (lambda lines: lines[:5] + [lines[5].replace("e", "#", 1)] + lines[6:], "not a row of numbers"),
        (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan")] + lines[6:], "not finite"),
        (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "does not increase"),
        (lambda lines: lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:], "fields where the header"),
        (lambda lines: lines[:2], "fewer than two rows"),
    ],
)
def test_damaged_ac_record_fails(tmp_path, change, message):
    voltage, current = write_ac(tmp_path)
    lines = voltage.read_text().splitlines()
    voltage.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(MeasurementError, match=message):
        ac_loop_gain(voltage, current)


def test_missing_ac_record_fails(tmp_path):
    voltage, current = write_ac(tmp_path)
    current.unlink()
    with pytest.raises(MeasurementError, match="bode_i.txt: no such file"):
        ac_loop_gain(voltage, current)


def test_columns_are_read_as_complex_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(x) v(x)\n 1e3 0.5 -0.25\n 2e3 0.0 1.0\n")
    data = read_ac(path, ["v(x)"])
    assert np.array_equal(data["frequency"], [1e3, 2e3])
    assert np.array_equal(data["v(x)"], [0.5 - 0.25j, 1j])


# transient runs

def loop_run(root, name, iload):
    folder = root / "spec" / "loop" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at ff\n.param vdd=1.98\n.param iload={iload}\n")
    return folder


def test_transient_runs_are_found_by_load(tmp_path):
    loop_run(tmp_path, "ff_iload_0.001", "0.001")
    loop_run(tmp_path, "ff_iload_0.01", "0.01")
    runs = transient_runs(tmp_path)
    assert sorted(runs) == pytest.approx([1e-3, 10e-3])
    assert runs[0.01].name == "ff_iload_0.01"
    assert bode.matching(runs, 10e-3).name == "ff_iload_0.01"
    assert bode.matching(runs, 5e-3) is None


def test_runs_with_capacitance_on_vout_are_left_out(tmp_path):
    loop_run(tmp_path, "ff_iload_0.001", "0.001")
    loop_run(tmp_path, "ff_iload_0.01", "0.01")
    for name, iload in [("ff_cext_2.2e-10_iload_0.001", "0.001"), ("ff_cext_2.2e-10_iload_0.01", "0.01")]:
        folder = loop_run(tmp_path, name, iload)
        deck = folder / "run.sp"
        deck.write_text(".param cext=2.2e-10\n" + deck.read_text() + ".param cext=0\n.param cext=2.2e-10\n")
    runs = transient_runs(tmp_path)
    assert sorted(runs) == pytest.approx([1e-3, 10e-3])
    assert {folder.name for folder in runs.values()} == {"ff_iload_0.001", "ff_iload_0.01"}


@pytest.mark.parametrize("text, value", [
    ("* run\n.param cext=0\n", 0.0),
    ("* run\n", 0.0),
    ("* run\n.param cext=0\n.param cext=4.7e-10\n", 4.7e-10),
    ("* run\n.param cext=4.7e-10\n.param cext=0\n", 0.0),
])
def test_the_last_cext_is_read(tmp_path, text, value):
    path = tmp_path / "run.sp"
    path.write_text(text)
    assert read_cext(path) == value


def test_garbled_cext_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run\n.param cext=470p\n")
    with pytest.raises(MeasurementError, match="is not a number"):
        read_cext(path)


def test_two_runs_at_one_load_fail(tmp_path):
    loop_run(tmp_path, "ff_iload_0.001", "0.001")
    loop_run(tmp_path, "ff_iload_1m", "1e-3")
    with pytest.raises(MeasurementError, match="two loop runs at 1 mA"):
        transient_runs(tmp_path)


def test_load_repeated_at_the_end_of_the_deck_copy_is_read(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run\n.param iload=0.001\nRLOAD vout 0 {1.4/max(iload, 1e-9)}\n.endc\n.param iload=0.001\n")
    assert read_iload(path) == pytest.approx(1e-3)


@pytest.mark.parametrize("text", ["* run\n", "* run\n.param iload=1m\n", "* run\n.param iload=0.001\n.param iload=0.01\n"])
def test_deck_copy_without_one_load_fails(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="values of iload, expected one"):
        read_iload(path)


def test_margins_are_printed_for_both_loads_and_a_failure_is_named(tmp_path):
    frequency, gain = ac_loop_gain(*write_ac(tmp_path))
    op = {"op_vout_v": 1.4, "op_gate_v": 2.1, "op_vboost_v": 3.4, "op_fb_v": 0.7}
    results = [
        {"iload": 1e-3, "errors": [], "ac": {"frequency": frequency, "gain": gain, "op": op},
         "ac_margin": (2.5e6, 74.1), "transient": (frequency[::20], gain[::20]), "transient_margin": (2.4e6, 72.0)},
        {"iload": 10e-3, "errors": ["transient: no loop run at this load"], "ac": {"frequency": frequency,
         "gain": gain / 2, "op": op}, "ac_margin": (1.3e6, 80.0)},
    ]
    facts = {"corner": "ff", "vdd": 1.98, "temp": 100.0}
    text = bode.summary_text("build/bode/fit/spec/model/ff", facts, {1e-3: tmp_path}, results)
    assert "2.500 MHz, 74.1 deg" in text and "2.400 MHz, 72.0 deg" in text
    assert "1.300 MHz, 80.0 deg" in text
    assert "failed at 10 mA: transient: no loop run" in text
    image = tmp_path / "bode.png"
    bode.draw(image, facts, results, "build/bode/fit")
    data = image.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 150_000
