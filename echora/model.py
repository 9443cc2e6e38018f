"""Averaged pump model: fit from the core's own pump, then load step and rejection against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from echora.lockin import phasor
from echora.post import folder, run
from echora.rejection import WINDOW as REJECTION_WINDOW
from echora.rejection import rejection_db
from echora.waveform import average
from echora.wrdata import MeasurementError, read, text_of

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/echora_pump.osdi"
PUMP_DECK = ROOT / "benches/model/pump.sp"
LOAD_STEP_DECK = ROOT / "benches/load_step.sp"
REJECTION_DECK = ROOT / "benches/rejection.sp"

CORE = "echora_core"
PUMP_PORTS = ["VIN", "VSS", "CLK", "ON", "VBOOST"]

# Nets that only the pump touches: its inputs and its own inner nets. The reservoir is the one
# capacitor between VBOOST and VSS that the amplifier and bias do not have.
PUMP_INPUTS = {"VIN", "CLK", "ON"}
PUMP_PREFIXES = ("xpump_", "xpump.")
RESERVOIR = "sky130_fd_pr__cap_mim_m3_1"

STEADY = (8e-6, 12e-6)
TONES = (0.5e6, 2e6)
TAU_FLOOR = 1e-9
SIMULATION_TIMEOUT = 1500


# netlist surgery

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def element_nodes(line):
    """Nodes of a device line: every word after the name up to the model or value."""
    words = [word for word in line.split() if "=" not in word]
    name = words[0].upper()
    if name.startswith("C") or name.startswith("R"):
        return words[1:3]
    return words[1:-1]


def side(line):
    """'pump', 'rest', or 'both' for a capacitor that couples the pump's inner nets to the rest."""
    nodes = element_nodes(line)
    if not any(node.startswith(PUMP_PREFIXES) or node in PUMP_INPUTS for node in nodes):
        words = line.split()
        reservoir = words[0].upper().startswith("X") and set(nodes) == {"VBOOST", "VSS"} and RESERVOIR in words
        return "pump" if reservoir else "rest"
    outside = [node for node in nodes if node not in PUMP_PORTS and not node.startswith(PUMP_PREFIXES)]
    if not outside:
        return "pump"
    if not any(node.startswith(PUMP_PREFIXES) for node in nodes):
        # coupling from VIN, CLK or ON into the amplifier stays with the amplifier
        return "rest"
    if line.split()[0].upper().startswith("C") and len(nodes) == 2:
        return "both"
    raise MeasurementError(f"a device joins the pump's inner nets to {outside}: {line[:80]}")


def split_core(text):
    """The core's netlist as its pump alone and as everything else, with the other cells unchanged.

    A wiring capacitor between a pump net and an amplifier net is cut in two, each half to VSS on
    its own side, since the averaged pump has no inner nets to couple from.
    """
    lines = logical_lines(text)
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{CORE}\s", line, re.I)), None)
    if start is None:
        raise MeasurementError(f"the netlist holds no .subckt {CORE}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ends", lines[i], re.I)), None)
    if end is None:
        raise MeasurementError(f".subckt {CORE} has no .ends")
    ports = lines[start].split()[2:]
    missing = [port for port in PUMP_PORTS if port not in ports]
    if missing:
        raise MeasurementError(f"{CORE} lacks the ports {missing}")

    pump, rest, coupling = [], [], 0.0
    for line in lines[start + 1:end]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        where = side(line)
        if where == "both":
            name, first, second, value = line.split()[:4]
            inner, outer = (first, second) if first.startswith(PUMP_PREFIXES) or first in PUMP_INPUTS else (second, first)
            pump.append(f"{name}_pump {inner} VSS {value}")
            rest.append(f"{name}_rest {outer} VSS {value}")
            coupling += float(value)
        else:
            (pump if where == "pump" else rest).append(line)
    if not pump:
        raise MeasurementError(f"no element of {CORE} belongs to the pump")
    if not rest:
        raise MeasurementError(f"every element of {CORE} belongs to the pump")
    before = "\n".join(lines[:start])
    after = "\n".join(lines[end + 1:])
    return ports, pump, rest, coupling, before, after


def pump_netlist(text):
    ports, pump, rest, coupling, before, after = split_core(text)
    body = "\n".join(pump)
    # the other cells stay, since a hierarchical core netlist defines its pump among them
    return f"{before}\n.subckt {CORE}_pump {' '.join(PUMP_PORTS)}\n{body}\n.ends\n{after}\n"


def model_netlist(text, parameters):
    ports, pump, rest, coupling, before, after = split_core(text)
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    body = "\n".join(rest)
    return (f"{before}\n.subckt {CORE} {' '.join(ports)}\n"
            f".model echora_pump_fit echora_pump {values}\n"
            f"NPUMP VIN VSS ON VBOOST echora_pump_fit\n{body}\n.ends\n{after}\n")


# simulation

def spiceinit(osdi):
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]
    if osdi:
        lines.append(f"osdi '{OSDI}'")
    return "\n".join(lines) + "\n"


def simulate(directory, deck, header, netlist, osdi=False):
    """Run one of the project's decks in its own folder with the given netlist in place of signoff's."""
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(spiceinit(osdi))
    (directory / "circuit.spice").write_text(f".include {header}\n{netlist}")
    title, *body = Path(deck).read_text().splitlines()
    own = [line for line in body if line.strip() != ".include circuit.spice"]
    (directory / "run.sp").write_text("\n".join([title, ".include circuit.spice", *own]) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True,
                                timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{directory.name}: ngspice ran past {SIMULATION_TIMEOUT} s") from None
    (directory / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{directory.name}: ngspice exited with {result.returncode}, see {directory}/run.log")
    if re.search(r"^\s*error\b", result.stdout + result.stderr, re.I | re.M):
        raise MeasurementError(f"{directory.name}: ngspice reported an error, see {directory}/run.log")
    return printed(result.stdout)


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line, re.I)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, name, where):
    if name not in values:
        raise MeasurementError(f"{where}: ngspice printed no {name}")
    return values[name]


# fit

def settled(path):
    data = read(path, ["v(vin)", "v(vboost)"])
    time = data["time"]
    return average(time, data["v(vin)"], *STEADY), average(time, data["v(vboost)"], *STEADY), data


def output_resistance(light, heavy, rload_light, rload_heavy):
    """Slope and open-circuit shortfall from 2 VIN, from the rail at two resistive loads."""
    (vin_light, v_light), (vin_heavy, v_heavy) = light, heavy
    current_light, current_heavy = v_light / rload_light, v_heavy / rload_heavy
    if not current_heavy > current_light:
        raise MeasurementError("the heavy load does not draw more current than the light one")
    r_out = (v_light - v_heavy) / (current_heavy - current_light)
    if not r_out > 0:
        raise MeasurementError(f"the pump's output resistance comes out as {r_out:.4g} Ohm")
    return r_out, current_light, current_heavy


def transfer(frequency, r_out, rload, c_node, feed):
    """VBOOST over VIN of the model with a resistive load."""
    s = 2j * np.pi * frequency
    return (2 / r_out + s * feed * c_node) / (1 / r_out + 1 / rload + s * c_node)


def fit_tone(measured, r_out, rload):
    """Node capacitance and feedthrough from the transfer at the two tones."""
    frequencies = np.array(list(measured))
    target = np.array([measured[f] for f in frequencies])
    if not np.all(np.isfinite(target)):
        raise MeasurementError("a VBOOST over VIN ratio of the tone is not finite")

    def residual(x):
        error = transfer(frequencies, r_out, rload, x[0] * 1e-12, x[1]) - target
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, x0=[30.0, 0.3], bounds=([0.1, 0.0], [1000.0, 0.99]))
    if not result.success:
        raise MeasurementError(f"the tone fit did not converge ({result.message})")
    return result.x[0] * 1e-12, result.x[1], float(np.max(np.abs(residual(result.x))))


def rise_time(time, signal, start, final, edge):
    """Time from the ON edge to 63 % of the rail's rise."""
    level = start + (1 - math.exp(-1)) * (final - start)
    after = time > edge
    above = np.flatnonzero(after & (signal >= level))
    if not above.size:
        raise MeasurementError("VBOOST never reaches 63 % of its rise")
    index = above[0]
    if index == 0:
        raise MeasurementError("VBOOST starts above 63 % of its rise")
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1]) - edge


def two_lag_rise(t63, tau_rc):
    """tau_on of a first-order drive in series with the rail's own RC, so that the pair reaches 63 % at t63."""

    def reached(tau_on):
        if abs(tau_on - tau_rc) < 1e-6 * tau_rc:
            tau_on = tau_rc * (1 + 1e-6)
        return 1 - (tau_on * math.exp(-t63 / tau_on) - tau_rc * math.exp(-t63 / tau_rc)) / (tau_on - tau_rc)

    target = 1 - math.exp(-1)
    if reached(TAU_FLOOR) <= target:
        return TAU_FLOOR
    return brentq(lambda tau: reached(tau) - target, TAU_FLOOR, 100 * t63)


def fit(directory, header, netlist_text):
    values = simulate(directory, PUMP_DECK, header, pump_netlist(netlist_text))
    rload_light = need(values, "rload_light", "pump")
    rload_heavy = need(values, "rload_heavy", "pump")

    vin_light, v_light, light = settled(directory / "pump_light.txt")
    vin_heavy, v_heavy, _ = settled(directory / "pump_heavy.txt")
    r_out, current_light, _ = output_resistance((vin_light, v_light), (vin_heavy, v_heavy), rload_light, rload_heavy)
    shortfall = 2 * vin_light - (v_light + current_light * r_out)

    tone = read(directory / "pump_tone.txt", ["v(vin)", "v(vboost)"])
    measured = {}
    for frequency in TONES:
        vin = phasor(tone["time"], tone["v(vin)"], frequency, *STEADY)
        vboost = phasor(tone["time"], tone["v(vboost)"], frequency, *STEADY)
        if abs(vin) < 1e-3:
            raise MeasurementError(f"the VIN tone at {frequency / 1e6:g} MHz reads only {abs(vin):.3g} V")
        measured[frequency] = vboost / vin
    c_node, feed, tone_residual = fit_tone(measured, r_out, rload_light)

    # wake-up: VBOOST before the ON edge, where the precharge holds it, to its settled value
    time, vboost = light["time"], light["v(vboost)"]
    edge = 0.2e-6
    start = float(np.interp(edge, time, vboost))
    t63 = rise_time(time, vboost, start, v_light, edge)
    tau_rc = c_node / (1 / r_out + 1 / rload_light)
    tau_on = two_lag_rise(t63, tau_rc)
    v_diode = vin_light - start * (1 + r_out / rload_light)

    parameters = {"r_out": r_out, "v_short": shortfall, "c_node": c_node, "feed": feed, "tau_on": tau_on,
                  "v_diode": v_diode}
    figures = {
        "r_out_kohm": r_out / 1e3,
        "c_node_pf": c_node * 1e12,
        "feed": feed,
        "tau_on_ns": tau_on * 1e9,
        "v_diode_v": v_diode,
        "open_circuit_shortfall_mv": 1e3 * shortfall,
        "tone_fit_residual": tone_residual,
        "rise_63_ns": t63 * 1e9,
    }
    for frequency, ratio in measured.items():
        figures[f"vboost_tone_{frequency / 1e6:g}mhz_db".replace(".", "p")] = 20 * math.log10(abs(ratio))
    return parameters, figures


# comparison

def vboost_ripple(path, frequency):
    """VBOOST's tone over VIN's in the rejection run's last window."""
    data = read(path, ["v(vin)", "v(xdut.xopen.vboost)"])
    time = data["time"]
    stop = time[-1]
    start = stop - REJECTION_WINDOW
    vin = abs(phasor(time, data["v(vin)"], frequency, start, stop))
    vboost = abs(phasor(time, data["v(xdut.xopen.vboost)"], frequency, start, stop))
    if vin < 1e-3 or vboost == 0:
        raise MeasurementError(f"{path}: no tone to compare at {frequency / 1e6:g} MHz")
    return vboost / vin


def compare(directory, header, netlist_text, parameters):
    circuits = {
        "transistors": (netlist_text, False),
        "model": (model_netlist(netlist_text, parameters), True),
    }
    undershoot, rejection, ripple = {}, {}, {}
    for name, (netlist, osdi) in circuits.items():
        values = simulate(directory / f"{name}_load_step", LOAD_STEP_DECK, header, netlist, osdi)
        undershoot[name] = need(values, "undershoot_mv", f"{name} load step")
        run_folder = directory / f"{name}_rejection"
        simulate(run_folder, REJECTION_DECK, header, netlist, osdi)
        rejection[name] = {
            frequency: rejection_db(run_folder / f"rejection_{frequency}mhz.txt", frequency * 1e6)
            for frequency in (1, 5)
        }
        ripple[name] = {
            frequency: vboost_ripple(run_folder / f"rejection_{frequency}mhz.txt", frequency * 1e6)
            for frequency in (1, 5)
        }
    if not undershoot["transistors"] > 0:
        raise MeasurementError(f"the transistors' undershoot reads {undershoot['transistors']:.4g} mV")
    return {
        "undershoot_error_pct": 100 * abs(undershoot["model"] - undershoot["transistors"]) / undershoot["transistors"],
        "undershoot_model_mv": undershoot["model"],
        "undershoot_transistors_mv": undershoot["transistors"],
        "rejection_error_db": rejection["model"][1] - rejection["transistors"][1],
        "rejection_model_db": rejection["model"][1],
        "rejection_transistors_db": rejection["transistors"][1],
        "rejection_5mhz_error_db": rejection["model"][5] - rejection["transistors"][5],
        "rejection_5mhz_model_db": rejection["model"][5],
        "rejection_5mhz_transistors_db": rejection["transistors"][5],
        "vboost_ripple_error_db": 20 * math.log10(ripple["model"][1] / ripple["transistors"][1]),
        "vboost_ripple_5mhz_error_db": 20 * math.log10(ripple["model"][5] / ripple["transistors"][5]),
    }


def measure():
    directory = folder()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing, run make model")
    netlist_text = text_of(netlist, MeasurementError, "utf-8")

    parameters, figures = fit(directory / "pump", header, netlist_text)
    (directory / "model.spice").write_text(model_netlist(netlist_text, parameters))
    figures.update(compare(directory, header, netlist_text, parameters))
    return figures


def main():
    return run("echora.model", measure)


if __name__ == "__main__":
    sys.exit(main())
