"""Write the extraction of a joined top (ebenor_ip or ebenor5_ip) from its parts.

Magic has no model of the kit's ESD diodes, so signoff can't extract the joined tops themselves. Their
extraction is put together here: the core's own Magic extraction (signoff extract), rf_esd's own netlist, and
the wires that the layout script draws in the top cell itself. The scripts draw the rfin wires on TopMetal1 and
the vdd links on TopMetal2 there, and the vss links on Metal3, which is vss itself. Each wire's capacitance to
the substrate (vss) is its area and perimeter outside the cells, times the kit's Magic coefficients for that
metal; its coupling to the neighbouring metal is left out. Where two nets share a metal (rfin_p and rfin_n),
each piece of wire goes to the net whose label in the top cell is nearest.
"""

import argparse
import os
import re
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RULES = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
# per joined top: its core, ports, the pads (one rf_esd each) and, for each metal that the top cell draws
# wires on, the nets on it, its GDS layer and Magic's name of it
IPS = {
    "ebenor_ip": {
        "core": "ebenor_lna",
        "ports": "rfin src ld rfout mode en iref vdd vss",
        "pads": ["rfin"],
        "wires": [(["rfin"], (126, 0), "metal6"), (["vdd"], (134, 0), "metal7")],
    },
    "ebenor5_ip": {
        "core": "ebenor5_lna",
        "ports": "rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref vdd vss",
        "pads": ["rfin_p", "rfin_n"],
        "wires": [(["rfin_p", "rfin_n"], (126, 0), "metal6"), (["vdd"], (134, 0), "metal7")],
    },
}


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


def wire_farads(layout, top, nets, spec, per_area, per_edge):
    """The capacitance of each net's own metal in the top cell on one layer, where no child cell has that metal."""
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
    um = layout.dbu
    if len(nets) == 1:
        pieces = {nets[0]: free}
    else:
        points = labels(layout, top)
        missing = [net for net in nets if net not in points]
        if missing:
            raise ComposeError(f"{top.name} has no label of {', '.join(missing)}")
        pieces = {net: db.Region() for net in nets}
        for polygon in free.each():
            centre = polygon.bbox().center()
            nearest = min(nets, key=lambda net: points[net].distance(centre))
            pieces[nearest].insert(polygon)
    farads = {}
    for net, region in pieces.items():
        edges = region.edges().outside_part(children.sized(1))
        farads[net] = region.area() * um * um * per_area + edges.length() * um * per_edge
    return farads


def labels(layout, top):
    """The top cell's own labels, {text: point in database units}."""
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return found


def subcircuit(text, name, what):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ComposeError(f"{what} holds no .subckt {name}")
    return match[1].split()


def compose(core_path, esd_path, gds_path, name="ebenor_ip"):
    ip = IPS[name]
    ports = ip["ports"]
    core, esd = (open(path).read() for path in (core_path, esd_path))
    if not core.startswith(f"* {ip['core']}, extracted by Magic"):
        raise ComposeError(f"{core_path} is not signoff's Magic extraction of {ip['core']}")
    if subcircuit(core, ip["core"], core_path) != ports.split():
        raise ComposeError(f"{core_path} does not have the ports {ports}")
    if subcircuit(esd, "rf_esd", esd_path) != ["pad", "vdd", "vss"]:
        raise ComposeError(f"{esd_path} does not have the ports pad vdd vss")
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.cell(name)
    if top is None:
        raise ComposeError(f"{gds_path} has no cell {name}")
    rules = open(RULES).read()
    wires = {}
    for nets, spec, metal in ip["wires"]:
        wires.update(wire_farads(layout, top, nets, spec, *coefficients(rules, metal)))
    pads = ip["pads"]
    lines = [
        f"* {name}, extracted from its parts by layout/ip_extracted.py (generated, do not edit)",
        f"* core: {core_path}; pad cell: {esd_path}; wires: the top cell of {gds_path}",
        core.rstrip(),
        esd.rstrip(),
        f".subckt {name} {ports}",
        f"xcore {ports} {ip['core']}",
        *(f"xesd{'_' + pad.split('_')[-1] if len(pads) > 1 else ''} {pad} vdd vss rf_esd" for pad in pads),
        *(f"cwire_{net} {net} vss {farads * 1e15:.4g}f" for net, farads in wires.items()),
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ip", choices=sorted(IPS), default="ebenor_ip")
    parser.add_argument("--core", default="build/extracted/ebenor_lna.spice")
    parser.add_argument("--esd", default="spice/rf_esd_extracted.spice")
    parser.add_argument("--gds", default="build/gds/ebenor_ip.gds")
    parser.add_argument("--out", default="build/ip/ebenor_ip_extracted.spice")
    arguments = parser.parse_args(argv)
    try:
        text = compose(arguments.core, arguments.esd, arguments.gds, arguments.ip)
    except (ComposeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    with open(arguments.out, "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
