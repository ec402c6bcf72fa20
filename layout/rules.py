import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_REACH = 20.0
SEARCH = 1.0

# rule, layer, wider than, run above, space, all in um
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

OCTAGON = 1

EPILOG = """Figures are printed as 'name = number'. lu_b_worst_um is -1 when there is no N+ area or
no substrate tie, and wide_space_min_um is -1 when no wide line has a neighbour within 1 um
past its rule's space (wide_lines = 0 says there is no wide line at all). The exit status is 1 on
a violation and 2 on an input that cannot be judged."""


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"{path}: unreadable GDS ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def lu_b(region, chip, dbu):
    pwell = chip - region(NWELL) - region(PWELL_BLOCK)
    activ = region(ACTIV)
    nplus = (activ - region(PSD) - region(NSD_BLOCK)) & pwell
    ties = activ & region(PSD) & pwell
    if nplus.is_empty() or ties.is_empty():
        return nplus, ties, -1.0, nplus.count()

    # ties grow as octagons, as in the kit's deck, so a diagonal distance reads up to 8 % short
    def covered(distance):
        return (nplus - ties.sized(distance, OCTAGON)).is_empty()

    reach = round(TIE_REACH / dbu)
    violations = nplus.not_inside(ties.sized(reach, OCTAGON)).count()
    low, high = (0, reach) if violations == 0 else (reach, 2 * reach)
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return nplus, ties, high * dbu, violations


def wide_spacing(region, dbu):
    wide_lines = {}
    markers = {}
    nearest = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(METALS[layer])
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        body = metal - region(IND) if layer == "TopMetal2" else metal
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_lines[layer] = wide_lines.get(layer, db.Region()) + wide

        # search 1 um past the rule's space, so that a clean layout still shows its smallest space.
        # Shielding is off because the edge of a second wide line shields it from the first, which
        # hides a short space between two wide lines.
        pairs = metal.separation_check(wide, round((space + SEARCH) / dbu), False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False)
        nearest += [pair.distance() for pair in pairs.each()]
        errors = pairs.with_distance(0, round(space / dbu), False)
        if not errors.is_empty():
            first = errors[0].bbox().center().to_dtype(dbu)
            print(f"{rule}: space under {space} um at {first.x:.3f},{first.y:.3f} ({errors.count()} edge pairs)", file=sys.stderr)
            markers[layer] = markers.get(layer, db.Region()) + errors.polygons(1)

    count = sum(shapes.merged().count() for shapes in wide_lines.values())
    smallest = min(nearest) * dbu if nearest else -1.0
    violations = sum(shapes.merged().count() for shapes in markers.values())
    return count, smallest, violations


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a flattened GDS cell", epilog=EPILOG)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()
    layout, cell = load(args.gds, args.cell)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    nplus, ties, worst, lu_b_violations = lu_b(region, db.Region(cell.bbox()), dbu)
    if nplus.is_empty() and all(region(layer).is_empty() for layer in METALS.values()):
        fail(f"{cell.name}: no N+ area outside a well and no metal to judge")
    wide_lines, smallest, wide_violations = wide_spacing(region, dbu)

    figures = {
        "nplus_areas": nplus.count(),
        "substrate_ties": ties.count(),
        "lu_b_worst_um": round(worst, 3),
        "lu_b_violations": lu_b_violations,
        "wide_lines": wide_lines,
        "wide_space_min_um": round(smallest, 3),
        "wide_space_violations": wide_violations,
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    sys.exit(1 if lu_b_violations or wide_violations else 0)


if __name__ == "__main__":
    main()
