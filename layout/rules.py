"""LU.b and wide-metal spacing of IHP SG13G2, measured on the flattened top cell of GDS files."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers of the kit's layer properties; the derived layers (pwell, nactiv, pactiv, ptap,
# nact_fet) and the rules follow the kit's KLayout DRC deck, tables 7.2 (LU.b), 5.16 (M1.e, M1.f),
# 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METALS_2_TO_5 = {2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0
CIRCLE_POINTS = 128

# rule, layer, line wider than, run longer than, least space (um)
WIDE_RULES = (
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    *((f"M{number}.e", layer, 0.39, 1.0, 0.24) for number, layer in METALS_2_TO_5.items()),
    *((f"M{number}.f", layer, 10.0, 10.0, 0.6) for number, layer in METALS_2_TO_5.items()),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
)


class CheckError(Exception):
    """A file or a rule that can't be measured."""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, um):
    return round(um / layout.dbu)


def lub_violations(layout, cell):
    """Parts of N+ Activ in PWell farther than 20 um from every substrate tie, as (rule, box)."""
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError(f"{cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]}, so LU.b has nothing to measure")
    psd = flat(layout, cell, PSD)

    # wells
    digisub = flat(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL) - digisub_gap

    # n+ areas and ties
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    # unlike the deck, which flags only a whole N+ area that no grown tie touches, every part
    # beyond the radius is flagged. the circle lies inside the true one and can flag a diagonal
    # up to 6 nm early
    radius = to_dbu(layout, LU_B_UM)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])
    far = nplus - ties.minkowski_sum(circle)
    return [("LU.b", polygon.bbox().to_dtype(layout.dbu)) for polygon in far.each()]


def wide_space_violations(layout, cell):
    """Spaces closer than a wide-line rule allows, as (rule, box)."""
    regions = {}
    for layer in {rule[1] for rule in WIDE_RULES} | {IND}:
        regions[layer] = flat(layout, cell, layer)
    if all(regions[rule[1]].is_empty() for rule in WIDE_RULES):
        raise CheckError(f"{cell.name} has none of Metal1 to Metal5 and TopMetal2")

    found = []
    for name, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue

        # inductors are left out of the wide TopMetal2 lines, as in the deck
        lines = metal - regions[IND] if layer == TOPMETAL2 else metal
        half = to_dbu(layout, width / 2)
        wide = lines.sized(-half).sized(half)
        pairs = metal.separation_check(wide, to_dbu(layout, space), min_projection=to_dbu(layout, run) + 1)
        found += [(name, pair.bbox().to_dtype(layout.dbu)) for pair in pairs.each()]
    return found


def write_markers(path, cell, markers):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {cell.name}: rule, left, bottom, right, top (um)"]
    lines += [f"{rule} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}" for rule, box in markers]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                     description="LU.b and wide-metal spacing violations of GDS top cells")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--markers", default="build/rules",
                        help="folder for the violation lists, one FILE.txt for each FILE.gds")
    parser.add_argument("--strict", action="store_true", help="exit with 2 when any violation is found")
    args = parser.parse_args(argv)

    totals = {"lub": 0, "wide_space": 0}
    failed = False
    for name in args.gds:
        try:
            layout, cell = load(name)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue

        markers = []
        for key, measure in (("lub", lub_violations), ("wide_space", wide_space_violations)):
            try:
                found = measure(layout, cell)
            except CheckError as error:
                print(f"error: {name}: {error}", file=sys.stderr)
                failed = True
                continue
            print(f"{cell.name}.{key}_violations = {len(found)}")
            totals[key] += len(found)
            markers += found
        write_markers(Path(args.markers) / f"{Path(name).stem}.txt", cell, markers)

    # totals over a set with an unread file would hide it
    if failed:
        return 1
    for key, count in totals.items():
        print(f"{key}_violations = {count}")
    return 2 if args.strict and any(totals.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
