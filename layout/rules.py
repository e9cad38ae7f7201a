"""Two SG13G2 rules measured on a GDS: substrate-tie distance (LU.b) and the space beside wide lines."""

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# layer, wider than, run above, space
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    *[(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path} has {len(tops)} top cells; name one")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def far_from_ties_um2(layout, cell):
    """N+ active outside NWell that lies more than 20 um from a pSD substrate tie."""
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = active - psd - nwell
    ties = (active & psd) - nwell
    reach = int(round(TIE_DISTANCE / layout.dbu))
    far = nplus - ties.sized(reach, reach, 2)
    return far.area() * layout.dbu ** 2


def wide_space_violations(layout, cell):
    """Edge pairs closer than the wide-line space, with one edge on a line wider than the rule's width."""
    count = 0
    scale = 1 / layout.dbu
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METAL[name])
        if metal.is_empty():
            continue
        half = int(round(width * scale / 2))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(int(round(space * scale)), False, db.Metrics.Euclidian, None, int(round(run * scale)) + 1)
        for pair in pairs.each():
            if any(not db.Edges([edge]).interacting(wide).is_empty() for edge in (pair.first, pair.second)):
                count += 1
    return count


def check_netlist(path, layout, cell):
    """The extracted netlist must be this GDS: same cell name and one MOS line per drawn gate."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    names = [line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell.name not in names:
        raise RuleError(f"{path} holds no subcircuit {cell.name}")
    devices = sum(1 for line in lines if line[:1] in "Xx" and " sg13_lv_" in line)
    gates = (region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)).count()
    if devices != gates:
        raise RuleError(f"{path} has {devices} MOS devices but {cell.name} draws {gates} gates")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist", help="the extraction of the same GDS, which must match it")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_netlist(arguments.netlist, layout, cell)
        area = far_from_ties_um2(layout, cell)
        violations = wide_space_violations(layout, cell)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_far_area_um2 = {area:.4f}")
    print(f"wide_space_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
