# ----------------------------------------------------------------------
# test_top_netlist.py  wiring capacitors of the top level's own cell
# ----------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import top_netlist  # noqa: E402

NETS = {"vdd", "vss", "iref", "vcm", "pd", "hp_core", "bp_core", "lp_core"}


def test_wiring_capacitors_are_read_with_the_substrate_as_vss():
    capacitors = top_netlist.wiring(os.path.join(CASES, "wiring_extracted.spice"), NETS)
    fields = [line.split() for line in capacitors]
    assert [field[1:3] for field in fields] == [["iref", "vcm"], ["hp_core", "vss"],
                                               ["bp_core", "lp_core"], ["lp_core", "vss"]]
    assert [float(field[3]) for field in fields] == pytest.approx([0.03909e-15, 23e-15, 4.65e-15, 78.5e-15])


def test_a_wire_that_no_label_names_fails():
    with pytest.raises(top_netlist.TopError, match="a_120_44#"):
        top_netlist.wiring(os.path.join(CASES, "wiring_stray_net.spice"), NETS)


def test_the_top_level_subcircuit_keeps_its_ports_and_instances():
    ports, body = top_netlist.subcircuit(os.path.join(ROOT, "cells", "donquad.spice"), "donquad")
    assert ports[:4] == ["vdd", "vss", "iref", "vcm"]
    assert any(line.startswith("xbanks ") for line in body)
    assert not any("$" in line for line in body)
