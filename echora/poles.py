"""Poles of the loop at no load by .ac on the model-assisted circuit, with and without capacitance on VOUT."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from echora.bode import ac_loop_gain, read_ac
from echora.loop import crossover
from echora.model import simulate
from echora.post import report_errors
from echora.sweep import fit_folder, header_facts
from echora.wrdata import MeasurementError, text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/model/poles.sp"

INPUT = "v(x)"
GATE = "v(xdut.xopen.gate)"
OUTPUT = "v(vout)"
NODES = (INPUT, GATE, OUTPUT)
OPERATING_POINT = ("op_vout_v", "op_gate_v", "op_vboost_v")
FILES = ("poles_nodes.txt", "poles_v.txt", "poles_i.txt")

# A pole read less than a decade above the sweep's start would be measured against a
# low-frequency value that has already begun to fall.
SETTLED_SPAN = 10.0


# poles

def pole(frequency, transfer, name="transfer"):
    """Frequency where |transfer| first falls 3 dB below its value at the sweep's start."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if magnitude.shape != frequency.shape or frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError(f"{name}: {magnitude.size} values for {frequency.size} frequencies")
    if not np.all(np.isfinite(magnitude)):
        where = np.flatnonzero(~np.isfinite(magnitude))[0]
        raise MeasurementError(f"{name} is not finite at {frequency[where]:.4g} Hz")
    if not np.all(frequency > 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: the frequencies are not positive and increasing")
    start = magnitude[0]
    if not start > 0:
        raise MeasurementError(f"{name} is zero at {frequency[0]:.4g} Hz, so it has no low-frequency value")

    # first point below the 3 dB level, then log-log interpolation back to the level
    level = start / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if not below.size:
        raise MeasurementError(f"{name} never falls 3 dB below its low-frequency value "
                               f"({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    index = below[0]
    high, low = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = (high - math.log(level)) / (high - low)
    found = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))

    if found < SETTLED_SPAN * frequency[0]:
        raise MeasurementError(f"{name} falls 3 dB at {found:.4g} Hz, less than a decade above the sweep's start "
                               f"at {frequency[0]:.4g} Hz, so its low-frequency value has not settled")
    return found


def node_transfers(path):
    """The amplifier's GATE over x and the follower's VOUT over GATE from the node sweep."""
    data = read_ac(path, NODES)
    with np.errstate(divide="ignore", invalid="ignore"):
        amplifier = data[GATE] / data[INPUT]
        follower = data[OUTPUT] / data[GATE]
    return data["frequency"], amplifier, follower


def node_poles(path):
    frequency, amplifier, follower = node_transfers(path)
    return {
        "amplifier_pole": pole(frequency, amplifier, f"{path}: |GATE/x|"),
        "amplifier_gain": abs(amplifier[0]),
        "follower_pole": pole(frequency, follower, f"{path}: |VOUT/GATE|"),
        "follower_gain": abs(follower[0]),
    }


# runs

def capacitance_label(cext):
    return f"{cext * 1e12:g} pF"


def run_name(cext):
    return "cext_" + capacitance_label(cext).replace(" ", "").lower()


def measure_cext(cext, folder, header, netlist):
    result = {"cext": cext, "errors": []}
    for name in FILES:
        (folder / name).unlink(missing_ok=True)
    try:
        values = simulate(folder, DECK, header, f"{netlist}\n.param cext={cext:.6g}\n", osdi=True)
        missing = [name for name in OPERATING_POINT if name not in values]
        if missing:
            raise MeasurementError(f"{folder}: ngspice printed no {', '.join(missing)}")
        result["op"] = {name: values[name] for name in OPERATING_POINT}
    except (MeasurementError, OSError) as error:
        result["errors"].append(str(error))
        return result

    try:
        result.update(node_poles(folder / "poles_nodes.txt"))
    except MeasurementError as error:
        result["errors"].append(f"poles: {error}")
    try:
        frequency, gain = ac_loop_gain(folder / "poles_v.txt", folder / "poles_i.txt")
        result["crossover"], result["margin"] = crossover(frequency, gain)
    except MeasurementError as error:
        result["errors"].append(f"crossover: {error}")
    return result


# results

def frequency_text(frequency):
    if frequency is None:
        return "failed"
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.4g} {unit}"
    return f"{frequency:.4g} Hz"


def gain_text(gain):
    return "failed" if gain is None else f"{20 * math.log10(gain):.1f} dB"


def summary_text(run_folder, facts, results):
    lines = [
        "Loop poles at no load by .ac, averaged pump with its clock held (make poles)",
        f"fit run: {run_folder}",
        f"corner: {facts['corner']}, {facts['temp']:g} C, supply {facts['vdd']:.2f} V",
        "circuit: extracted core with its pump replaced by the averaged model, other blocks from schematics,",
        "no load, so the follower carries the divider's current alone",
        "",
        f"{'cext':>7}  {'amplifier pole':>14}  {'GATE/x':>8}  {'follower pole':>13}  {'VOUT/GATE':>9}  "
        f"{'crossover':>11}  {'margin':>9}",
    ]
    for result in results:
        margin = result.get("margin")
        lines.append(
            f"{capacitance_label(result['cext']):>7}  {frequency_text(result.get('amplifier_pole')):>14}  "
            f"{gain_text(result.get('amplifier_gain')):>8}  {frequency_text(result.get('follower_pole')):>13}  "
            f"{gain_text(result.get('follower_gain')):>9}  {frequency_text(result.get('crossover')):>11}  "
            f"{'failed' if margin is None else f'{margin:.1f} deg':>9}"
        )
    lines.append("")
    for result in results:
        name = capacitance_label(result["cext"])
        if "op" in result:
            op = result["op"]
            lines.append(f"operating point at {name}: VOUT {op['op_vout_v']:.4f} V, GATE {op['op_gate_v']:.4f} V, "
                         f"VBOOST {op['op_vboost_v']:.4f} V")
        for error in result["errors"]:
            lines.append(f"failed at {name}: {error}")
    lines += [
        "",
        "Each pole is where its transfer falls 3 dB below the value at the node sweep's first point, which",
        "is the gain in the next column: |GATE/x| for the amplifier and |VOUT/GATE| for the follower.",
        "Crossover and margin come from Tian's two injections between fbd and x.",
    ]
    return "\n".join(lines) + "\n"


def capacitances(values):
    if not values:
        raise MeasurementError("no --cext given")
    for index, value in enumerate(values):
        if not (math.isfinite(value) and value >= 0):
            raise MeasurementError(f"--cext {value:g} is not a capacitance")
        if any(math.isclose(value, other, rel_tol=1e-6, abs_tol=1e-18) for other in values[:index]):
            raise MeasurementError(f"--cext {capacitance_label(value)} is given twice")
    return list(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m echora.poles",
                                     description="Loop poles at no load by .ac on the model-assisted circuit.")
    parser.add_argument("fit", help="folder given to signoff sim ... model --out")
    parser.add_argument("out", help="folder for the .ac runs and poles.txt")
    parser.add_argument("--cext", type=float, nargs="+", required=True, help="capacitance on VOUT in F, one run each")
    parser.add_argument("--jobs", type=int, default=2, help="runs simulated at once")
    arguments = parser.parse_args(argv)

    try:
        values = capacitances(arguments.cext)
        run_folder = fit_folder(arguments.fit)
        facts = header_facts(run_folder / "header.spice")
        netlist = text_of(run_folder / "model.spice", MeasurementError, "utf-8")
    except (MeasurementError, OSError) as error:
        print(f"echora.poles: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    header = (run_folder / "header.spice").resolve()
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(measure_cext, cext, out / run_name(cext), header, netlist) for cext in values]
        results = [future.result() for future in futures]

    summary = summary_text(run_folder, facts, results)
    (out / "poles.txt").write_text(summary)
    print(summary, end="")

    return report_errors("echora.poles", results, lambda result: capacitance_label(result["cext"]))


if __name__ == "__main__":
    sys.exit(main())
