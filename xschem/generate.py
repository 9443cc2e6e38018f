#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a block's source netlist in xschem/src."""

import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = "sky130_fd_pr"
COLUMNS = 4
PITCH_X = 420
PITCH_Y = 260

SYMBOL_DIRS = [
    Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem",
    Path("/usr/local/share/xschem/xschem_library/devices"),
    Path("/usr/share/xschem/xschem_library/devices"),
]

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"


def parse(path):
    """Read a source netlist into ports, devices and free comments."""
    name, ports, devices = None, [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        note = ""
        if ";" in line:
            line, note = (part.strip() for part in line.split(";", 1))
        words = line.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
            continue
        if words[0].lower() == ".ends":
            continue
        devices.append(device(words, note, path, number))
    if name != path.stem:
        sys.exit(f"{path}: .subckt name {name} differs from the file name")
    return name, ports, devices


def device(words, note, path, number):
    """One instance line: name, nets, model and parameters."""
    params = dict(w.split("=", 1) for w in words if "=" in w)
    plain = [w for w in words if "=" not in w]
    name = plain[0]
    first = name[0].upper()
    if first == "C" and len(plain) == 4:
        return dict(name=name, kind="wire", nets=plain[1:3], value=plain[3], params={}, note=note)
    model = plain[-1]
    nets = plain[1:-1]
    if model.startswith(KIT + "__"):
        model = model[len(KIT) + 2:]
        if first == "X" and re.match(r"[np]fet", model):
            kind, count = "mos", 4
        elif model.startswith("res_"):
            kind, count = "res", 3
        elif model.startswith("cap_mim"):
            kind, count = "cap", 2
        elif "diode" in model:
            kind, count = "diode", 2
        else:
            sys.exit(f"{path}:{number}: no symbol for {model}")
    else:
        kind, count = "block", None
    if count is not None and len(nets) != count:
        sys.exit(f"{path}:{number}: {name} needs {count} nets")
    return dict(name=name, kind=kind, nets=nets, model=model, params=params, note=note)


def symbol_pins(sym_path):
    pins = []
    for line in sym_path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def attributes(dev):
    p = dict(dev["params"])
    if dev["kind"] in ("mos", "res", "cap", "diode") and dev["name"][0] in "xX":
        dev = dict(dev, name=dev["name"][1:])
    if dev["kind"] == "mos":
        keys = ["W", "L", "nf"]
        p.setdefault("nf", "1")
        text = " ".join(f"{k}={p[k]}" for k in keys if k in p)
        return f"name={dev['name']} {text} mult=1 model={dev['model']} spiceprefix=X"
    if dev["kind"] == "res":
        width = f" W={p['W']}" if "W" in p else ""
        return f"name={dev['name']}{width} L={p['L']} model={dev['model']} spiceprefix=X mult=1"
    if dev["kind"] == "cap":
        return f"name={dev['name']} model={dev['model']} W={p['W']} L={p['L']} MF={p.get('MF', '1')} spiceprefix=X"
    if dev["kind"] == "diode":
        text = f"name={dev['name']} model={dev['model']} area={p['area']} perim={p['perim']} spiceprefix=X"
        if "rs_int" in p:
            # the kit symbol writes area and perim only, so the instance carries its own format
            text += (f' rs_int={p["rs_int"]} format="@spiceprefix@name @pinlist sky130_fd_pr__@model'
                     ' area=@area perim=@perim rs_int=@rs_int"')
        return text
    if dev["kind"] == "wire":
        return f"name={dev['name']} value={dev['value']} m=1"
    return f"name={dev['name']}"


def find_symbol(reference):
    """The symbol file that xschem will load for a reference such as sky130_fd_pr/diode.sym."""
    for folder in [HERE] + SYMBOL_DIRS:
        if (folder / reference).exists():
            return folder / reference
    sys.exit(f"no symbol {reference}")


def placement(dev):
    """Symbol reference and its pins, in the order that xschem writes them."""
    kind = dev["kind"]
    if kind in ("mos", "res", "cap"):
        reference = f"{KIT}/{dev['model']}.sym"
    elif kind == "diode":
        reference = f"{KIT}/diode.sym"
    elif kind == "wire":
        reference = "capa.sym"
    else:
        reference = f"{dev['model']}.sym"
    return reference, symbol_pins(find_symbol(reference))


def label(x, y, net, index, left):
    flip = 0 if left else 1
    return f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}\n"


def schematic(name, ports, devices):
    out = [HEADER, "K {}\nV {}\nS {}\nE {}\n",
           f"T {{Generated by xschem/generate.py from xschem/src/{name}.cir}} -300 -80 0 0 0.3 0.3 {{}}\n"]
    count = 0
    for i, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -300 {i * 40:g} 0 0 {{name=p{i + 1} lab={port}}}\n")
    top = max(len(ports) * 40 + 100, 200)
    for i, dev in enumerate(devices):
        sym, pins = placement(dev)
        x = (i % COLUMNS) * PITCH_X
        y = top + (i // COLUMNS) * PITCH_Y
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attributes(dev)}}}\n")
        if dev["kind"] == "block" and len(pins) != len(dev["nets"]):
            sys.exit(f"{name}: {dev['name']} has {len(dev['nets'])} nets, its symbol {len(pins)} pins")
        for (pin, px, py), net in zip(pins, dev["nets"]):
            count += 1
            out.append(label(x + px, y + py, net, count, px <= 0))
        if dev["note"]:
            note = dev["note"].replace("{", "(").replace("}", ")")
            out.append(f"T {{{note}}} {x - 20} {y + 60} 0 0 0.2 0.2 {{}}\n")
    return "".join(out)


def symbol(name, ports):
    half = (len(ports) + 1) // 2
    height = max(half, len(ports) - half) * 20 + 20
    out = [HEADER, f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}\n',
           "V {}\nS {}\nE {}\n",
           f"L 4 -100 -20 100 -20 {{}}\nL 4 -100 {height - 20} 100 {height - 20} {{}}\n",
           f"L 4 -100 -20 -100 {height - 20} {{}}\nL 4 100 -20 100 {height - 20} {{}}\n"]
    for i, port in enumerate(ports):
        left = i < half
        x = -120 if left else 120
        y = (i if left else i - half) * 20
        out.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir=inout}}\n")
        edge = -100 if left else 100
        out.append(f"L 4 {x} {y} {edge} {y} {{}}\n")
        tx = -95 if left else 95
        out.append(f"T {{{port}}} {tx} {y - 6} 0 {0 if left else 1} 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} 0 {height - 15} 0 0 0.25 0.25 {{hcenter=true}}\n")
    out.append("T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}\n")
    return "".join(out)


def main(names):
    for stem in names:
        name, ports, devices = parse(HERE / "src" / f"{stem}.cir")
        (HERE / f"{name}.sym").write_text(symbol(name, ports))
    for stem in names:
        name, ports, devices = parse(HERE / "src" / f"{stem}.cir")
        (HERE / f"{name}.sch").write_text(schematic(name, ports, devices))


if __name__ == "__main__":
    main(sys.argv[1:])
