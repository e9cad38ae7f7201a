"""Drawing helpers shared by the layout scripts of both IPs: the kit's PCells, shapes, vias and finger rows on SG13G2."""

import fcntl
import os
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PYTHON = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT_PYTHON, f"{KIT_PYTHON}/pycell4klayout-api/source/python"]

# the kit's PCell library writes and deletes fixed files in the temp folder, so builds take turns
LOCK = open(os.path.join(tempfile.gettempdir(), "sg13g2_pycell.lock"), "w")
fcntl.flock(LOCK, fcntl.LOCK_EX)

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
GATE_LENGTH = 0.13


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


def label(cell, name, x, y, text, purpose=2):
    """A port label on the pin purpose of a metal (or another purpose), placed in the top cell."""
    cell.shapes(layer(cell.layout(), name, purpose)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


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

DUMMY_GAP = 0.6
TIE_HEIGHT = 1.0


def active_width(fingers):
    return fingers * PITCH + 0.30


def row_span(fingers):
    return 2 * (active_width(1) + DUMMY_GAP) + active_width(fingers)


def via_rows(height):
    return max(1, int((height - 0.1 + 0.22) / 0.41))


def tie(cell, x1, x2, y):
    put(cell, device(cell.layout(), "ptap1", w=f"{round(x2 - x1, 3)}u", l=f"{TIE_HEIGHT}u"), x1, y)
    return rect(cell, "Metal1", x1, y + 0.03, x2, y + 0.97)


def dummy(cell, x, y, width, below, above):
    # own diffusion, gate and both columns tied to the ptap rows
    gates, columns = finger_row(cell, x, y, width, 1)
    gate_bar(cell, gates, y, up=False)
    rect(cell, "Metal1", columns[0] - 0.08, below, columns[1] + 0.08, y)
    rect(cell, "Metal1", columns[0] - 0.08, y + width, columns[1] + 0.08, above)


def gate_strap(cell, gates, y_edge, up, left):
    """Gate bar with a Metal2 band running left to x = left; returns the band."""
    sign = 1 if up else -1
    gate_bar(cell, gates, y_edge, up)
    rect(cell, "Metal1", gates[0] - 0.13, y_edge + sign * 0.225, gates[-1] + 0.13, y_edge + sign * 0.95)
    length = gates[-1] - gates[0]
    via(cell, (gates[0] + gates[-1]) / 2, y_edge + sign * 0.65, "Metal1", "Metal2", max(1, int(length / 0.41)), 1)
    return rect(cell, "Metal2", left, y_edge + sign * 0.35, gates[-1] + 0.13, y_edge + sign * 0.95)


def row(cell, x, y, width, fingers, below, above):
    """Fingers between two dummies; returns gate and column x lists."""
    dummy(cell, x, y, width, below, above)
    gates, columns = finger_row(cell, x + active_width(1) + DUMMY_GAP, y, width, fingers)
    dummy(cell, x + row_span(fingers) - active_width(1), y, width, below, above)
    return gates, columns


def via_field(cell, box, bottom, top, margin=0.3):
    """A via array filling a box, for plates drawn on two metals."""
    # large arrays take a wider via pitch, so shrink until the stack fits
    columns = max(1, int((box.width() - 2 * margin + 0.22) / 0.41))
    rows = max(1, int((box.height() - 2 * margin + 0.22) / 0.41))
    while True:
        stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        extent = stack.dbbox()
        too_wide = extent.width() > box.width() - 2 * margin + 0.1
        too_tall = extent.height() > box.height() - 2 * margin + 0.1
        if not (too_wide or too_tall):
            break
        columns = columns - 1 if too_wide and columns > 1 else columns
        rows = rows - 1 if too_tall and rows > 1 else rows
    center = box.center()
    put(cell, stack, center.x, center.y)
    return extent.moved(center.x, center.y)


def landed(cell, x, y, bottom, top):
    """A single via stack with its inner metals padded to the minimum area."""
    for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
        rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return via(cell, x, y, bottom, top)


def placed(layout, cell, child, x, y):
    """Put a PCell and return its Metal1 terminals in cell coordinates."""
    instance = put(cell, child, x, y)
    index = layout.find_layer(8, 0)
    terminals = db.Region(child.begin_shapes_rec(index)).merged().transformed(instance.cplx_trans)
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in terminals.each()), key=lambda box: box.bottom)

PLATE_MARGIN = 0.6


def snap(value):
    return round(value * 100) / 100


def lift(cell, x, y, bottom, top, rows=1, patch=0.4):
    """Via stack with patches on the metals it passes, since a bare stack pad is under the minimum area."""
    x, y = snap(x), snap(y)
    box = via(cell, x, y, bottom, top, 1, rows)
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    height = max(patch, 0.41 * rows - 0.12)
    for name in names[names.index(bottom) + 1:names.index(top) if top in names else None]:
        rect(cell, name, x - patch / 2, y - height / 2, x + patch / 2, y + height / 2)
    return box


def spread(count, slots):
    return [int((index + 0.5) * slots / count) for index in range(count)]


def inverter(cell, x, nmos_y, pmos_y, middle):
    layout = cell.layout()
    put(cell, device(layout, "nmos", w="1u", l="0.13u", ng="1"), x, nmos_y)
    put(cell, device(layout, "pmos", w="2u", l="0.13u", ng="1"), x, pmos_y)
    rect(cell, "GatPoly", x + 0.34, nmos_y + 1.0, x + 0.47, pmos_y)
    rect(cell, "GatPoly", x - 0.05, middle - 0.15, x + 0.47, middle + 0.15)
    rect(cell, "Cont", x + 0.05, middle - 0.08, x + 0.21, middle + 0.08)
    rect(cell, "Metal1", x - 0.25, middle - 0.13, x + 0.26, middle + 0.13)
    rect(cell, "Metal1", x + 0.58, nmos_y, x + 0.74, pmos_y + 2.0)


def placed_ports(ports, trans):
    """A block's port boxes in the top cell's coordinates."""
    return {net: {metal: trans * box for metal, box in pieces} for net, pieces in ports.items()}


def stub(cell, name, x, y1, y2, width=1.0):
    return rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def write_tree(layout, cell, path):
    """Write one cell and what it places, leaving out the other top cells of the layout."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)

