# ----------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-line spacing on a GDS
# ----------------------------------------------------------------------
import argparse
import math
import os
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

# ---------------------------------------------------------------- rules
# name, layer, width above which a line is wide (um), parallel run above
# which the rule applies (um), least space (um)
TIE_DISTANCE_UM = 20.0
WIDE_SPACING = [
    ("metal1_wide",      (8, 0),   0.30,  1.0, 0.22),
    ("metal1_very_wide", (8, 0),  10.0,  10.0, 0.60),
    ("metal2_wide",      (10, 0),  0.39,  1.0, 0.24),
    ("metal2_very_wide", (10, 0), 10.0,  10.0, 0.60),
    ("metal3_wide",      (30, 0),  0.39,  1.0, 0.24),
    ("metal3_very_wide", (30, 0), 10.0,  10.0, 0.60),
    ("metal4_wide",      (50, 0),  0.39,  1.0, 0.24),
    ("metal4_very_wide", (50, 0), 10.0,  10.0, 0.60),
    ("metal5_wide",      (67, 0),  0.39,  1.0, 0.24),
    ("metal5_very_wide", (67, 0), 10.0,  10.0, 0.60),
    ("topmetal2_wide",   (134, 0), 5.0,  50.0, 5.00),
]

# Margins are looked for this far beyond the least space; a rule with no
# pair that close prints this window as its margin.
MARGIN_WINDOW_UM = 2.0
# The disk used for the tie distance has this many corners, drawn inside
# the true circle so that a point is never taken as nearer than it is.
DISK_CORNERS = 256
# N+ with no tie anywhere is infinitely far from one; it prints this margin.
NO_TIE_MARGIN_UM = -1000.0


class RuleError(RuntimeError):
    pass


# ---------------------------------------------------------------- layout

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read as a layout: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return int(round(value / layout.dbu))


# ---------------------------------------------------------------- LU.b

def disk(layout, radius_um):
    radius = radius_um / layout.dbu
    points = [db.Point(int(math.floor(radius * math.cos(2 * math.pi * k / DISK_CORNERS))),
                       int(math.floor(radius * math.sin(2 * math.pi * k / DISK_CORNERS))))
              for k in range(DISK_CORNERS)]
    return db.Polygon(points)


def uncovered(nplus, ties, layout, distance_um):
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(disk(layout, distance_um)) if distance_um > 0 else ties
    return nplus - reach


def tie_distance(layout, cell):
    """Violations of the tie distance and the margin of the farthest N+ point."""
    extent = cell.dbbox()
    everything = db.Region(cell.bbox().enlarged(1, 1))
    pwell = everything - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    outside = uncovered(nplus, ties, layout, TIE_DISTANCE_UM)
    violations = outside.count()
    if nplus.is_empty():
        return violations, TIE_DISTANCE_UM

    if ties.is_empty():
        return violations, NO_TIE_MARGIN_UM

    # bisection for the distance that covers every N+ point
    diagonal = math.hypot(extent.width(), extent.height())
    low, high = 0.0, diagonal
    while high - low > 2 * layout.dbu:
        middle = 0.5 * (low + high)
        if uncovered(nplus, ties, layout, middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, TIE_DISTANCE_UM - high


# ---------------------------------------------------------------- wide-line spacing

def wide_spacing(layout, cell, layer, width_um, run_um, space_um):
    """Violations of the space beside wide lines and the smallest margin."""
    metal = region(layout, cell, layer)
    half = um(layout, width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, MARGIN_WINDOW_UM
    pairs = metal.separation_check(wide, um(layout, space_um + MARGIN_WINDOW_UM), False,
                                   db.Region.Euclidian, None, um(layout, run_um) + 1, None)
    distances = [pair.distance() * layout.dbu for pair in pairs.each()]
    violations = sum(1 for distance in distances if distance < space_um - 0.5 * layout.dbu)
    margin = min(distances) - space_um if distances else MARGIN_WINDOW_UM
    return violations, margin


# ---------------------------------------------------------------- netlist

def subcircuit_ports(netlist, name):
    if not os.path.isfile(netlist):
        raise RuleError(f"no netlist at {netlist}")
    words = []
    with open(netlist) as file:
        for line in file:
            if words and line.startswith("+"):
                words += line[1:].split()
            elif words:
                break
            elif line.lower().startswith(".subckt") and len(line.split()) > 1 \
                    and line.split()[1].lower() == name.lower():
                words = line.split()
    if not words:
        raise RuleError(f"{netlist} has no subcircuit {name}")
    return [word for word in words[2:] if "=" not in word]


def labelled_ports(layout, cell, netlist):
    """Every port of the cell's subcircuit in the netlist must be labelled in the layout."""
    ports = subcircuit_ports(netlist, cell.name)
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string.lower())
    missing = [port for port in ports if port.lower() not in labels]
    if missing:
        raise RuleError(f"the layout of {cell.name} has no label for port {', '.join(missing)}")
    return len(ports)


# ---------------------------------------------------------------- report

def measure(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    figures = {}
    if netlist is not None:
        figures["ports_labelled"] = labelled_ports(layout, cell, netlist)
    violations, margin = tie_distance(layout, cell)
    figures["lu_b_violations"] = violations
    figures["lu_b_margin_um"] = margin
    total = 0
    for name, layer, width, run, space in WIDE_SPACING:
        violations, margin = wide_spacing(layout, cell, layer, width, run, space)
        figures[f"{name}_violations"] = violations
        figures[f"{name}_margin_um"] = margin
        total += violations
    figures["wide_spacing_violations"] = total
    return figures


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python3 layout/rules.py",
        description="Measure the N+ to substrate-tie distance (LU.b) and the space beside "
                    "wide lines on Metal1 to Metal5 and TopMetal2 of a GDS.")
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the same name the layout must label "
                                          "port by port, so the figures belong to that circuit")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell, arguments.netlist)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
