#!/usr/bin/env python3
"""Adds EXTBlock, and nSD on rhigh, over the poly resistors that Magic writes without them."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

GAT_POLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SAL_BLOCK = (28, 0)
EXT_BLOCK = (111, 0)
POLY_RES = (128, 0)

# PCell enclosures (Rhi.c, Rppd.b), and the gap merges of Magic's own EXTBLOCK and PSD output
IMPLANT_OVER_POLY = 0.18
EXT_BLOCK_MERGE = 0.155
IMPLANT_MERGE = 0.185


def resistor_kind(cell_name):
    """Magic names its generated cells rhigh_XXXXXX, KLayout its PCell variants rhigh or rhigh$1."""
    for kind in ("rhigh", "rppd"):
        if cell_name == kind or cell_name.startswith((kind + "_", kind + "$")):
            return kind
    return None


def closed(region, half_gap):
    return region.sized(half_gap).sized(-half_gap)


def mend(layout):
    dbu = layout.dbu
    layers = {spec: layout.layer(*spec) for spec in (GAT_POLY, NSD, PSD, SAL_BLOCK, EXT_BLOCK, POLY_RES)}
    mended = {}
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layers[POLY_RES]))
        if bodies.is_empty():
            continue
        kind = resistor_kind(cell.name)
        if kind is None:
            raise ValueError(f"cell {cell.name} holds a resistor body, but its name tells neither rhigh nor rppd")
        bodies.merge()
        poly = db.Region(cell.shapes(layers[GAT_POLY])) + bodies
        resistor = poly.merged().interacting(bodies.sized(1))
        implant = resistor.sized(round(IMPLANT_OVER_POLY / dbu))

        # EXTBlock: implant extent over the heads, SalBlock extent over the body
        sal_block = db.Region(cell.shapes(layers[SAL_BLOCK])).interacting(bodies)
        ext_block = closed(implant + sal_block, round(EXT_BLOCK_MERGE / dbu))
        cell.shapes(layers[EXT_BLOCK]).insert(ext_block)

        # rhigh: nSD equal to pSD (Rhi.b)
        if kind == "rhigh":
            p_select = db.Region(cell.shapes(layers[PSD])).interacting(bodies)
            n_select = closed(implant + p_select, round(IMPLANT_MERGE / dbu))
            cell.shapes(layers[NSD]).insert(n_select)
        mended[cell.name] = kind

    # Resistors placed as separate cells side by side leave EXTBlock gaps under EXT.b between them
    for top in layout.top_cells():
        flat = db.Region(top.begin_shapes_rec(layers[EXT_BLOCK]))
        if flat.is_empty():
            continue
        flat.merge()
        bridges = closed(flat, round(EXT_BLOCK_MERGE / dbu)) - flat
        top.shapes(layers[EXT_BLOCK]).insert(bridges)
    return mended


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("input", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    if not args.input.is_file():
        sys.exit(f"resistor_layers.py: no input file {args.input}")
    layout = db.Layout()
    try:
        layout.read(str(args.input))
    except RuntimeError as error:
        sys.exit(f"resistor_layers.py: can't read {args.input}: {error}")
    if layout.cells() == 0:
        sys.exit(f"resistor_layers.py: {args.input} holds no cells")

    try:
        mended = mend(layout)
    except ValueError as error:
        sys.exit(f"resistor_layers.py: {error}")
    try:
        layout.write(str(args.output))
    except RuntimeError as error:
        sys.exit(f"resistor_layers.py: can't write {args.output}: {error}")
    for name, kind in sorted(mended.items()):
        print(f"{name}: {kind}")


if __name__ == "__main__":
    main()
