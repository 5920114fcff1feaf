# ----------------------------------------------------------------------
# resistor_layers.py  EXTBlock and nSD added to Magic's poly resistors
# ----------------------------------------------------------------------
import argparse
import sys

import klayout.db as db

ACTIV     = (1, 0)
GAT_POLY  = (5, 0)
POLY_RES  = (128, 0)
PSD       = (14, 0)
SAL_BLOCK = (28, 0)
NSD       = (7, 0)
EXT_BLOCK = (111, 0)


# Magic draws rppd and rhigh without EXTBlock, and rhigh without nSD, which
# the kit's LVS deck needs to see the resistor. The kit's own PCells put
# EXTBlock over the salicide block and the end implants, and nSD over the
# pSD of rhigh, so the same shapes are copied here. Magic also writes the
# resistor body as PolyRes alone, where the kit's PCells have GatPoly
# under it, and the KLayout deck finds the body and its contacts (Rhi.d,
# Rppd.c) only on GatPoly, so GatPoly is added under PolyRes. A guard ring
# is refused, because the copied shapes would cover its taps.
def mend(layout):
    activ = layout.layer(*ACTIV)
    gat_poly = layout.layer(*GAT_POLY)
    poly_res = layout.layer(*POLY_RES)
    psd = layout.layer(*PSD)
    sal = layout.layer(*SAL_BLOCK)
    nsd = layout.layer(*NSD)
    ext = layout.layer(*EXT_BLOCK)
    mended = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        if not cell.shapes(activ).is_empty():
            raise RuntimeError(f"{cell.name} has a guard ring; draw it with guard 0")
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(sal))
        if region.is_empty():
            raise RuntimeError(f"{cell.name} has neither pSD nor SalBlock")
        body = db.Region(cell.shapes(poly_res))
        if body.is_empty():
            raise RuntimeError(f"{cell.name} has no PolyRes body")
        poly = (db.Region(cell.shapes(gat_poly)) + body).merged()
        cell.shapes(gat_poly).clear()
        cell.shapes(gat_poly).insert(poly)
        cell.shapes(ext).clear()
        cell.shapes(ext).insert(region.merged())
        if kind == "rhigh":
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)).merged())
        mended += 1
    return mended


def main():
    parser = argparse.ArgumentParser(prog="python3 layout/resistor_layers.py",
                                     description="adds EXTBlock and nSD to Magic's rppd and rhigh cells, in place")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    for path in arguments.gds:
        layout = db.Layout()
        layout.read(path)
        count = mend(layout)
        layout.write(path)
        print(f"{path}: {count} resistor cells mended")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        sys.exit(1)
