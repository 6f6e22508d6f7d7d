# ----------------------------------------------------------------------------
# test_row_decoder.py   Row decoder schematic against its generator
# ----------------------------------------------------------------------------
import os
import re

import pytest

from tools import gen_row_decoder

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "xschem", "row_decoder.sch")


def committed():
    with open(SCHEMATIC) as handle:
        return handle.read()


def transistors(text):
    """{name: (kind, top, gate, bottom)} from each device line and the four labels after it."""
    lines = text.split("\n")
    found = {}
    for index, line in enumerate(lines):
        device = re.match(r"C \{sky130_fd_pr/([pn])fet_01v8\.sym\} .*\{name=(\w+) ", line)
        if device:
            nets = [re.search(r"lab=(\w+)\}", lines[index + k])[1] for k in (1, 2, 3)]
            found[device[2]] = (device[1], *nets)
    return found


def level(net, values, devices):
    """Switch-level value of a net driven by the transistors: 1, 0, or None if not driven."""
    def reaches(start, rail, kind, on):
        seen, todo = {start}, [start]
        while todo:
            node = todo.pop()
            if node == rail:
                return True
            for dev_kind, top, gate, bottom in devices.values():
                if dev_kind == kind and values.get(gate) == on and node in (top, bottom):
                    other = bottom if node == top else top
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
        return False
    up, down = reaches(net, "VDDP", "p", 0), reaches(net, "VSS", "n", 1)
    assert not (up and down), f"{net} is driven both ways"
    return 1 if up else 0 if down else None


def test_committed_schematic_equals_a_fresh_run():
    assert committed() == gen_row_decoder.schematic(), \
        "xschem/row_decoder.sch differs from tools/gen_row_decoder.py's output"


def test_schematic_names_its_generator():
    assert "T {Written by tools/gen_row_decoder.py" in committed()


def check_decode(text):
    devices = transistors(text)
    assert len(devices) == 8 + 32 + 16 * 18
    for address in range(16):
        values = {f"A{bit}": (address >> bit) & 1 for bit in range(4)}
        for bit in range(4):
            values[f"AB{bit}"] = level(f"AB{bit}", values, devices)
        for k in range(4):
            values[f"PL{k}"] = level(f"PL{k}", values, devices)
            values[f"PH{k}"] = level(f"PH{k}", values, devices)
        selected = [r for r in range(16) if level(f"sel{r}", values, devices) == 1]
        assert selected == [address], f"address {address} selects rows {selected}"


def test_every_address_selects_its_own_row_alone():
    check_decode(committed())


def test_a_swapped_gate_label_is_caught():
    text = committed().replace("{name=l34 lab=AB0}", "{name=l34 lab=A0}")
    assert text != committed()
    with pytest.raises(AssertionError):
        check_decode(text)
