"""Output noise of the model-assisted circuit from ngspice's .noise, with the devices that make it."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from echora.model import logical_lines, simulate
from echora.sweep import fit_folder, header_facts
from echora.wrdata import MeasurementError, number_rows, numbered_lines, text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/model/noise.sp"
DENSITY = "noise_density.txt"
TOTAL = "onoise_spectrum"
TOP = ROOT / "spice/echora.spice"
PRINTED = ("op_vout_v", "op_fb_v", "upper_arm_ohm", "lower_arm_ohm", "ngspice_total_v2")
BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# At the lowest frequency the divider's noise power must lie within 15 % of 4kT of its arms.
DIVIDER_TOLERANCE = 0.15


def read_density(path):
    """Columns of a noise1 plot written by wrdata with sqrnoise, in V^2/Hz, by vector name."""
    numbered = numbered_lines(path)

    names = numbered[0][1].split()
    if names[0].lower() != "frequency":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not frequency")
    if TOTAL not in names:
        raise MeasurementError(f"{path}: no column {TOTAL}")
    data = number_rows(path, numbered, len(names))

    # wrdata repeats the scale as a vector of its own
    columns = {}
    for index, name in enumerate(names):
        if name.lower() == "frequency" and index > 0:
            if not np.array_equal(data[:, index], data[:, 0]):
                raise MeasurementError(f"{path}: a second frequency column differs from the first")
            continue
        if name in columns:
            raise MeasurementError(f"{path}: column {name} appears twice")
        columns[name] = data[:, index]
    frequency = columns["frequency"]
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    total = columns[TOTAL]
    bad = np.flatnonzero(~np.isfinite(total))
    if bad.size:
        raise MeasurementError(f"{path}, line {numbered[1 + bad[0]][0]}: {TOTAL} is not finite")
    if np.any(total <= 0):
        raise MeasurementError(f"{path}: {TOTAL} is not positive everywhere")
    return columns


def devices(columns):
    """Per-device totals: every onoise vector that is not one part of another device's noise."""
    names = set(columns)

    def part(name):
        for separator in "._":
            cut = name.rfind(separator)
            if cut > 0 and name[:cut] in names:
                return True
        return False

    return {name: values for name, values in columns.items()
            if name.startswith("onoise") and name != TOTAL and not part(name)}


def device_name(vector):
    """The instance path of a device's onoise vector, such as xdut.xopen.xdivider.xru1.x0.rbody."""
    for prefix in ("onoise.", "onoise_"):
        if vector.startswith(prefix):
            kind, _, path = vector[len(prefix):].partition(".")
            return path or kind
    return vector


def poly_resistor(vector):
    return vector.startswith("onoise_r.") and vector.rsplit(".", 1)[-1] in ("rbody", "rhead")


def integrate(frequency, density):
    """Integral of a density over frequency, each interval taken as a power law where both ends are positive."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    total = 0.0
    for low, high, first, second in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if first > 0 and second > 0:
            ratio = high / low
            exponent = math.log(second / first) / math.log(ratio)
            if abs(exponent + 1) < 1e-9:
                total += first * low * math.log(ratio)
            else:
                total += first * low / (exponent + 1) * (ratio ** (exponent + 1) - 1)
        else:
            total += 0.5 * (first + second) * (high - low)
    return total


def divider_expected(upper, lower, temperature):
    """Output density of the divider's arms with a noiseless amplifier and high loop gain, in V^2/Hz."""
    if not (upper > 0 and lower > 0):
        raise MeasurementError(f"divider arms read {upper:.4g} and {lower:.4g} Ohm")
    return 4 * BOLTZMANN * (temperature + CELSIUS) * (upper + upper**2 / lower)


def negative(contributions):
    """Devices whose density goes below zero anywhere, most negative first."""
    found = []
    for name, values in contributions.items():
        index = int(np.argmin(values))
        if values[index] < 0:
            found.append({"name": name, "index": index, "value": float(values[index]),
                          "points": int(np.count_nonzero(values < 0))})
    return sorted(found, key=lambda item: (item["value"], item["name"]))


def wiring(netlist, top, name):
    """Drain, gate and source of a MOSFET named by its noise vector, from the cells and the hand-written top."""
    path = device_name(name).split(".")
    if not name.startswith("onoise.m.") or len(path) < 4 or path[:2] != ["xdut", "xopen"]:
        return ""
    instance, device = path[2], path[3]
    cell = None
    inside = False
    for line in logical_lines(top):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "echora_open"
        elif inside and words and words[0].lower() == instance:
            cell = words[-1].lower()
    if cell is None:
        return ""
    inside = False
    for line in logical_lines(netlist):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif inside and len(words) > 4 and words[0].lower() == device:
            return f"drain {words[1]}, gate {words[2]}, source {words[3]} in {cell}"
    return ""


def largest(integrals, count):
    return sorted(integrals.items(), key=lambda item: (-item[1], item[0]))[:count]


def analyse(columns, printed, temperature):
    frequency = columns["frequency"]
    total = columns[TOTAL]
    contributions = devices(columns)
    if not contributions:
        raise MeasurementError("the noise record holds no per-device contributions")
    summed = np.sum(list(contributions.values()), axis=0)
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise MeasurementError("the per-device contributions do not add up to the total")

    integrals = {name: integrate(frequency, values) for name, values in contributions.items()}
    poly = [name for name in contributions if poly_resistor(name)]
    divider = [name for name in poly if ".xdivider." in name]
    if not divider:
        raise MeasurementError("no divider resistor appears among the contributions")
    expected = divider_expected(printed["upper_arm_ohm"], printed["lower_arm_ohm"], temperature)
    divider_low = float(sum(contributions[name][0] for name in divider))
    g5v0 = {name: values for name, values in contributions.items() if "g5v0d10v5" in name}
    return {
        "frequency": frequency,
        "total": total,
        "integrated_v2": integrate(frequency, total),
        "poly_density": np.sum([contributions[name] for name in poly], axis=0),
        "poly_v2": sum(integrals[name] for name in poly),
        "poly_count": len(poly),
        "divider_density": np.sum([contributions[name] for name in divider], axis=0),
        "divider_low": divider_low,
        "divider_expected": expected,
        "divider_ratio": divider_low / expected,
        "largest": largest(integrals, 6),
        "negative": negative(g5v0),
        "negative_other": negative({name: values for name, values in contributions.items() if name not in g5v0}),
        "contributions": contributions,
    }


def density_at(frequency, density, point):
    return math.sqrt(float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density)))))


def summary_text(run_folder, facts, printed, result, wired=None):
    wired = wired or {}
    frequency = result["frequency"]
    rms = math.sqrt(result["integrated_v2"])
    ngspice_rms = math.sqrt(printed["ngspice_total_v2"]) if printed["ngspice_total_v2"] > 0 else float("nan")
    low, high = frequency[0], frequency[-1]
    lines = [
        "Output noise at VOUT, an estimate from .noise with the pump averaged and its clock held (make noise)",
        f"fit run: {run_folder}",
        f"corner: {facts['corner']}, {facts['temp']:g} C, supply {facts['vdd']:.2f} V, load 140 Ohm (10 mA), "
        f"VOUT {printed['op_vout_v']:.4f} V",
        "circuit: extracted core with its pump replaced by the averaged model, other blocks from schematics",
        "The bench's own resistors (supply, enable, reference and load) are noiseless.",
        "",
        f"integrated from {low:g} Hz to {high / 1e6:g} MHz: {rms * 1e6:.2f} uV rms "
        f"(ngspice's own total {ngspice_rms * 1e6:.2f} uV rms)",
        "density: " + ", ".join(f"{density_at(frequency, result['total'], point) * 1e9:.1f} nV/rtHz at {label}"
                                for point, label in ((10, "10 Hz"), (1e3, "1 kHz"), (100e3, "100 kHz"),
                                                     (1e6, "1 MHz")) if low <= point <= high),
        "",
        "Poly resistors",
        f"{result['poly_count']} res_high_po elements (rbody and rhead) give {math.sqrt(result['poly_v2']) * 1e6:.2f} uV rms, "
        f"{100 * result['poly_v2'] / result['integrated_v2']:.1f} % of the output noise power.",
        f"The divider gives {math.sqrt(result['divider_low']) * 1e9:.2f} nV/rtHz at {low:g} Hz, against "
        f"{math.sqrt(result['divider_expected']) * 1e9:.2f} nV/rtHz expected from 4kT(Ru + Ru^2/Rl)",
        f"with Ru = {printed['upper_arm_ohm'] / 1e3:.3f} kOhm and Rl = {printed['lower_arm_ohm'] / 1e3:.3f} kOhm "
        f"at {facts['temp']:g} C (ratio {result['divider_ratio']:.3f} in power).",
        "",
        "Largest contributors, integrated",
    ]
    for name, value in result["largest"]:
        lines.append(f"  {math.sqrt(max(value, 0)) * 1e6:8.3f} uV rms  {device_name(name)}")
    for title, found in (("g5v0d10v5 devices with negative noise", result["negative"]),
                         ("other devices with negative noise", result["negative_other"])):
        if not found and title.startswith("other"):
            continue
        lines += ["", title]
        if not found:
            lines.append("  none")
        for item in found:
            integral = integrate(frequency, result["contributions"][item["name"]])
            lines.append(f"  {device_name(item['name'])}: {item['value']:.3g} V^2/Hz at {frequency[item['index']]:.4g} Hz, "
                         f"below zero at {item['points']} of {len(frequency)} points, {integral:.3g} V^2 integrated "
                         f"against {result['integrated_v2']:.3g} V^2 in all")
            if item["name"] in wired:
                lines.append(f"    {wired[item['name']]}")
    return "\n".join(lines) + "\n"


def draw(path, facts, result, run_folder):
    figure = Figure(figsize=(6.0, 3.8))
    axes = figure.subplots()
    frequency = result["frequency"]
    axes.loglog(frequency, np.sqrt(result["total"]) * 1e9, color="C0", linewidth=1.3, label="total at VOUT")
    axes.loglog(frequency, np.sqrt(np.clip(result["poly_density"], 0, None)) * 1e9, color="C2", linewidth=3.5,
                alpha=0.35, label="all res_high_po")
    axes.loglog(frequency, np.sqrt(np.clip(result["divider_density"], 0, None)) * 1e9, color="C1", linewidth=1.0,
                linestyle="--", label="divider")
    axes.axhline(math.sqrt(result["divider_expected"]) * 1e9, color="C3", linewidth=0.8, linestyle=":",
                 label="divider, 4kT of its arms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/\u221aHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(f"Output noise density, estimate ({facts['corner']}, {facts['vdd']:.2f} V, 10 mA)", fontsize=10)
    figure.text(0.01, 0.01, f"make noise from fit run {run_folder}, extracted core with the pump averaged and its clock "
                "held, no periodic noise", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.noise",
                                     description="Output noise of the model-assisted circuit by .noise.")
    parser.add_argument("fit", help="folder given to signoff sim ... model --out")
    parser.add_argument("out", help="folder for the .noise run and summary.txt")
    parser.add_argument("image", help="PNG to write")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        run_folder = fit_folder(arguments.fit)
        facts = header_facts(run_folder / "header.spice")
        netlist = text_of(run_folder / "model.spice", MeasurementError, "utf-8")
        run = out / "run"
        (run / DENSITY).unlink(missing_ok=True)
        values = simulate(run, DECK, (run_folder / "header.spice").resolve(), netlist, osdi=True)
        missing = [name for name in PRINTED if name not in values]
        if missing:
            raise MeasurementError(f"{run}: ngspice printed no {', '.join(missing)}")
        result = analyse(read_density(run / DENSITY), values, facts["temp"])
    except (MeasurementError, OSError) as error:
        print(f"echora.noise: {error}", file=sys.stderr)
        return 1

    wired = {item["name"]: wiring(netlist, TOP.read_text(), item["name"])
             for item in result["negative"] + result["negative_other"]}
    summary = summary_text(run_folder, facts, values, result, {name: text for name, text in wired.items() if text})
    (out / "summary.txt").write_text(summary)
    Path(arguments.image).parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.image, facts, result, run_folder)
    print(summary, end="")
    if abs(result["divider_ratio"] - 1) > DIVIDER_TOLERANCE:
        print(f"echora.noise: the divider's noise is {result['divider_ratio']:.3f} times its 4kT expectation",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
