"""Write the extraction of the joined top ebenor_ip from its parts.

Magic has no model of the kit's ESD diodes, so signoff can't extract ebenor_ip itself. Its extraction is put
together here: the core's own Magic extraction (signoff extract), rf_esd's own netlist, and the wires that
layout/ebenor_lna.py draws in the top cell itself. draw_ip draws the rfin wire on TopMetal1 and the vdd link
on TopMetal2 there, and the vss link on Metal3, which is vss itself. Each wire's capacitance to the substrate
(vss) is its area and perimeter outside the two cells, times the kit's Magic coefficients for that metal; its
coupling to the neighbouring metal is left out.
"""

import argparse
import os
import re
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RULES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
PORTS = "rfin src ld rfout mode en iref vdd vss"
# net, GDS layer and Magic's name of each metal that the top cell draws wires on
WIRES = [("rfin", (126, 0), "metal6"), ("vdd", (134, 0), "metal7")]


class ComposeError(Exception):
    pass


def coefficients(text, metal):
    """Magic's capacitance to the substrate of a metal: farads per um2 of area and per um of edge."""
    found = []
    for key in ("defaultareacap", "defaultperimeter"):
        match = re.search(rf"^\s*{key}\s+\S+\s+{metal}\s+([\d.]+)\s*$", text, re.M)
        if not match:
            raise ComposeError(f"{RULES} has no {key} for {metal}")
        found.append(float(match[1]) * 1e-18)
    return found


def wire_farads(layout, top, spec, per_area, per_edge):
    """The capacitance of the top cell's own metal on one layer, where no child cell has that metal."""
    index = layout.find_layer(*spec)
    if index is None:
        raise ComposeError(f"{top.name} has no layer {spec[0]}/{spec[1]}")
    own = db.Region(top.shapes(index)).merged()
    if own.is_empty():
        raise ComposeError(f"{top.name} draws no wire on {spec[0]}/{spec[1]}")
    below = db.RecursiveShapeIterator(layout, top, index)
    below.min_depth = 1
    children = db.Region(below).merged()
    free = own - children
    edges = free.edges().outside_part(children.sized(1))
    um = layout.dbu
    return free.area() * um * um * per_area + edges.length() * um * per_edge


def subcircuit(text, name, what):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ComposeError(f"{what} holds no .subckt {name}")
    return match[1].split()


def compose(core_path, esd_path, gds_path):
    core, esd = (open(path).read() for path in (core_path, esd_path))
    if not core.startswith("* ebenor_lna, extracted by Magic"):
        raise ComposeError(f"{core_path} is not signoff's Magic extraction of ebenor_lna")
    if subcircuit(core, "ebenor_lna", core_path) != PORTS.split():
        raise ComposeError(f"{core_path} does not have the ports {PORTS}")
    if subcircuit(esd, "rf_esd", esd_path) != ["pad", "vdd", "vss"]:
        raise ComposeError(f"{esd_path} does not have the ports pad vdd vss")
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.cell("ebenor_ip")
    if top is None:
        raise ComposeError(f"{gds_path} has no cell ebenor_ip")
    rules = open(RULES).read()
    wires = [(net, wire_farads(layout, top, spec, *coefficients(rules, metal))) for net, spec, metal in WIRES]
    lines = [
        "* ebenor_ip, extracted from its parts by layout/ip_extracted.py (generated, do not edit)",
        f"* core: {core_path}; pad cell: {esd_path}; wires: the top cell of {gds_path}",
        core.rstrip(),
        esd.rstrip(),
        f".subckt ebenor_ip {PORTS}",
        f"xcore {PORTS} ebenor_lna",
        "xesd rfin vdd vss rf_esd",
        *(f"cwire_{net} {net} vss {farads * 1e15:.4g}f" for net, farads in wires),
        ".ends ebenor_ip",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", default="build/extracted/ebenor_lna.spice")
    parser.add_argument("--esd", default="spice/rf_esd_extracted.spice")
    parser.add_argument("--gds", default="build/gds/ebenor_ip.gds")
    parser.add_argument("--out", default="build/ip/ebenor_ip_extracted.spice")
    arguments = parser.parse_args(argv)
    try:
        text = compose(arguments.core, arguments.esd, arguments.gds)
    except (ComposeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    with open(arguments.out, "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
