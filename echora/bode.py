"""Loop gain of the model-assisted circuit by Tian's injections in .ac, beside the transient loop bench."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from echora.loop import DECK_COPY, crossover, injected_voltage, loop_gain, return_ratio, tones
from echora.model import simulate
from echora.post import report_errors
from echora.sweep import fit_folder, header_facts
from echora.wrdata import MeasurementError, canonical, number_rows, numbered_lines, text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/model/bode.sp"

LOADS = (1e-3, 10e-3)
COLUMNS = ("v(x)", "v(fbd)", "i(vtian)")
OPERATING_POINT = ("op_vout_v", "op_gate_v", "op_vboost_v", "op_fb_v")

# AC magnitudes of VTIAN and ITIAN in benches/model/bode.sp
AC_VOLTAGE = 1.0
AC_CURRENT = 1.0


def read_ac(path, columns):
    """Complex columns of a wrdata file from an .ac run: frequency, then each vector as real and imaginary."""
    numbered = numbered_lines(path)

    names = numbered[0][1].split()
    if names[0].lower() != "frequency":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not frequency")
    if len(names) % 2 != 1 or any(canonical(names[i]) != canonical(names[i + 1]) for i in range(1, len(names), 2)):
        raise MeasurementError(f"{path}: the columns are not real and imaginary pairs (header: {' '.join(names)})")
    pairs = {canonical(names[i]): i for i in range(1, len(names), 2)}
    for column in columns:
        if canonical(column) not in pairs:
            raise MeasurementError(f"{path}: no column {column} (header: {' '.join(names)})")
    if len(pairs) != (len(names) - 1) // 2:
        raise MeasurementError(f"{path}: a column appears twice")

    data = number_rows(path, numbered, len(names))
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasurementError(f"{path}, line {numbered[1 + bad[0]][0]}: a value is not finite")
    frequency = data[:, 0]
    stalls = np.flatnonzero(np.diff(frequency) <= 0)
    if stalls.size:
        raise MeasurementError(f"{path}, line {numbered[2 + stalls[0]][0]}: frequency does not increase")

    result = {"frequency": frequency}
    for column in columns:
        index = pairs[canonical(column)]
        result[column] = data[:, index] + 1j * data[:, index + 1]
    return result


def ac_loop_gain(voltage_path, current_path):
    """Frequencies and return ratio from the voltage-injection and current-injection .ac runs."""
    first = read_ac(voltage_path, COLUMNS)
    second = read_ac(current_path, COLUMNS)
    frequency = first["frequency"]
    other = second["frequency"]
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-9, atol=0):
        raise MeasurementError(f"{voltage_path} and {current_path} are not at the same frequencies")

    injected = injected_voltage(first, voltage_path, AC_VOLTAGE, frequency)
    gain = return_ratio(first["v(x)"] / injected, first["i(vtian)"] / injected,
                        second["v(x)"] / AC_CURRENT, second["i(vtian)"] / AC_CURRENT)
    return frequency, gain


def load_label(iload):
    return f"{iload * 1e3:g} mA"


def load_name(iload):
    return load_label(iload).replace(" ", "").lower()


# transient bench

def read_iload(path):
    text = text_of(path, MeasurementError, "utf-8")
    # signoff's copy repeats its parameters after the deck, so the same value may appear twice
    found = {float(value) for value in re.findall(r"^\.param\s+iload\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)}
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} values of iload, expected one")
    return found.pop()


def read_cext(path):
    """Capacitance added on VOUT in a deck copy: the last .param cext, as ngspice takes it, or none."""
    text = text_of(path, MeasurementError, "utf-8")
    found = re.findall(r"^\.param\s+cext\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not found:
        return 0.0
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{path}: cext {found[-1]!r} is not a number") from None


def transient_runs(out):
    """The loop bench's run folders under a signoff sim --out folder, by load, with nothing added on VOUT."""
    runs = {}
    for deck in sorted(Path(out).glob(f"spec/loop/*/{DECK_COPY}")):
        # rows with capacitance added on VOUT run in the same folder, and the .ac deck has none
        if read_cext(deck) != 0:
            continue
        iload = read_iload(deck)
        if any(np.isclose(iload, other, rtol=1e-6) for other in runs):
            raise MeasurementError(f"{out}: two loop runs at {load_label(iload)}")
        runs[iload] = deck.parent
    return runs


def transient_loop(folder):
    frequencies = tones(folder / DECK_COPY)
    gain = loop_gain(folder / "loop_v.txt", folder / "loop_i.txt", frequencies)
    return np.array(frequencies), gain


# runs

def run_ac(folder, iload, header, netlist):
    for name in ("bode_v.txt", "bode_i.txt"):
        (folder / name).unlink(missing_ok=True)
    values = simulate(folder, DECK, header, f"{netlist}\n.param iload={iload:.6g}\n", osdi=True)
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise MeasurementError(f"{folder}: ngspice printed no {', '.join(missing)}")
    frequency, gain = ac_loop_gain(folder / "bode_v.txt", folder / "bode_i.txt")
    return {"frequency": frequency, "gain": gain, "op": {name: values[name] for name in OPERATING_POINT}}


def measure_load(iload, ac_folder, header, netlist, transient_folder):
    result = {"iload": iload, "errors": []}
    try:
        result["ac"] = run_ac(ac_folder, iload, header, netlist)
        result["ac_margin"] = crossover(result["ac"]["frequency"], result["ac"]["gain"])
    except (MeasurementError, OSError) as error:
        result["errors"].append(f".ac: {error}")
    if transient_folder is None:
        result["errors"].append("transient: no loop run at this load")
    else:
        try:
            result["transient"] = transient_loop(transient_folder)
            result["transient_margin"] = crossover(*result["transient"])
        except MeasurementError as error:
            result["errors"].append(f"transient: {error}")
    return result


def matching(runs, iload):
    return next((folder for load, folder in runs.items() if np.isclose(load, iload, rtol=1e-6)), None)


# results

def run_title(folder):
    """The corner line that signoff writes at the top of its deck copy, such as 'run at ff, 1.98 V, 100 C'."""
    if folder is None:
        return ""
    try:
        title = (folder / DECK_COPY).read_text().splitlines()[0].lstrip("* ").strip()
    except (OSError, IndexError):
        return ""
    return f" ({title})" if title else ""


def margin_text(margin):
    if margin is None:
        return "failed"
    frequency, phase = margin
    return f"{frequency / 1e6:.3f} MHz, {phase:.1f} deg"


def summary_text(run_folder, facts, runs, results):
    lines = [
        "Loop gain by Tian's injections, averaged pump with its clock held (make bode)",
        f"fit run: {run_folder}",
        f"corner: {facts['corner']}, {facts['temp']:g} C, supply {facts['vdd']:.2f} V",
        "circuit (.ac): extracted core with its pump replaced by the averaged model, other blocks from schematics",
        "circuit (transient): the loop bench on the extracted core with its transistor pump running",
        "",
        f"{'load':>6}  {'.ac crossover and margin':>26}  {'transient crossover and margin':>32}",
    ]
    for result in results:
        lines.append(f"{load_label(result['iload']):>6}  {margin_text(result.get('ac_margin')):>26}  "
                     f"{margin_text(result.get('transient_margin')):>32}")
    lines.append("")
    for result in results:
        folder = matching(runs, result["iload"])
        lines.append(f"transient run at {load_label(result['iload'])}: {folder if folder else 'none'}{run_title(folder)}")
        if "ac" in result:
            op = result["ac"]["op"]
            lines.append(f"operating point at {load_label(result['iload'])}: VOUT {op['op_vout_v']:.4f} V, "
                         f"GATE {op['op_gate_v']:.4f} V, VBOOST {op['op_vboost_v']:.4f} V, FB {op['op_fb_v']:.4f} V")
        for error in result["errors"]:
            lines.append(f"failed at {load_label(result['iload'])}: {error}")
    lines += [
        "",
        "The .ac runs linearise about a true DC operating point, since the averaged pump is static. The",
        "transistor pump has no DC operating point while it switches, so the loop bench injects tones in a",
        "transient with the clock running and reads them by lock-in.",
    ]
    return "\n".join(lines) + "\n"


def draw(path, facts, results, run_folder):
    figure = Figure(figsize=(6.4, 5.2))
    magnitude_axes, phase_axes = figure.subplots(2, 1, sharex=True)
    for color, marker, result in zip(("C0", "C1", "C2"), ("o", "s", "^"), results):
        name = load_label(result["iload"])
        if "ac" in result:
            frequency, gain = result["ac"]["frequency"], result["ac"]["gain"]
            magnitude_axes.plot(frequency, 20 * np.log10(np.abs(gain)), color=color, linewidth=1.1,
                                label=f".ac, averaged pump, {name}")
            phase_axes.plot(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color, linewidth=1.1)
        if "transient" in result:
            frequency, gain = result["transient"]
            magnitude_axes.plot(frequency, 20 * np.log10(np.abs(gain)), marker, color=color, markerfacecolor="none",
                                markersize=5, label=f"transient, transistor pump, {name}")
            phase_axes.plot(frequency, np.degrees(np.unwrap(np.angle(gain))), marker, color=color,
                            markerfacecolor="none", markersize=5)
        if "ac_margin" in result:
            frequency, margin = result["ac_margin"]
            phase_axes.plot([frequency], [margin - 180], "v", color=color, markersize=7, alpha=0.7)

    magnitude_axes.axhline(0, color="0.5", linewidth=0.6)
    phase_axes.axhline(-180, color="0.5", linewidth=0.6)
    magnitude_axes.set_xscale("log")
    magnitude_axes.set_xlim(1e3, 100e6)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude_axes.legend(loc="lower left", fontsize=7)
    magnitude_axes.set_title(f"Loop gain, {facts['corner']}, {facts['vdd']:.2f} V input "
                             "(triangles: .ac crossover)", fontsize=10)
    figure.text(0.01, 0.01, f"make bode from fit run {run_folder}, .ac on the extracted core with the pump averaged, "
                "transient on the extracted core with its transistor pump", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.bode",
                                     description="Tian loop gain in .ac on the model-assisted circuit, beside the loop bench.")
    parser.add_argument("fit", help="folder given to signoff sim ... model --out")
    parser.add_argument("loop", help="folder given to signoff sim ... loop --out")
    parser.add_argument("out", help="folder for the .ac runs and summary.txt")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--jobs", type=int, default=2, help="loads simulated at once")
    arguments = parser.parse_args(argv)

    try:
        run_folder = fit_folder(arguments.fit)
        facts = header_facts(run_folder / "header.spice")
        netlist = text_of(run_folder / "model.spice", MeasurementError, "utf-8")
        runs = transient_runs(arguments.loop)
    except (MeasurementError, OSError) as error:
        print(f"echora.bode: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    header = (run_folder / "header.spice").resolve()
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(measure_load, iload, out / load_name(iload), header, netlist, matching(runs, iload))
                   for iload in LOADS]
        results = [future.result() for future in futures]

    summary = summary_text(run_folder, facts, runs, results)
    (out / "summary.txt").write_text(summary)
    Path(arguments.image).parent.mkdir(parents=True, exist_ok=True)
    draw(arguments.image, facts, results, run_folder)
    print(summary, end="")

    return report_errors("echora.bode", results, lambda result: load_label(result["iload"]))


if __name__ == "__main__":
    sys.exit(main())
