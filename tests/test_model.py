import math

import numpy as np
import pytest

from echora.model import (fit_tone, model_netlist, output_resistance, printed, pump_netlist, rise_time, split_core,
                          transfer, two_lag_rise)
from echora.wrdata import MeasurementError


@pytest.fixture
def flat(cases):
    return (cases / "model_core_flat.spice").read_text()


def names(lines):
    return sorted(line.split()[0] for line in lines)


def test_pump_cut_from_an_extracted_core(flat):
    ports, pump, rest, coupling, before, after = split_core(flat)
    assert ports == ["VIN", "VSS", "CLK", "ON", "ON_H", "VREF", "FB", "GATE", "VOUT", "VBOOST"]
    assert names(pump) == ["Cw0", "Cw2_pump", "Cw3_pump", "X0", "X1", "X2", "X3", "X4"]
    assert names(rest) == ["Cw1", "Cw2_rest", "Cw3_rest", "Cw4", "X5", "X6", "X7"]
    assert coupling == pytest.approx(4.0e-16)
    assert "echora_pass" in before


def test_coupling_halves_go_to_ground_on_their_own_side(flat):
    ports, pump, rest, *_ = split_core(flat)
    assert "Cw2_pump xpump_fly1 VSS 1.5e-16" in pump
    assert "Cw2_rest VOUT VSS 1.5e-16" in rest
    assert "Cw3_pump xpump_plate1 VSS 2.5e-16" in pump
    assert "Cw3_rest GATE VSS 2.5e-16" in rest


def test_continuation_lines_stay_with_their_device(flat):
    ports, pump, *_ = split_core(flat)
    joined = next(line for line in pump if line.startswith("X2 "))
    assert joined.endswith("w=6 l=0.5")


def test_hierarchical_core_keeps_its_pump_instance():
    text = """.subckt echora_core VIN VSS CLK ON ON_H VREF FB GATE VOUT VBOOST
XPUMP VIN VSS CLK ON VBOOST echora_pump
XBIAS VBOOST VSS ON_H VBP VBN VCN VCP echora_bias
XAMP VBOOST VSS ON_H VBP VBN VCN VCP VREF FB VOUT GATE echora_amp
.ends
"""
    ports, pump, rest, *_ = split_core(text)
    assert names(pump) == ["XPUMP"]
    assert names(rest) == ["XAMP", "XBIAS"]


def test_model_netlist_replaces_the_pump(flat):
    text = model_netlist(flat, {"r_out": 4.2e3, "c_node": 2.5e-11})
    core = text[text.index(".subckt echora_core "):]
    core = core[:core.index(".ends")]
    assert "NPUMP VIN VSS ON VBOOST echora_pump_fit" in core
    assert ".model echora_pump_fit echora_pump r_out=4200 c_node=2.5e-11" in core
    assert "xpump_" not in core
    assert ".subckt echora_pass" in text


def test_pump_netlist_holds_only_the_pump(flat):
    text = pump_netlist(flat)
    pump = text[text.index(".subckt echora_core_pump VIN VSS CLK ON VBOOST"):]
    pump = pump[:pump.index(".ends")]
    assert "xamp_" not in pump and "vbp" not in pump
    assert "X3 VBOOST VSS" in pump


def test_a_transistor_between_pump_and_amplifier_fails(flat):
    broken = flat.replace("X5 GATE vcp xamp_t2", "X5 GATE xpump_clkn xamp_t2")
    with pytest.raises(MeasurementError, match="joins the pump"):
        split_core(broken)


def test_a_netlist_without_the_core_fails(flat):
    with pytest.raises(MeasurementError, match="no .subckt echora_core"):
        split_core(flat.replace("echora_core", "echora_other"))
    with pytest.raises(MeasurementError, match="no .ends"):
        split_core(flat[:flat.rindex(".ends")])


def rail(vin, r_out, shortfall, rload):
    return (2 * vin - shortfall) * rload / (rload + r_out)


def test_output_resistance_from_two_loads():
    vin = 1.8
    light = (vin, rail(vin, 4.5e3, 0.09, 80e3))
    heavy = (vin, rail(vin, 4.5e3, 0.09, 27e3))
    r_out, current_light, current_heavy = output_resistance(light, heavy, 80e3, 27e3)
    assert r_out == pytest.approx(4.5e3, rel=1e-9)
    assert current_light == pytest.approx(light[1] / 80e3)
    assert 2 * vin - (light[1] + current_light * r_out) == pytest.approx(0.09, abs=1e-9)


def test_loads_given_in_the_wrong_order_fail():
    vin = 1.8
    light = (vin, rail(vin, 4.5e3, 0.09, 80e3))
    heavy = (vin, rail(vin, 4.5e3, 0.09, 27e3))
    with pytest.raises(MeasurementError, match="heavy load"):
        output_resistance(heavy, light, 27e3, 80e3)


def test_a_rail_that_rises_with_load_fails():
    with pytest.raises(MeasurementError, match="output resistance"):
        output_resistance((1.8, 3.0), (1.8, 3.1), 80e3, 27e3)


def test_tone_fit_recovers_capacitance_and_feedthrough():
    measured = {f: transfer(f, 4.5e3, 80e3, 25e-12, 0.3) for f in (0.5e6, 2e6)}
    c_node, feed, residual = fit_tone(measured, 4.5e3, 80e3)
    assert c_node == pytest.approx(25e-12, rel=1e-3)
    assert feed == pytest.approx(0.3, abs=1e-3)
    assert residual < 1e-6


def test_tone_fit_tells_feedthrough_from_none():
    measured = {f: transfer(f, 4.5e3, 80e3, 40e-12, 0.0) for f in (0.5e6, 2e6)}
    c_node, feed, _ = fit_tone(measured, 4.5e3, 80e3)
    assert c_node == pytest.approx(40e-12, rel=1e-3)
    assert feed < 1e-3


def test_tone_fit_refuses_a_missing_ratio():
    with pytest.raises(MeasurementError, match="not finite"):
        fit_tone({0.5e6: complex("nan"), 2e6: 1.2 + 0.1j}, 4.5e3, 80e3)


def test_two_lag_rise_inverts_the_step_response():
    tau_on, tau_rc = 200e-9, 150e-9

    def reached(t):
        return 1 - (tau_on * math.exp(-t / tau_on) - tau_rc * math.exp(-t / tau_rc)) / (tau_on - tau_rc)

    t63 = next(t for t in np.arange(1e-10, 2e-6, 1e-11) if reached(t) >= 1 - math.exp(-1))
    assert two_lag_rise(t63, tau_rc) == pytest.approx(tau_on, rel=1e-3)
    assert two_lag_rise(t63, tau_on) == pytest.approx(tau_rc, rel=1e-3)


def test_a_rise_faster_than_the_rail_alone_gives_the_floor():
    assert two_lag_rise(100e-9, 150e-9) == pytest.approx(1e-9)


def test_rise_time_of_an_exponential():
    time = np.linspace(0, 3e-6, 30001)
    edge = 0.2e-6
    signal = np.where(time < edge, 1.0, 3.0 - 2.0 * np.exp(-(time - edge) / 300e-9))
    assert rise_time(time, signal, 1.0, 3.0, edge) == pytest.approx(300e-9, rel=1e-3)


def test_a_rail_that_never_rises_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasurementError, match="never reaches"):
        rise_time(time, np.ones_like(time), 1.0, 3.0, 0.2e-6)


def test_printed_values():
    text = "rload_light = 8.000000e+04\nundershoot_mv     =  1.271500e+02\nNo. of Data Rows : 2020\nx = nan\n"
    assert printed(text) == {"rload_light": 8e4, "undershoot_mv": 127.15}


def test_the_bench_fails_without_its_netlist(tmp_path, post):
    result = post("model", tmp_path)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert result.stdout == ""


def ripple_record(grid, ratio, frequency=1e6, stop=6e-6):
    time = grid(stop, seed=3)
    vin = 1.70 + 0.02 * np.sin(2 * np.pi * frequency * time)
    vboost = 3.2 + ratio * 0.02 * np.sin(2 * np.pi * frequency * time - 0.4)
    return {"time": time, "v(vin)": vin, "v(vout)": 1.4 + 0 * time, "v(xdut.xopen.vboost)": vboost}


def test_vboost_ripple_ratio(tmp_path, write, grid):
    from echora.model import vboost_ripple

    path = write(tmp_path / "rejection_1mhz.txt", ripple_record(grid, 0.6))
    assert vboost_ripple(path, 1e6) == pytest.approx(0.6, rel=1e-3)
    path = write(tmp_path / "rejection_5mhz.txt", ripple_record(grid, 0.3, frequency=5e6))
    assert vboost_ripple(path, 5e6) == pytest.approx(0.3, rel=1e-3)


def test_vboost_ripple_needs_its_column(tmp_path, write, grid):
    from echora.model import vboost_ripple

    record = ripple_record(grid, 0.6)
    del record["v(xdut.xopen.vboost)"]
    path = write(tmp_path / "rejection_1mhz.txt", record)
    with pytest.raises(MeasurementError):
        vboost_ripple(path, 1e6)
