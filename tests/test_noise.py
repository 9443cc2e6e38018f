import math

import numpy as np
import pytest

from echora import noise
from echora.noise import analyse, devices, divider_expected, integrate, largest, negative, read_density
from echora.wrdata import MeasurementError

# tests/cases/noise_density.txt: a 1/f and white device, both divider arms, one more poly
# resistor and two fully-on g5v0d10v5 switches with negative noise, at 27 C
UPPER, LOWER, TEMPERATURE = 20e3, 15e3, 27.0
KT4 = 4 * 1.380649e-23 * 300.15
SPAN = 1e7 - 10
PRINTED = {"upper_arm_ohm": UPPER, "lower_arm_ohm": LOWER}


@pytest.fixture
def record(cases):
    return read_density(cases / "noise_density.txt")


def test_white_density_integrates_to_its_bandwidth():
    frequency = np.logspace(1, 7, 61)
    assert integrate(frequency, np.full(61, 4e-16)) == pytest.approx(4e-16 * SPAN, rel=1e-9)


def test_flicker_density_integrates_to_its_decades():
    frequency = np.logspace(1, 7, 13)
    assert integrate(frequency, 1e-11 / frequency) == pytest.approx(1e-11 * math.log(1e6), rel=1e-9)


def test_steep_roll_off_integrates_exactly():
    frequency = np.logspace(6, 8, 5)
    density = 1e-15 * (1e6 / frequency) ** 2
    assert integrate(frequency, density) == pytest.approx(1e-15 * 1e6 * (1 - 1e-2), rel=1e-9)


def test_negative_density_is_integrated_as_it_stands():
    frequency = np.array([10.0, 1e3, 1e5])
    assert integrate(frequency, np.full(3, -2e-20)) == pytest.approx(-2e-20 * (1e5 - 10), rel=1e-9)


def test_divider_expectation_of_equal_and_unequal_arms():
    assert math.sqrt(divider_expected(17.5e3, 17.5e3, 27)) == pytest.approx(24.09e-9, rel=1e-3)
    assert divider_expected(UPPER, LOWER, 27) == pytest.approx(KT4 * (UPPER + UPPER**2 / LOWER), rel=1e-12)
    assert divider_expected(UPPER, LOWER, 27) / divider_expected(LOWER, UPPER, 27) > 1.5
    with pytest.raises(MeasurementError, match="divider arms"):
        divider_expected(0, LOWER, 27)


def test_per_device_totals_leave_out_their_parts(record):
    names = sorted(noise.device_name(name) for name in devices(record))
    assert names == [
        "xdut.xopen.xcore.x12.x0.rhead",
        "xdut.xopen.xcore.x5.msky130_fd_pr__nfet_g5v0d10v5",
        "xdut.xopen.xdivider.xrl1.x0.rbody",
        "xdut.xopen.xdivider.xru1.x0.rbody",
        "xdut.xopen.xenable.xmb2.msky130_fd_pr__nfet_g5v0d10v5",
        "xdut.xopen.xenable.xml1.msky130_fd_pr__nfet_g5v0d10v5",
    ]


def test_analysis_of_a_known_record(record):
    result = analyse(record, PRINTED, TEMPERATURE)
    divider = KT4 * (UPPER + UPPER**2 / LOWER)
    expected = (1e-17 + divider + 1e-17 - 2.5e-20) * SPAN + 1e-11 * math.log(1e6)
    assert result["integrated_v2"] == pytest.approx(expected, rel=2e-3)
    assert result["poly_count"] == 3
    assert result["poly_v2"] == pytest.approx((divider + 1e-17) * SPAN, rel=1e-9)
    assert result["divider_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert [noise.device_name(item["name"]) for item in result["negative"]] == [
        "xdut.xopen.xenable.xml1.msky130_fd_pr__nfet_g5v0d10v5",
        "xdut.xopen.xenable.xmb2.msky130_fd_pr__nfet_g5v0d10v5",
    ]
    assert result["negative_other"] == []
    assert noise.device_name(result["largest"][0][0]) == "xdut.xopen.xdivider.xrl1.x0.rbody"


def test_swapped_arms_miss_the_expectation(record):
    result = analyse(record, {"upper_arm_ohm": LOWER, "lower_arm_ohm": UPPER}, TEMPERATURE)
    assert abs(result["divider_ratio"] - 1) > 0.3


def test_hotter_resistors_are_expected_noisier(record):
    result = analyse(record, PRINTED, 127.0)
    assert result["divider_ratio"] == pytest.approx(300.15 / 400.15, rel=1e-6)


def test_most_negative_comes_first_in_either_order():
    frequency = np.array([1.0, 2.0, 3.0])
    first = {"a": np.array([1.0, -3.0, 1.0]), "b": np.array([-1.0, 1.0, 1.0]), "c": np.ones(3)}
    second = {"b": first["b"], "c": first["c"], "a": first["a"]}
    for contributions in (first, second):
        found = negative(contributions)
        assert [(item["name"], item["index"], item["points"]) for item in found] == [("a", 1, 1), ("b", 0, 1)]
    assert len(frequency) == 3


def test_largest_comes_first_in_either_order():
    assert largest({"a": 3.0, "b": 5.0, "c": 1.0}, 2) == [("b", 5.0), ("a", 3.0)]
    assert largest({"c": 1.0, "a": 5.0, "b": 3.0}, 2) == [("a", 5.0), ("b", 3.0)]


def test_summary_names_the_resistors_and_the_negative_switches(record):
    result = analyse(record, PRINTED, TEMPERATURE)
    printed = dict(PRINTED, op_vout_v=1.4, op_fb_v=0.7, ngspice_total_v2=result["integrated_v2"])
    facts = {"corner": "tt", "vdd": 1.8, "temp": TEMPERATURE}
    text = noise.summary_text("build/noise/fit/spec/model/tt", facts, printed, result)
    assert "3 res_high_po elements" in text
    assert "ratio 1.000 in power" in text
    assert "xdut.xopen.xenable.xml1.msky130_fd_pr__nfet_g5v0d10v5: -2e-20 V^2/Hz" in text
    assert "below zero at 61 of 61 points" in text
    assert f"{math.sqrt(result['integrated_v2']) * 1e6:.2f} uV rms" in text


def test_record_without_negative_noise_says_none(cases, tmp_path):
    lines = (cases / "noise_density.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if ".xenable." not in name]
    rows = []
    for line in lines[1:]:
        fields = line.split()
        total = float(fields[names.index("onoise_spectrum")]) + 2.5e-20
        fields[names.index("onoise_spectrum")] = f"{total:.10e}"
        rows.append(" ".join(fields[index] for index in keep))
    path = tmp_path / "noise_density.txt"
    path.write_text(" ".join(names[index] for index in keep) + "\n" + "\n".join(rows) + "\n")
    result = analyse(read_density(path), PRINTED, TEMPERATURE)
    assert result["negative"] == []
    facts = {"corner": "tt", "vdd": 1.8, "temp": TEMPERATURE}
    printed = dict(PRINTED, op_vout_v=1.4, op_fb_v=0.7, ngspice_total_v2=result["integrated_v2"])
    assert "negative noise\n  none" in noise.summary_text("run", facts, printed, result)


def test_silent_divider_fails(cases, tmp_path):
    text = (cases / "noise_density.txt").read_text().replace(".xdivider.", ".xother.")
    path = tmp_path / "noise_density.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no divider resistor"):
        analyse(read_density(path), PRINTED, TEMPERATURE)


def test_contributions_that_do_not_add_up_fail(cases, tmp_path):
    lines = (cases / "noise_density.txt").read_text().splitlines()
    names = lines[0].split()
    column = names.index("onoise_r.xdut.xopen.xdivider.xru1.x0.rbody")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{2 * float(fields[column]):.8e}"
        rows.append(" ".join(fields))
    path = tmp_path / "noise_density.txt"
    path.write_text("\n".join([lines[0], *rows]) + "\n")
    with pytest.raises(MeasurementError, match="do not add up"):
        analyse(read_density(path), PRINTED, TEMPERATURE)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [], "empty"),
        (lambda lines: [lines[0].replace("onoise_spectrum", "onoise_other")] + lines[1:], "no column onoise_spectrum"),
        (lambda lines: [lines[0].replace("frequency", "time", 1)] + lines[1:], "not frequency"),
        (lambda lines: lines[:9] + [lines[9].replace("e", "#", 1)] + lines[10:], "not a row of numbers"),
        (lambda lines: lines[:9] + [lines[9].rsplit(" ", 1)[0] + " nan"] + lines[10:], "onoise_spectrum is not finite"),
        (lambda lines: lines[:9] + [lines[9].rsplit(" ", 1)[0] + " -1e-15"] + lines[10:], "not positive"),
        (lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:], "does not increase"),
        (lambda lines: lines[:9] + [lines[9].rsplit(" ", 1)[0]] + lines[10:], "fields where the header"),
        (lambda lines: lines[:2], "fewer than two rows"),
    ],
)
def test_damaged_record_fails(cases, tmp_path, change, message):
    path = tmp_path / "noise_density.txt"
    path.write_text("\n".join(change((cases / "noise_density.txt").read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_density(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_density(tmp_path / "noise_density.txt")


def test_missing_fit_run_fails(tmp_path, post):
    result = post("noise", arguments=[tmp_path / "fit", tmp_path / "noise", tmp_path / "noise.png"])
    assert result.returncode != 0
    assert "has not run there" in result.stderr
    assert not (tmp_path / "noise.png").exists()


def test_switch_is_named_by_its_wiring(cases):
    top = (noise.ROOT / "spice/echora.spice").read_text()
    netlist = (".subckt echora_enable VIN VBOOST VSS EN GATE VOUT ON ON_H\n"
               "XML1 OFF_H ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1\n"
               "+ sa=0 sb=0 sd=0 mult=1 m=1\n"
               ".ends\n"
               ".subckt echora_divider VOUT FB VSS\n"
               "XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_1p41 L=17.78 mult=1 m=1\n"
               ".ends\n")
    name = "onoise.m.xdut.xopen.xenable.xml1.msky130_fd_pr__nfet_g5v0d10v5"
    assert noise.wiring(netlist, top, name) == "drain OFF_H, gate ON, source VSS in echora_enable"
    assert noise.wiring(netlist, top, name.replace("xml1", "xml9")) == ""
    assert noise.wiring(netlist, top, "onoise_r.xdut.xopen.xdivider.xru1.x0.rbody") == ""
