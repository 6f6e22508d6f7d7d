#!/usr/bin/env python3
"""Writes a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

    yosys2spice.py NETLIST.json --kit KIT.spice --top MODULE -o OUT.spice

The subcircuit's pins are the top module's ports in their declared order, then VDD VSS.
Every cell becomes one X line whose nets follow the pin order of the cell's .subckt line in
the kit SPICE file, each pin looked up BY NAME in the cell's JSON connections (Liberty, and so
Yosys's own write_spice, order pins differently). Power pins: VPWR and VPB go to VDD, VGND and
VNB to VSS, always. Internal nets take the module's public net names (sanitised), else n<bit>;
a name that SPICE's case folding would merge with a port or another net gets _n<bit>. Cells
keep their public instance names (x<name>_<index>), else x<index> in the netlist's order.

Fails with a message and exit status 1 on: a file that cannot be read or parsed, a missing
top module, a cell type with no .subckt in the kit, a pin on one side and not the other, a
constant bit ("0"/"1"/"x"/"z": constants must come from tie cells, e.g. hilomap), a
multi-bit connection to a single-bit pin, or two ports on one net.
"""
import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLIES = ["VDD", "VSS"]


class NetlistError(Exception):
    """The netlist cannot be written as SPICE; the message says why."""


def read_kit(path: str) -> dict[str, list[str]]:
    """Maps each .subckt name of the kit SPICE file to its pins in file order."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise NetlistError(f"cannot read kit SPICE {path}: {err.strerror}") from err
    cells: dict[str, list[str]] = {}
    current: list[str] | None = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line with no name")
            current = cells.setdefault(words[1], [])
            current.extend(w for w in words[2:] if "=" not in w)
        elif words and words[0] == "+" and current is not None:
            current.extend(w for w in words[1:] if "=" not in w)
        elif words and words[0].startswith("+") and current is not None:
            current.extend(w for w in [words[0][1:]] + words[1:] if w and "=" not in w)
        else:
            current = None
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_module(path: str, top: str) -> dict:
    try:
        with open(path) as fh:
            design = json.load(fh)
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from err
    except json.JSONDecodeError as err:
        raise NetlistError(f"{path} is not valid JSON: {err}") from err
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path}: no module {top!r}")
    return modules[top]


def sanitise(name: str) -> str:
    """A SPICE-safe net name: 'a.b[3]' -> 'a_b_3'."""
    text = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")
    text = re.sub(r"_+", "_", text)
    return text if text and not text[0].isdigit() else "n_" + text


def bit_of(bit, where: str) -> int:
    if isinstance(bit, int):
        return bit
    raise NetlistError(f"{where}: constant bit {bit!r}; map constants to tie cells (hilomap)")


def net_names(module: dict) -> tuple[list[str], dict[int, str]]:
    """Port list in declared order and the name of every bit."""
    names: dict[int, str] = {}
    ports: list[str] = []
    for pname, port in module.get("ports", {}).items():
        bits = port.get("bits", [])
        for i, bit in enumerate(bits):
            name = sanitise(pname) if len(bits) == 1 else f"{sanitise(pname)}_{i}"
            b = bit_of(bit, f"port {pname}")
            if b in names:
                raise NetlistError(f"ports {names[b]} and {name} are one net; buffer one of them")
            names[b] = name
            ports.append(name)
    # SPICE folds case: 'iso' and the port 'ISO' would be one net
    taken = {n.lower() for n in list(names.values()) + SUPPLIES}
    if len(taken) != len(ports) + len(SUPPLIES):
        raise NetlistError(f"port names clash in SPICE (case folded, sanitised): {ports}")
    # public names first, shortest first, so a bit with several names gets the plainest one
    public = sorted(((n, v) for n, v in module.get("netnames", {}).items()
                     if not v.get("hide_name", 0)), key=lambda item: (len(item[0]), item[0]))
    for nname, info in public:
        bits = info.get("bits", [])
        for i, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = sanitise(nname) if len(bits) == 1 else f"{sanitise(nname)}_{i}"
            if name.lower() in taken or re.fullmatch(r"n\d+", name.lower()):
                name = f"{name}_n{bit}"
            names[bit] = name
            taken.add(name.lower())
    return ports, names


def convert(module: dict, kit: dict[str, list[str]], top: str, source: str) -> str:
    ports, names = net_names(module)
    cells = module.get("cells", {})
    out = [f"* Generated by tools/yosys2spice.py from {source}; do not edit.",
           f"* Top module {top}: {len(cells)} kit cells, pins by name in the kit's .subckt order.",
           f".subckt {top} {' '.join(ports + SUPPLIES)}"]
    for index, (cname, cell) in enumerate(cells.items()):
        ctype = cell.get("type", "")
        if ctype not in kit:
            raise NetlistError(f"cell {cname}: type {ctype!r} has no .subckt in the kit SPICE")
        conns = cell.get("connections", {})
        kit_pins = kit[ctype]
        signal_pins = [p for p in kit_pins if p not in POWER]
        missing = [p for p in signal_pins if p not in conns]
        extra = [p for p in conns if p not in kit_pins]
        if missing or extra:
            raise NetlistError(f"cell {cname} ({ctype}): pins missing in the netlist {missing}, "
                               f"pins unknown to the kit {extra}")
        nets = []
        for pin in kit_pins:
            if pin in POWER:
                nets.append(POWER[pin])
                continue
            bits = conns[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}) pin {pin}: {len(bits)} bits on one pin")
            bit = bit_of(bits[0], f"cell {cname} ({ctype}) pin {pin}")
            nets.append(names.get(bit, f"n{bit}"))
        inst = f"x{index}" if cname.startswith("$") else f"x{sanitise(cname)}_{index}"
        out.append(f"{inst} {' '.join(nets)} {ctype}")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", help="Yosys write_json netlist")
    ap.add_argument("--kit", required=True, help="kit standard-cell SPICE file")
    ap.add_argument("--top", required=True, help="top module")
    ap.add_argument("-o", "--out", required=True, help="SPICE file to write")
    args = ap.parse_args(argv)
    try:
        text = convert(read_module(args.json, args.top), read_kit(args.kit), args.top, args.json)
    except NetlistError as err:
        print(f"yosys2spice: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
