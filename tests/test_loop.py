import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from echora.loop import CURRENT_AMPLITUDE, crossover, resonant_peak, return_ratio, tones
from echora.wrdata import MeasurementError

VOLTAGE_AMPLITUDE = 2e-3
DECK = Path(__file__).resolve().parents[1] / "benches/loop.sp"
TONES = tones(DECK)


class Network:
    """Amplifier of gain -A(f) driving fbd through Zo, fbd loaded by Zl and x by Zi."""

    def __init__(self, gain, first_pole, second_pole, output, load, input_resistance, input_capacitance):
        self.gain = gain
        self.first_pole = first_pole
        self.second_pole = second_pole
        self.output = output
        self.load = load
        self.input_resistance = input_resistance
        self.input_capacitance = input_capacitance

    def amplifier(self, frequency):
        return self.gain / (1 + 1j * frequency / self.first_pole) / (1 + 1j * frequency / self.second_pole)

    def input(self, frequency):
        return 1 / (1 / self.input_resistance + 2j * np.pi * frequency * self.input_capacitance)

    def shunt(self, frequency):
        return 1 / (1 / self.input(frequency) + 1 / self.load)

    def return_ratio(self, frequency):
        # by hand: the source sees Zo into Zi parallel Zl once x and fbd are joined
        shunt = self.shunt(frequency)
        return self.amplifier(frequency) * shunt / (shunt + self.output)

    def probe(self, frequency, voltage, current):
        # nodal solution for v(x), v(fbd) and i(vtian) with VTIAN x fbd and ITIAN 0 x
        gain, output, load, input_impedance = self.amplifier(frequency), self.output, self.load, self.input(frequency)
        matrix = np.array([
            [1 / input_impedance, 0, 1],
            [gain / output, 1 / output + 1 / load, -1],
            [1, -1, 0],
        ], dtype=complex)
        return np.linalg.solve(matrix, np.array([current, 0, voltage], dtype=complex))

    def margin(self):
        magnitude = lambda log_frequency: np.log(abs(self.return_ratio(np.exp(log_frequency))))
        frequency = np.exp(brentq(magnitude, np.log(1e3), np.log(1e9)))
        return frequency, 180 + np.degrees(np.angle(self.return_ratio(frequency)))


class Lifted(Network):
    """Network with its second pole doubled and a double zero above it, which lifts the phase back from -180 deg."""

    def __init__(self, zero, *arguments):
        super().__init__(*arguments)
        self.zero = zero

    def amplifier(self, frequency):
        lift = (1 + 1j * frequency / self.zero) ** 2 / (1 + 1j * frequency / self.second_pole)
        return super().amplifier(frequency) * lift


class Tabled(Network):
    """STEADY's passive parts behind an amplifier set to give a chosen loop gain at each tone."""

    def __init__(self, magnitude, phase):
        super().__init__(None, None, None, 2e3, 17.5e3, 50e3, 0.5e-12)
        self.table = dict(zip(TONES, np.array(magnitude) * np.exp(1j * np.radians(phase))))

    def amplifier(self, frequency):
        shunt = self.shunt(frequency)
        return self.table[frequency] * (shunt + self.output) / shunt


STEADY = Network(2000, 1.5e3, 4e6, 2e3, 17.5e3, 50e3, 0.5e-12)
MARGINAL = Network(3000, 1.5e3, 1.2e6, 2e3, 17.5e3, 50e3, 0.5e-12)

# -179.5 deg at the first tone and rising from there, crossing at 1.2 MHz with about 77 deg of margin
LIFTED = Lifted(146.53e3, 2.936e5, 1e3, 10e3, 2e3, 17.5e3, 50e3, 0.5e-12)

# the same loop with a slightly higher zero, so that its first tone dips to -180.5 deg
DIPPED = Lifted(149.15e3, 2.936e5, 1e3, 10e3, 2e3, 17.5e3, 50e3, 0.5e-12)

# the first three tones of a no-load run at ss with 2.2 nF on VOUT, once printed as 395 deg of margin,
# and four more falling away
RESONANT = Tabled([1.14, 2.02, 0.25, 0.12, 0.08, 0.05, 0.02], [167, -127, 179, 160, 150, 140, 110])

# a stable loop with 50 deg of margin at 0.707 MHz, peaking at the second tone
PEAKED = Tabled([3.0, 4.0, 2.0, 0.5, 0.3, 0.2, 0.1], [-100, -110, -120, -140, -150, -160, -170])


def waveform(time, phasors, offset, ripple):
    signal = offset + ripple
    for frequency, value in zip(TONES, phasors):
        signal = signal + np.real(value * np.exp(2j * np.pi * frequency * time))
    return signal


def runs(network, grid, ripple, stop=10e-6):
    # sin(wt) is the phasor -j against the cosine reference
    files = {}
    for name, voltage, current, seed in [("loop_v.txt", VOLTAGE_AMPLITUDE, 0.0, 3), ("loop_i.txt", 0.0, CURRENT_AMPLITUDE, 4)]:
        time = grid(stop, seed=seed)
        solved = np.array([network.probe(frequency, -1j * voltage, -1j * current) for frequency in TONES])
        files[name] = {
            "time": time,
            "v(x)": waveform(time, solved[:, 0], 0.70, ripple(time, 0.4e-3)),
            "v(fbd)": waveform(time, solved[:, 1], 0.70, ripple(time, 0.5e-3)),
            "i(vtian)": waveform(time, solved[:, 2], 1e-9, ripple(time, 30e-9)),
        }
    return files


def write_runs(folder, write, files):
    # the measurement takes its tones from signoff's copy of the deck in the run folder
    shutil.copy(DECK, folder / "run.sp")
    for name, columns in files.items():
        write(folder / name, columns)
    return folder


@pytest.mark.parametrize("network", [STEADY, MARGINAL], ids=["steady", "marginal"])
def test_phase_margin_of_a_known_network(tmp_path, write, grid, ripple, post, parse, network):
    frequency, margin = network.margin()
    assert 0.5e6 < frequency < 4e6
    folder = write_runs(tmp_path, write, runs(network, grid, ripple))
    result = post("loop", folder)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert set(figures) == {"phase_margin_deg", "crossover_mhz"}
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["crossover_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)


def test_known_networks_differ_enough_to_tell_apart():
    assert STEADY.margin()[1] - MARGINAL.margin()[1] > 20


def test_reversed_current_sign_gives_a_wrong_loop_gain():
    # with i(vtian) read the other way round a high-gain loop collapses to about -1/2
    voltage_run = STEADY.probe(1e3, 1.0, 0.0)
    current_run = STEADY.probe(1e3, 0.0, 1.0)
    right = return_ratio(voltage_run[0], voltage_run[2], current_run[0], current_run[2])
    wrong = return_ratio(voltage_run[0], -voltage_run[2], current_run[0], -current_run[2])
    assert abs(right) > 1000
    assert wrong == pytest.approx(-0.5, abs=0.01)


def test_reversed_current_sign_fails_on_the_bench_files(tmp_path, write, grid, ripple, post):
    files = runs(STEADY, grid, ripple)
    for columns in files.values():
        columns["i(vtian)"] = -columns["i(vtian)"]
    result = post("loop", write_runs(tmp_path, write, files))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "below the tones" in result.stderr


def test_formula_gives_the_return_ratio_of_a_plain_amplifier():
    for frequency in (1e3, 1e6, 3e6):
        voltage_run = STEADY.probe(frequency, 1.0, 0.0)
        current_run = STEADY.probe(frequency, 0.0, 1.0)
        gain = return_ratio(voltage_run[0], voltage_run[2], current_run[0], current_run[2])
        assert gain == pytest.approx(STEADY.return_ratio(frequency), rel=1e-9)
    low = STEADY.return_ratio(1e3)
    assert low.real > 100 and abs(np.angle(low)) < np.radians(45)


def test_formula_on_a_bilateral_two_port():
    # any linear two-port seen from x and fbd reduces to (y12 + y21) / (y11 + y22)
    generator = np.random.default_rng(7)
    for _ in range(5):
        admittance = generator.normal(size=(2, 2)) + 1j * generator.normal(size=(2, 2))
        (y11, y12), (y21, y22) = admittance
        total = admittance.sum()
        voltage_x, current_x = (y12 + y22) / total, -np.linalg.det(admittance) / total
        voltage_y, current_y = 1 / total, (y21 + y22) / total
        gain = return_ratio(voltage_x, current_x, voltage_y, current_y)
        assert gain == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)


def test_crossover_interpolates_between_the_straddling_tones():
    frequencies = np.array([0.5e6, 1e6, 1.5e6, 2e6, 2.5e6])
    magnitude = np.array([8.0, 4.0, 2.0, 0.5, 0.25])
    phase = np.radians([-95.0, -100.0, -110.0, -130.0, -150.0])
    frequency, margin = crossover(frequencies, magnitude * np.exp(1j * phase))
    assert frequency == pytest.approx(np.sqrt(1.5e6 * 2e6), rel=1e-9)
    assert margin == pytest.approx(180 - 120, abs=1e-9)


@pytest.mark.parametrize("index", [1, 3])
def test_crossover_follows_the_falling_magnitude(index):
    frequencies = np.array(TONES)
    magnitude = np.where(np.arange(len(TONES)) <= index, 3.0, 1 / 3)
    phase = -np.radians(np.linspace(90, 150, len(TONES)))
    frequency, margin = crossover(frequencies, magnitude * np.exp(1j * phase))
    expected = np.sqrt(frequencies[index] * frequencies[index + 1])
    assert frequency == pytest.approx(expected, rel=1e-9)
    assert margin == pytest.approx(180 + np.degrees((phase[index] + phase[index + 1]) / 2), abs=1e-9)


def test_margin_under_zero_fails():
    # the tone beyond the crossover reads -200 deg, not +160 deg
    frequencies = np.array([1e6, 2e6, 3e6])
    gain = np.array([4.0, 2.0, 0.5]) * np.exp(1j * np.radians([-150.0, -170.0, -200.0]))
    message = r"phase margin is -5\.0 deg at the crossover, 2\.45 MHz, so the loop is unstable"
    with pytest.raises(MeasurementError, match=message):
        crossover(frequencies, gain)


def test_tones_past_minus_180_under_unity_gain_are_allowed():
    frequencies = np.array([1e6, 2e6, 3e6, 4e6])
    gain = np.array([4.0, 2.0, 0.5, 0.2]) * np.exp(1j * np.radians([-120.0, -140.0, -160.0, -230.0]))
    frequency, margin = crossover(frequencies, gain)
    assert frequency == pytest.approx(np.sqrt(2e6 * 3e6), rel=1e-9)
    assert margin == pytest.approx(30.0, abs=1e-9)


def test_first_tone_just_short_of_minus_180_reads_the_true_margin():
    gain = LIFTED.return_ratio(np.array(TONES))
    assert np.degrees(np.angle(gain[0])) == pytest.approx(-179.5, abs=0.01)
    frequency, margin = crossover(TONES, gain)
    true_frequency, true_margin = LIFTED.margin()
    assert true_margin == pytest.approx(76.7, abs=0.1)
    assert margin == pytest.approx(true_margin, abs=0.5)
    assert frequency == pytest.approx(true_frequency, rel=0.01)


def test_first_tone_just_past_minus_180_fails():
    gain = DIPPED.return_ratio(np.array(TONES))
    assert np.degrees(np.angle(gain[0])) == pytest.approx(179.5, abs=0.01)
    message = r"^phase of T is -180\.5 deg at 0\.125 MHz, where \|T\| is 22, so the loop is past -180 deg"
    with pytest.raises(MeasurementError, match=message):
        crossover(TONES, gain)


@pytest.mark.parametrize("phase", [[-120.0, -190.0, -200.0, -170.0, -175.0], [-120.0, -200.0, -190.0, -170.0, -175.0]])
def test_first_tone_past_minus_180_is_named(phase):
    frequencies = np.array([0.5e6, 1e6, 1.5e6, 2e6, 2.5e6])
    gain = np.array([8.0, 4.0, 2.0, 0.5, 0.25]) * np.exp(1j * np.radians(phase))
    with pytest.raises(MeasurementError, match=rf"phase of T is {phase[1]:.1f} deg at 1 MHz, where \|T\| is 4,"):
        crossover(frequencies, gain)


def test_resonant_loop_fails_with_its_peak():
    gain = np.array([1.14, 2.02, 0.25]) * np.exp(1j * np.radians([167.0, -127.0, 179.0]))
    with pytest.raises(MeasurementError) as caught:
        crossover(TONES[:3], gain)
    assert str(caught.value) == (
        "phase of T is -193.0 deg at 0.125 MHz, where |T| is 1.14, so the loop is past -180 deg with |T| above 1 "
        "(|T| peaks at 2.02 at 0.25 MHz, above 1.14 at the first tone)"
    )


def test_resonant_loop_fails_on_the_bench_files(tmp_path, write, grid, ripple, post):
    result = post("loop", write_runs(tmp_path, write, runs(RESONANT, grid, ripple)))
    assert result.returncode != 0
    assert result.stdout == ""
    note, error = result.stderr.splitlines()
    assert note == "echora.loop: note: |T| peaks at 2.02 at 0.25 MHz, above 1.14 at the first tone"
    assert error == ("echora.loop: phase of T is -193.0 deg at 0.125 MHz, where |T| is 1.14, so the loop is past "
                     "-180 deg with |T| above 1 (|T| peaks at 2.02 at 0.25 MHz, above 1.14 at the first tone)")


def test_peak_of_a_stable_loop_is_noted_on_stderr(tmp_path, write, grid, ripple, post, parse):
    result = post("loop", write_runs(tmp_path, write, runs(PEAKED, grid, ripple)))
    assert result.returncode == 0, result.stderr
    assert result.stderr == "echora.loop: note: |T| peaks at 4 at 0.25 MHz, above 3 at the first tone\n"
    figures = parse(result.stdout)
    assert set(figures) == {"phase_margin_deg", "crossover_mhz"}
    assert figures["phase_margin_deg"] == pytest.approx(50.0, abs=0.1)
    assert figures["crossover_mhz"] == pytest.approx(np.sqrt(0.5), rel=1e-3)


@pytest.mark.parametrize(
    "magnitude, peak", [([2.0, 3.0, 5.0, 0.5], "5 at 1.5 MHz"), ([2.0, 5.0, 3.0, 0.5], "5 at 1 MHz")]
)
def test_peak_names_the_highest_later_tone(magnitude, peak):
    frequencies = np.array([0.5e6, 1e6, 1.5e6, 2e6])
    gain = np.array(magnitude) * np.exp(-1j * np.radians([100.0, 110.0, 120.0, 130.0]))
    assert resonant_peak(frequencies, gain) == f"|T| peaks at {peak}, above 2 at the first tone"


@pytest.mark.parametrize("magnitude", [[3.0, 3.0, 1 / 3], [3.0, 2.0, 0.5], [3.0]])
def test_no_peak_where_the_loop_gain_never_rises(magnitude):
    frequencies = np.array([1e6, 2e6, 3e6][:len(magnitude)])
    assert resonant_peak(frequencies, np.array(magnitude) * np.exp(-1j * np.pi / 2)) is None


@pytest.mark.parametrize(
    "gain, message",
    [
        ([4.0, np.nan, 0.5], "not finite at 2 MHz"),
        ([4.0, complex(np.inf, 1.0), 0.5], "not finite at 2 MHz"),
        ([4.0, 0.5], "2 loop gains for 3 tones"),
        ([], "0 loop gains for 3 tones"),
    ],
    ids=["nan", "infinite", "short", "empty"],
)
def test_garbled_loop_gain_fails(gain, message):
    with pytest.raises(MeasurementError, match=message):
        crossover([1e6, 2e6, 3e6], np.array(gain, dtype=complex))


@pytest.mark.parametrize(
    "magnitude, message",
    [
        ([0.8, 0.5, 0.3], "below the tones"),
        ([9.0, 5.0, 2.0], "above the tones"),
        ([4.0, 0.5, 2.0], "more than once"),
    ],
)
def test_undecidable_crossover_fails(magnitude, message):
    gain = np.array(magnitude) * np.exp(-1j * np.radians([100.0, 120.0, 140.0]))
    with pytest.raises(MeasurementError, match=message):
        crossover([1e6, 2e6, 3e6], gain)


def test_missing_voltage_injection_fails(tmp_path, write, grid, ripple, post):
    files = runs(STEADY, grid, ripple)
    files["loop_v.txt"]["v(fbd)"] = files["loop_v.txt"]["v(x)"] + 1e-3
    result = post("loop", write_runs(tmp_path, write, files))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "v(x) - v(fbd) carries only" in result.stderr


@pytest.mark.parametrize("file", ["loop_v.txt", "loop_i.txt"])
@pytest.mark.parametrize(
    "damage, message",
    [
        ("missing", "no such file"),
        ("empty", "empty"),
        ("garbled", "not a row of numbers"),
        ("nan", "not finite"),
        ("backwards", "does not increase"),
        ("no column", "no column i\\(vtian\\)"),
        ("short", "not covered"),
    ],
)
def test_damaged_input_fails(tmp_path, write, grid, ripple, post, spoil, file, damage, message):
    folder = write_runs(tmp_path, write, runs(STEADY, grid, ripple))
    spoil(folder / file, damage, columns_kept=3, keep_until=1.9e-6)
    result = post("loop", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert file in result.stderr
    assert re.search(message, result.stderr)


def test_the_bench_holds_seven_tones_in_whole_periods_of_its_window():
    assert len(TONES) == 7
    assert TONES[0] == pytest.approx(0.125e6) and TONES[-1] == pytest.approx(4e6)
    for frequency in TONES:
        assert frequency * 8e-6 == pytest.approx(round(frequency * 8e-6), abs=1e-9)


def test_tones_follow_the_deck_copy(tmp_path, write, grid, ripple, post, parse):
    # a deck copy without the 0.25 MHz pair still measures, on the tones that it names
    folder = write_runs(tmp_path, write, runs(STEADY, grid, ripple))
    text = (folder / "run.sp").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^(VTONE2|ITONE2)\b", line)]
    (folder / "run.sp").write_text("\n".join(kept) + "\n")
    assert len(tones(folder / "run.sp")) == 6
    result = post("loop", folder)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["phase_margin_deg"] == pytest.approx(STEADY.margin()[1], abs=1.0)


def test_suffixed_tone_frequencies_are_read(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* loop\n"
                    "VTIAN x fbd DC 0 SIN(0 {injected_voltage} 250k)\n"
                    "VTONE2 fbd y DC 0 SIN(0 {injected_voltage} 1meg)\n"
                    "ITONE1 0 x DC 0 SIN(0 {injected_current} 1MEG)\n"
                    "ITONE2 0 x DC 0 SIN(0 {injected_current} 0.25e6)\n")
    assert tones(deck) == pytest.approx((0.25e6, 1e6))


def deck_copy(tmp_path, change):
    lines = DECK.read_text().splitlines()
    path = tmp_path / "run.sp"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: [line for line in lines if not re.match(r"^[VI](TIAN|TONE)", line)], "no injection tones"),
        (lambda lines: [line for line in lines if not line.startswith("ITONE3")], "7 voltage tones but 6 current"),
        (lambda lines: [line for line in lines if not line.startswith("VTONE2")], "6 voltage tones but 7 current"),
        (lambda lines: [line for line in lines if not line.startswith("ITONE")], "7 voltage tones but 0 current"),
        (lambda lines: [line.replace("1.5e6", "1,5e6") for line in lines], "not a number"),
        (lambda lines: [line.replace("0.5e6)", "half)") for line in lines], "not a number"),
        (lambda lines: [line.replace("{injected_current} 2e6)", "{injected_current} 2e6") for line in lines],
         "cannot be read"),
        (lambda lines: [line.replace("ITONE6 0 x DC 0 SIN(0 {injected_current} 2e6)",
                                     "ITONE6 0 x DC 0 SIN(0 {injected_current} 3e6)") for line in lines],
         "different frequencies"),
        (lambda lines: [line.replace("{injected_voltage} 4e6", "{injected_voltage} 2e6")
                        .replace("{injected_current} 4e6", "{injected_current} 2e6") for line in lines], "twice"),
        (lambda lines: [line.replace("ITONE1 0 x", "VTONE1 0 x") for line in lines], "current tone on a V source"),
    ],
    ids=["none", "current missing", "voltage missing", "no currents", "garbled", "word", "unclosed", "unequal",
         "repeated", "wrong source"],
)
def test_missing_or_garbled_tone_list_fails(tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        tones(deck_copy(tmp_path, change))


def test_missing_deck_copy_fails_the_bench(tmp_path, write, grid, ripple, post):
    folder = write_runs(tmp_path, write, runs(STEADY, grid, ripple))
    (folder / "run.sp").unlink()
    result = post("loop", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run.sp: no such file" in result.stderr


def test_garbled_deck_copy_fails_the_bench(tmp_path, write, grid, ripple, post):
    folder = write_runs(tmp_path, write, runs(STEADY, grid, ripple))
    text = (folder / "run.sp").read_text().replace("{injected_current} 0.25e6", "{injected_current} 0.2#5e6")
    (folder / "run.sp").write_text(text)
    result = post("loop", folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tone" in result.stderr
