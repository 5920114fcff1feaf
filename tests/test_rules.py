# ----------------------------------------------------------------------
# test_rules.py  tie distance and wide-line spacing on small layouts
# ----------------------------------------------------------------------
import importlib.util
import math
import os

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("rules", os.path.join(ROOT, "layout", "rules.py"))
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(tmp_path, boxes, name="case.gds", labels=()):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um, with Metal1 labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for text in labels:
        top.shapes(layout.layer(8, 25)).insert(db.DText(text, 0.0, 0.0))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def nplus(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size)]


def tie(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size), (PSD, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)]


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_distance_along_an_axis(tmp_path, far_edge, violations, tie_left):
    # tie edge at x = 0, the N+ square's far edge at far_edge
    if tie_left:
        boxes = tie(-1.0, 0.0) + nplus(far_edge - 1.0, 0.0)
    else:
        boxes = tie(0.0, 0.0) + [(ACTIV, -far_edge, 0.0, -far_edge + 1.0, 1.0)]
    figures = rules.measure(write(tmp_path, boxes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_margin_um"] == pytest.approx(20.0 - far_edge, abs=0.01)


@pytest.mark.parametrize("corner, violations", [(14.0, 0), (14.3, 1)])
def test_tie_distance_is_euclidean_on_a_diagonal(tmp_path, corner, violations):
    # farthest N+ corner at (corner, corner) from the tie corner at the origin:
    # 19.80 um passes, 20.22 um breaks, though each axis alone is under 20 um
    boxes = tie(-1.0, -1.0) + nplus(corner - 1.0, corner - 1.0)
    figures = rules.measure(write(tmp_path, boxes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_margin_um"] == pytest.approx(20.0 - corner * math.sqrt(2), abs=0.01)


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    boxes = tie(0.0, 0.0) + nplus(40.0, 0.0) + [(NWELL, 38.0, -2.0, 44.0, 3.0)]
    assert rules.measure(write(tmp_path, boxes))["lu_b_violations"] == 0


def test_nplus_without_any_tie_is_a_violation(tmp_path):
    figures = rules.measure(write(tmp_path, nplus(0.0, 0.0) + nplus(5.0, 0.0)))
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_margin_um"] == rules.NO_TIE_MARGIN_UM


def test_a_tie_inside_an_nwell_does_not_count(tmp_path):
    boxes = tie(0.0, 0.0) + [(NWELL, -1.0, -1.0, 2.0, 2.0)] + nplus(5.0, 0.0)
    assert rules.measure(write(tmp_path, boxes))["lu_b_violations"] == 1


# ---------------------------------------------------------------- wide-line spacing

def pair(layer, wide, narrow, space, length, wide_left):
    """A wide and a narrow line side by side with a gap of space."""
    if wide_left:
        return [(layer, 0.0, 0.0, wide, length), (layer, wide + space, 0.0, wide + space + narrow, length)]
    return [(layer, 0.0, 0.0, narrow, length), (layer, narrow + space, 0.0, narrow + space + wide, length)]


CASES = [
    # rule, layer, wide width, narrow width, length, least space
    ("metal1_wide",      METAL1,     0.40, 0.20,  5.0, 0.22),
    ("metal1_very_wide", METAL1,    12.00, 0.20, 12.0, 0.60),
    ("metal2_wide",      METAL2,     0.50, 0.20,  5.0, 0.24),
    ("metal2_very_wide", METAL2,    11.00, 0.20, 12.0, 0.60),
    ("topmetal2_wide",   TOPMETAL2,  6.00, 2.00, 60.0, 5.00),
]


@pytest.mark.parametrize("rule, layer, wide, narrow, length, space", CASES)
@pytest.mark.parametrize("offset, violations", [(-0.01, 1), (0.01, 0)])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_spacing(tmp_path, rule, layer, wide, narrow, length, space, offset, violations, wide_left):
    boxes = pair(layer, wide, narrow, space + offset, length, wide_left)
    figures = rules.measure(write(tmp_path, boxes))
    assert figures[f"{rule}_violations"] == violations
    assert figures[f"{rule}_margin_um"] == pytest.approx(offset, abs=0.002)
    assert figures["wide_spacing_violations"] >= violations


def test_short_parallel_run_is_not_checked(tmp_path):
    # 0.9 um of run beside a wide Metal1 line at 0.20 um
    boxes = [(METAL1, 0.0, 0.0, 0.4, 5.0), (METAL1, 0.6, 4.1, 0.8, 8.0)]
    assert rules.measure(write(tmp_path, boxes))["metal1_wide_violations"] == 0


def test_two_narrow_lines_are_not_checked(tmp_path):
    boxes = [(METAL1, 0.0, 0.0, 0.3, 5.0), (METAL1, 0.5, 0.0, 0.7, 5.0)]
    figures = rules.measure(write(tmp_path, boxes))
    assert figures["metal1_wide_violations"] == 0
    assert figures["metal1_wide_margin_um"] == pytest.approx(rules.MARGIN_WINDOW_UM)


def test_very_wide_needs_both_width_and_run(tmp_path):
    # 12 um wide but only 8 um of run at 0.5 um: only the 0.22 um rule applies
    boxes = [(METAL1, 0.0, 0.0, 12.0, 12.0), (METAL1, 12.5, 0.0, 12.7, 8.0)]
    figures = rules.measure(write(tmp_path, boxes))
    assert figures["metal1_very_wide_violations"] == 0
    assert figures["metal1_wide_violations"] == 0


# ---------------------------------------------------------------- bad input

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no layout"):
        rules.measure(str(tmp_path / "absent.gds"))


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.measure(str(path))


def test_command_exits_non_zero_on_a_missing_gds(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1
    assert "no layout" in capsys.readouterr().err


def test_command_prints_every_figure(tmp_path, capsys):
    assert rules.main([write(tmp_path, tie(0.0, 0.0) + nplus(3.0, 0.0))]) == 0
    printed = capsys.readouterr().out
    assert "lu_b_violations = 0" in printed
    assert "wide_spacing_violations = 0" in printed
    assert printed.count(" = ") == 2 + 2 * len(rules.WIDE_SPACING) + 1


# ---------------------------------------------------------------- netlist

NETLIST = """* extracted
.subckt top vdd vss
+ out
m1 out vdd vss vss sg13_hv_nmos w=1u l=1u
.ends top
"""


def test_netlist_ports_all_labelled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    gds = write(tmp_path, tie(0.0, 0.0), labels=("vdd", "vss", "out"))
    assert rules.measure(gds, netlist=str(netlist))["ports_labelled"] == 3


def test_netlist_port_without_label_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    gds = write(tmp_path, tie(0.0, 0.0), labels=("vdd", "vss"))
    with pytest.raises(rules.RuleError, match="no label for port out"):
        rules.measure(gds, netlist=str(netlist))


def test_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("top", "other"))
    with pytest.raises(rules.RuleError, match="no subcircuit top"):
        rules.measure(write(tmp_path, tie(0.0, 0.0)), netlist=str(netlist))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no netlist"):
        rules.measure(write(tmp_path, tie(0.0, 0.0)), netlist=str(tmp_path / "absent.spice"))
