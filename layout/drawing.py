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



def draw_load(layout, name="lna_load_follower", tank_side=22.5, load_width=10.0, load_length=5.5,
              follower_fingers=32, follower_width=10.0,
              sink_fingers=64, sink_width=4.0, output_side=51.6):
    cell = layout.create_cell(name)

    # left column: ld spine, Rq below, Ct above
    spine = 3.0
    rq_x = spine + 1.2
    left_width = max(tank_side + 1.2, rq_x + load_width + 0.4)

    # middle column: rows right-aligned, nbias and ld bars to their left
    nbias_x = left_width + 1.6
    ld_x = nbias_x + 2.2
    right = ld_x + 1.8 + max(row_span(sink_fingers), row_span(follower_fingers))
    sink_x = right - row_span(sink_fingers)
    follower_x = right - row_span(follower_fingers)
    s_x = right + 1.0

    # vertical levels
    bottom_tie = 0.6
    sink_y = bottom_tie + TIE_HEIGHT + 1.0
    middle_tie = sink_y + sink_width + 1.4
    follower_y = middle_tie + TIE_HEIGHT + 1.3
    top_tie = follower_y + follower_width + 1.3
    ld_y = middle_tie + TIE_HEIGHT / 2

    # ptap rows
    bottom = tie(cell, sink_x, right, bottom_tie)
    middle = tie(cell, min(sink_x, follower_x), right, middle_tie)
    top = tie(cell, follower_x, right, top_tie)

    # M4 sink: source columns down to the ptap, drains on one s strap
    gates, columns = row(cell, sink_x, sink_y, sink_width, sink_fingers, bottom.top, middle.bottom)
    for x in columns[0::2]:
        rect(cell, "Metal1", x - 0.08, sink_y - 0.6, x + 0.08, sink_y)
    rect(cell, "Metal1", columns[0] - 0.08, bottom.top - 0.1, columns[-1] + 0.08, sink_y - 0.6)
    for x in columns[1::2]:
        via(cell, x, sink_y + sink_width / 2, "Metal1", "Metal2", 1, via_rows(sink_width - 0.6))
    s_straps = [rect(cell, "Metal2", columns[1] - 0.1, sink_y + 0.3, s_x + 2.0, sink_y + sink_width - 0.3)]
    nbias = gate_strap(cell, gates, sink_y + sink_width, True, nbias_x - 0.6)

    # M3 follower: bands of s straps and vdd stacks, gates strapped at both ends
    gates, columns = row(cell, follower_x, follower_y, follower_width, follower_fingers, middle.top, top.bottom)
    bands = max(2, 2 * round(follower_width / 5))
    band = follower_width / bands
    for index in range(bands):
        low = follower_y + index * band
        rows = via_rows(band - 0.6)
        if index % 2 == 0:
            for x in columns[1::2]:
                via(cell, x, low + band / 2, "Metal1", "Metal2", 1, rows)
            s_straps.append(rect(cell, "Metal2", columns[1] - 0.1, low + 0.3, s_x + 2.0, low + band - 0.3))
        else:
            for x in columns[0::2]:
                via(cell, x, low + band / 2, "Metal1", "Metal5", 1, rows)
    ld_bands = [gate_strap(cell, gates, follower_y, False, ld_x - 0.6),
                gate_strap(cell, gates, follower_y + follower_width, True, ld_x - 0.6)]

    # vss rail on Metal2 and Metal3 over the bottom ptap
    rail = db.DBox(sink_x, 0.2, right, 1.9)
    for name in ("Metal2", "Metal3"):
        rect(cell, name, rail.left, rail.bottom, rail.right, rail.top)
    via(cell, rail.center().x, bottom_tie + 0.5, "Metal1", "Metal3", int((rail.width() - 0.4) / 0.41), 2)

    # nbias down to the bottom edge on Metal3
    rect(cell, "Metal3", nbias_x - 0.6, 0, nbias_x + 0.6, nbias.top)
    via(cell, nbias_x, nbias.center().y, "Metal2", "Metal3", 2, 1)

    # ld bar joining both gate bands, dropped from TopMetal1 below the vdd plane
    rect(cell, "Metal3", ld_x - 0.6, ld_y - 0.9, ld_x + 0.6, ld_bands[1].top)
    for band_box in ld_bands:
        via(cell, ld_x, band_box.center().y, "Metal2", "Metal3", 2, 1)
    via(cell, ld_x, ld_y, "Metal3", "TopMetal1", 2, 2)

    # s bar on Metal3 and the link to Cout's top plate
    rect(cell, "Metal3", s_x, s_straps[0].bottom, s_x + 2.0, s_straps[-1].top)
    for strap in s_straps:
        via(cell, s_x + 1.0, strap.center().y, "Metal2", "Metal3", 4, via_rows(strap.height()))
    s_y = s_straps[0].center().y
    via(cell, s_x + 1.0, s_y, "Metal3", "TopMetal1", 4, 4)
    output_x = s_x + 4.0
    rect(cell, "TopMetal1", s_x + 0.2, s_y - 1.2, output_x + 3.0, s_y + 1.2)

    # Cout with rfout strip on its right
    put(cell, device(layout, "cmim", w=f"{output_side}u", l=f"{output_side}u"), output_x + 0.6, 0.6)
    plate_right = output_x + output_side + 1.2
    rfout_metal5 = rect(cell, "Metal5", plate_right - 0.1, 0, plate_right + 6.0, output_side + 1.2)
    rfout_top = rect(cell, "TopMetal1", plate_right + 1.2, 0, plate_right + 6.0, output_side + 1.2)
    for index in range(int((output_side + 1.2 - 1.0) / 4.0) + 1):
        via(cell, rfout_top.center().x, 1.0 + 4.0 * index, "Metal5", "TopMetal1", 4, 2)

    # Rq with ld at the bottom and vdd at the top
    rq_y = 2.0
    put(cell, device(layout, "rppd", w=f"{load_width}u", l=f"{load_length}u"), rq_x, rq_y)
    rq_center = rq_x + load_width / 2
    rq_vias = max(1, int((load_width - 0.6) / 0.41))
    rect(cell, "Metal1", rq_x + 0.02, rq_y - 1.4, rq_x + load_width - 0.02, rq_y - 0.13)
    rect(cell, "Metal1", rq_x + 0.02, rq_y + load_length + 0.13, rq_x + load_width - 0.02, rq_y + load_length + 1.4)
    via(cell, rq_center, rq_y - 0.8, "Metal1", "TopMetal1", rq_vias, 2)
    rq_top = via(cell, rq_center, rq_y + load_length + 0.8, "Metal1", "Metal5", rq_vias, 2)

    # Ct above Rq and the ld link, plate on the vdd plane
    tank_y = max(rq_top.top + 1.0, ld_y + 2.4)
    put(cell, device(layout, "cmim", w=f"{tank_side}u", l=f"{tank_side}u"), 0.6, tank_y + 0.6)
    rect(cell, "Metal5", rq_top.left, rq_top.bottom, rq_top.right, tank_y + 1.0)

    # vdd plane over the follower and the tank
    # kept under 30 um in one direction, since wider Metal5 needs slits (Slt.c.M5)
    height = max(output_side + 1.2, tank_y + tank_side + 1.2, top_tie + TIE_HEIGHT + 0.5)
    plane = rect(cell, "Metal5", 0, follower_y, right, min(height, follower_y + 25.0))

    # ld on TopMetal1: spine, Rq terminal, link to the ld bar
    rect(cell, "TopMetal1", 0, 0, spine, tank_y + 0.6 + tank_side / 2)
    rect(cell, "TopMetal1", 0, 0.2, rq_x + load_width, rq_y - 0.8 + 1.0)
    rect(cell, "TopMetal1", 0, ld_y - 1.0, ld_x + 0.82, ld_y + 1.0)

    width = plate_right + 6.0
    ports = {
        "ld": [("TopMetal1", db.DBox(0, 0, spine, rq_y + load_length))],
        "rfout": [("TopMetal1", rfout_top), ("Metal5", rfout_metal5)],
        "nbias": [("Metal3", db.DBox(nbias_x - 0.6, 0, nbias_x + 0.6, 2.0))],
        "vdd": [("Metal5", db.DBox(ld_x + 1.0, follower_y, right, plane.top))],
        "vss": [("Metal2", rail), ("Metal3", rail)],
    }
    assert cell.dbbox().left >= -0.3 and cell.dbbox().right <= width + 0.01
    return cell, ports


def draw_enable(layout, name="lna_enable", fingers=6, finger_width=4.0):
    cell = layout.create_cell(name)
    tie_y = 0.6
    row_y = tie_y + TIE_HEIGHT + 1.0
    nmos_y = row_y + 0.2
    pmos_y = nmos_y + 2.4
    middle = nmos_y + 1.7

    # ntap, inverter, then the switch, left to right
    ntap_x = 1.2
    inverter_x = ntap_x + 1.9
    switch_x = inverter_x + 2.6
    width = switch_x + active_width(fingers) + 1.0
    ties = tie(cell, 0, width, tie_y)

    # vss rail on Metal3 over the ptap
    rail = db.DBox(0, tie_y, width, tie_y + TIE_HEIGHT)
    rect(cell, "Metal3", rail.left, rail.bottom, rail.right, rail.top)
    via(cell, snap(width / 2), tie_y + 0.5, "Metal1", "Metal3", int((width - 1.0) / 0.41), 2)

    # switch: sources on the ptap, drains on a Metal2 strap, gates en_b
    gates, columns = finger_row(cell, switch_x, row_y, finger_width, fingers)
    for x in columns[0::2]:
        rect(cell, "Metal1", x - 0.08, ties.top - 0.1, x + 0.08, row_y)
    for x in columns[1::2]:
        via(cell, x, row_y + finger_width / 2, "Metal1", "Metal2", 1, via_rows(finger_width - 0.6))
    iref = rect(cell, "Metal2", columns[1] - 0.1, row_y + 0.3, columns[-2] + 0.1, row_y + finger_width - 0.3)
    gate_bar(cell, gates, row_y + finger_width, True)

    # inverter: en in on the left, en_b out on the right into the gate strap
    inverter(cell, inverter_x, nmos_y, pmos_y, middle)
    rect(cell, "Metal1", inverter_x + 0.07, ties.top - 0.1, inverter_x + 0.23, nmos_y)
    rect(cell, "Metal1", inverter_x + 0.58, row_y + finger_width + 0.225, gates[-1] + 0.13, pmos_y + 2.2)

    # pmos source and ntap on vdd
    put(cell, device(layout, "ntap1", w="1.2u", l="2u"), ntap_x - 0.6, pmos_y)
    rect(cell, "Metal1", ntap_x - 0.42, pmos_y + 2.25, inverter_x + 0.23, pmos_y + 2.65)
    rect(cell, "Metal1", inverter_x + 0.07, pmos_y + 2.0, inverter_x + 0.23, pmos_y + 2.65)
    rect(cell, "Metal1", ntap_x - 0.42, pmos_y, ntap_x + 0.42, pmos_y + 2.65)
    rect(cell, "NWell", ntap_x - 1.04, pmos_y - 0.31, inverter_x + 1.05, pmos_y + 2.31)
    vdd = lift(cell, ntap_x, pmos_y + 1.0, "Metal1", "Metal4", 2)

    # en from the gate contact down to the bottom edge on Metal4
    en_x = inverter_x - 0.5
    rect(cell, "Metal1", en_x - 0.25, middle - 0.13, inverter_x, middle + 0.13)
    lift(cell, en_x, middle, "Metal1", "Metal4")
    en = rect(cell, "Metal4", en_x - 0.3, 0, en_x + 0.3, middle + 0.3)

    ports = {
        "iref": [("Metal2", iref)],
        "en": [("Metal4", en)],
        "vdd": [("Metal4", vdd)],
        "vss": [("Metal3", rail)],
    }
    return cell, ports


def draw_decap(layout, name, plates, gap=2.4):
    """MIM plates in a row, top plates on vdd and bottom plates on vss, joined on their own metals."""
    cell = layout.create_cell(name)
    x = PLATE_MARGIN
    boxes = []
    for width, height in plates:
        put(cell, device(layout, "cmim", w=f"{width}u", l=f"{height}u"), x, PLATE_MARGIN)
        boxes.append(db.DBox(x, PLATE_MARGIN, x + width, PLATE_MARGIN + height))
        x += width + 2 * PLATE_MARGIN + gap

    # neighbours joined by a short link on each plate's metal
    for left, right in zip(boxes, boxes[1:]):
        middle = left.center().y
        rect(cell, "TopMetal1", left.right - 1.0, middle - 2.0, right.left + 1.0, middle + 2.0)
        rect(cell, "Metal5", left.right, 0, right.left, 2.0)
    return cell, boxes


def draw_damping(layout, lefts, plate, resistor, name="lna_damping"):
    """MIM plates in a row with top plates on vdd and an rppd from their bottom plates to vss; returns the plates and the vss Metal5."""
    cell = layout.create_cell(name)
    width, length = plate
    height = length + 2 * PLATE_MARGIN
    plates = []
    for left in lefts:
        put(cell, device(layout, "cmim", w=f"{width}u", l=f"{length}u"), left + PLATE_MARGIN, PLATE_MARGIN)
        plates.append(db.DBox(left + PLATE_MARGIN, PLATE_MARGIN, left + PLATE_MARGIN + width, PLATE_MARGIN + length))

    # bottom plates joined along the top edge, away from the pins below the strip
    for left, right in zip(plates, plates[1:]):
        rect(cell, "Metal5", left.right, height - 2.0, right.left, height)

    # rppd beside the last plate, turned so that its width runs up the strip
    resistor_width, resistor_length = resistor
    assert resistor_width + 2 * PLATE_MARGIN <= height, "the damping resistor is wider than the strip is tall"
    body_left = plates[-1].right + PLATE_MARGIN + 2.2
    body_right = body_left + resistor_length
    bottom, top = PLATE_MARGIN, PLATE_MARGIN + resistor_width
    put(cell, device(layout, "rppd", w=f"{resistor_width}u", l=f"{resistor_length}u"), body_right, bottom, rotation=90)
    rows = via_rows(resistor_width - 0.6)

    # plate side: Metal1 pad, stack and a Metal5 link into the last bottom plate
    rect(cell, "Metal1", body_left - 1.4, bottom + 0.02, body_left - 0.13, top - 0.02)
    plate_stack = via(cell, body_left - 0.8, (bottom + top) / 2, "Metal1", "Metal5", 2, rows)
    rect(cell, "Metal5", plates[-1].right, plate_stack.bottom, plate_stack.right, plate_stack.top)

    # vss side: pad joined to a ptap that ties the substrate under the resistor
    tap_x = body_right + 1.6
    put(cell, device(layout, "ptap1", w="1u", l=f"{resistor_width}u"), tap_x, bottom)
    rect(cell, "Metal1", body_right + 0.13, bottom + 0.02, tap_x + 1.0, top - 0.02)
    via(cell, body_right + 1.5, (bottom + top) / 2, "Metal1", "Metal5", 4, rows)
    vss = rect(cell, "Metal5", body_right + 0.5, bottom, tap_x + 1.0, top)
    return cell, plates, vss


def draw_mode_driver(cell, inverter_x, second_x, row_y, ties_top, height, dump_track_y, load_track_y):
    """The mode driver beside a cascode row: two kit-sized inverters in series, their
    pmos sources on an ntap, the mode pad on the top edge, and gate_dump and gate_load
    up to their tracks. Returns the mode pad's box."""
    layout = cell.layout()
    nmos_y = row_y + 0.2
    pmos_y = nmos_y + 2.4
    middle = nmos_y + 1.7
    for x in (inverter_x, second_x):
        inverter(cell, x, nmos_y, pmos_y, middle)
        rect(cell, "Metal1", x + 0.07, ties_top - 0.1, x + 0.23, nmos_y)
        rect(cell, "Metal1", x + 0.07, pmos_y + 2.0, x + 0.23, pmos_y + 2.65)

    # pmos sources and the ntap
    ntap_x = second_x + 1.6
    put(cell, device(layout, "ntap1", w="1.2u", l="2u"), ntap_x, pmos_y)
    rect(cell, "Metal1", inverter_x + 0.07, pmos_y + 2.25, ntap_x + 1.02, pmos_y + 2.65)
    rect(cell, "Metal1", ntap_x + 0.18, pmos_y, ntap_x + 1.02, pmos_y + 2.65)
    rect(cell, "NWell", inverter_x - 0.31, pmos_y - 0.31, ntap_x + 1.44, pmos_y + 2.31)
    lift(cell, ntap_x + 0.6, pmos_y + 1.0, "Metal1", "Metal4", 2)

    # mode pad on the top edge, wired down to the first gate
    rect(cell, "Metal1", inverter_x - 0.75, middle - 0.13, inverter_x, middle + 0.13)
    lift(cell, inverter_x - 0.5, middle, "Metal1", "Metal3")
    rect(cell, "Metal3", inverter_x - 0.75, middle - 0.3, inverter_x - 0.25, height)
    rect(cell, "Metal3", inverter_x - 2.5, height - 2.2, inverter_x - 0.25, height)
    mode_pad = db.DBox(inverter_x - 2.5, height - 2.2, inverter_x - 0.5, height)

    # gate_dump from the first drain to the second gate, up to its track on Metal3
    dump_x = inverter_x + 1.2
    rect(cell, "Metal1", inverter_x + 0.58, middle - 0.13, second_x + 0.26, middle + 0.13)
    lift(cell, dump_x, middle, "Metal1", "Metal3")
    rect(cell, "Metal3", dump_x - 0.2, middle - 0.3, dump_x + 0.2, dump_track_y + 0.25)
    via(cell, dump_x, dump_track_y, "Metal2", "Metal3")

    # gate_load up to the lowest track on Metal2
    load_x = second_x + 1.1
    rect(cell, "Metal1", second_x + 0.58, middle - 0.2, load_x + 0.25, middle + 0.2)
    via(cell, load_x, middle, "Metal1", "Metal2")
    rect(cell, "Metal2", load_x - 0.2, middle - 0.25, load_x + 0.2, load_track_y + 0.25)

    return mode_pad


def gate_runs(pattern, gate_nets):
    """The runs of neighbouring fingers in a row pattern whose gates share a net."""
    runs = []
    start = 0
    for index in range(1, len(pattern) + 1):
        if index == len(pattern) or gate_nets[pattern[index]] != gate_nets[pattern[start]]:
            runs.append((gate_nets[pattern[start]], start, index))
            start = index
    return runs


def labelled_at_origin(top, pins):
    """Labels each pin of a joined top at its box's centre and moves the cell's lower left corner to the origin."""
    for net, (metal, box) in pins.items():
        label(top, metal, box.center().x, box.center().y, net)

    corner = top.dbbox().p1
    top.transform(db.DTrans(db.DVector(-corner.x, -corner.y)))
    return top
