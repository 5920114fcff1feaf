# ----------------------------------------------------------------------
# test_symbol.py  xschem symbol pins against the top-level subcircuit
# ----------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYMBOL = os.path.join(ROOT, "xschem", "donquad.sym")
SWAPPED = os.path.join(ROOT, "tests", "cases", "lp_bp_swapped", "donquad.sym")


def subcircuit_ports(path, name):
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"no .subckt {name} in {path}"
    return [token for token in match.group(1).split() if "=" not in token]


def netlisted_pins(symbol, folder):
    """Pins of the symbol in the order that xschem writes an instance of it."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", open(symbol).read(), re.M)
    assert pins, f"{symbol} holds no pins"
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=xmacro}}"]
    for k, (x1, y1, x2, y2, name) in enumerate(pins):
        x = (float(x1) + float(x2)) / 2
        y = (float(y1) + float(y2)) / 2
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=p{k} lab=net_{name}}}")
    schematic = os.path.join(folder, "place.sch")
    with open(schematic, "w") as file:
        file.write("\n".join(lines) + "\n")
    run = subprocess.run(["xschem", "-n", "-s", "-q", "--no_x", "-o", str(folder), "-N", "place.spice", schematic],
                         capture_output=True, text=True, timeout=120, cwd=folder)
    netlist = os.path.join(folder, "place.spice")
    # xschem exits with 10 after a batch netlist on this machine, so the
    # netlist itself is what is checked
    assert os.path.isfile(netlist), f"xschem wrote no netlist (exit {run.returncode}): {run.stderr[-500:]}"
    text = re.sub(r"\n\+", " ", open(netlist).read())
    match = re.search(r"^xmacro\s+(.*)$", text, re.M)
    assert match, "no instance xmacro in the netlist xschem wrote"
    tokens = match.group(1).split()
    assert tokens[-1] == "donquad", f"xmacro is an instance of {tokens[-1]}, not donquad"
    assert all(token.startswith("net_") for token in tokens[:-1]), f"unlabelled pins: {tokens}"
    return [token[len("net_"):] for token in tokens[:-1]]


def test_symbol_pins_follow_the_subcircuit(tmp_path):
    ports = subcircuit_ports(os.path.join(ROOT, "cells", "donquad.spice"), "donquad")
    assert netlisted_pins(SYMBOL, tmp_path) == ports


def test_symbol_with_two_pins_exchanged_is_told_apart(tmp_path):
    ports = subcircuit_ports(os.path.join(ROOT, "cells", "donquad.spice"), "donquad")
    pins = netlisted_pins(SWAPPED, tmp_path)
    assert sorted(pins) == sorted(ports)
    assert pins != ports
