#!/usr/bin/env python3
"""IHP SG13G2 latch-up (LU.b) and wide-line spacing rules, measured on a flattened GDS cell."""
import argparse
import sys
from pathlib import Path

import klayout.db as db

NAME = "kit_rules.py"

# layer map of the kit (sg13g2.lyp)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0
LU_B_STEP_UM = 0.5

# rule, layer, wider than (um), parallel run above (um), minimum space (um)
WIDE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    *[(f"M{n}.{rule}", layer, width, run, space)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

READ_LAYERS = {ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB, IND} | {rule[1] for rule in WIDE_RULES}

LISTED = 10


def fail(message):
    print(f"{NAME}: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    if path.stat().st_size == 0:
        fail(f"{path}: the file is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        fail(f"{path}: unreadable GDS ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{path}: no top cell")
    if len(tops) > 1:
        fail(f"{path}: {len(tops)} top cells ({', '.join(top.name for top in tops)}), so name one with --cell")
    return layout, tops[0]


def check_netlist(path, cell_name):
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        fail(f"{path}: unreadable netlist ({error})")
    names = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell_name.lower() not in names:
        fail(f"{path}: no .subckt {cell_name}, so the netlist is not of the checked cell")


def flat(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def lu_b(layout, cell, layers):
    """N+ Activ areas in PWell that no substrate tie reaches within 20 um, as the kit's 7_2_latchup.drc."""
    um = 1 / layout.dbu
    extent = db.Region(cell.bbox())
    digisub = layers[DIGISUB]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 * um)))
    pwell = extent - layers[PWELL_BLOCK] - layers[NWELL] - digisub_gap

    activ = layers[ACTIV]
    nactiv = activ - (layers[PSD] + layers[NSD_BLOCK])
    ptap = (activ & layers[PSD]) & pwell
    nact_fet = (nactiv & pwell).merged()

    # Grow the ties in 0.5 um octagon steps, as the kit does, so that corners match its deck
    reach = ptap
    grown = 0.0
    while grown < LU_B_UM:
        reach = reach.sized(round(LU_B_STEP_UM * um), round(LU_B_STEP_UM * um), 1)
        grown += LU_B_STEP_UM

    # An area that the grown ties touch anywhere passes, as in the kit's deck
    return nact_fet.not_interacting(reach)


def wide_space(layout, layers, layer, width_um, run_um, space_um, exclude=None):
    """Gaps below space_um beside the parts of a layer wider than width_um, over a run above run_um."""
    um = 1 / layout.dbu
    metal = layers[layer]
    wide = metal - layers[exclude] if exclude else metal
    half = round(width_um / 2 * um)
    wide = wide.sized(-half).sized(half)
    space = round(space_um * um)
    run = round(run_um * um) + 1
    beside_wide = metal.separation_check(wide, space, False, db.Metrics.Euclidian, None, run, None)

    # The kit's separation alone misses a gap between two wide lines, because each wide edge
    # lies on a metal edge that shields it, so we also check the wide parts among themselves.
    between_wide = wide.space_check(space, False, db.Metrics.Euclidian, None, run, None)
    return (beside_wide.polygons() + between_wide.polygons()).merged()


def report(rule, markers, dbu):
    for polygon in list(markers.each())[:LISTED]:
        box = polygon.bbox()
        print(f"{NAME}: {rule} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um", file=sys.stderr)
    if markers.count() > LISTED:
        print(f"{NAME}: {rule} and {markers.count() - LISTED} more", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="SPICE netlist that must define the checked cell")
    args = parser.parse_args(argv)

    layout, cell = load(args.gds, args.cell)

    # A sign-off bench passes the netlist it judges, so we confirm that it is of the cell we measure
    if args.netlist:
        check_netlist(args.netlist, cell.name)
    layers = {layer: flat(layout, cell, layer) for layer in READ_LAYERS}
    if all(region.is_empty() for region in layers.values()):
        fail(f"{args.gds}: cell {cell.name} holds none of the checked layers")

    # One LU.b count is one merged N+ Activ area in PWell out of reach of every tie
    latchup = lu_b(layout, cell, layers)
    report("LU.b", latchup, layout.dbu)

    # One wide-space count is one gap that breaks one rule (a gap can break both .e and .f)
    wide_count = 0
    for rule, layer, width, run, space in WIDE_RULES:
        markers = wide_space(layout, layers, layer, width, run, space, IND if layer == TOPMETAL2 else None)
        report(rule, markers, layout.dbu)
        wide_count += markers.count()

    print(f"lu_b_violations = {latchup.count()}")
    print(f"wide_space_violations = {wide_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
