"""Layout of the Ebenor LNA core on SG13G2, drawn with klayout.db and the kit's PCells."""

import argparse
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PYTHON = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT_PYTHON, f"{KIT_PYTHON}/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# finger geometry of the kit's nmos and pmos PCells
PITCH = 0.51
COLUMN = 0.16
GATE_LENGTH = 0.13
POLY_OVERHANG = 0.18


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def device(layout, name, **params):
    """A kit PCell variant; values are strings with SI suffixes, via counts integers."""
    return layout.create_cell(name, "SG13_dev", params)


def put(parent, child, x, y, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A kit via_stack centred on (x, y), from GatPoly, Activ or a metal up to another metal."""
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    put(cell, stack, x, y)
    return stack.dbbox().moved(x, y)


def label(cell, name, x, y, text):
    """A port label on the pin purpose of a metal, placed in the top cell."""
    cell.shapes(layer(cell.layout(), name, 2)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def finger_row(cell, x, y, width, fingers, kind="nmos"):
    """One diffusion of single fingers; returns the x of each gate and of each source or drain column."""
    row = device(cell.layout(), kind, w=f"{round(width * fingers, 3)}u", l=f"{GATE_LENGTH}u", ng=str(fingers))
    put(cell, row, x, y)
    columns = [x + 0.15 + PITCH * k for k in range(fingers + 1)]
    gates = [x + 0.405 + PITCH * k for k in range(fingers)]
    return gates, columns


def gate_bar(cell, gates, y_edge, up=True):
    """Poly bar joining adjacent gates beyond one end of the active, with a contacted Metal1 strap."""
    sign = 1 if up else -1
    inner = y_edge + sign * 0.15
    outer = y_edge + sign * 0.50
    rect(cell, "GatPoly", gates[0] - 0.15, inner, gates[-1] + 0.15, outer)
    middle = (inner + outer) / 2
    for gate in gates:
        rect(cell, "Cont", gate - 0.08, middle - 0.08, gate + 0.08, middle + 0.08)
    return rect(cell, "Metal1", gates[0] - 0.13, middle - 0.10, gates[-1] + 0.13, middle + 0.10)


def write(layout, top, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/ebenor_lna.gds")
    arguments = parser.parse_args()
    layout = new_layout()
    top = layout.create_cell("ebenor_lna")
    write(layout, top, arguments.out)


if __name__ == "__main__":
    main()
