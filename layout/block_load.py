import klayout.db as db

from ebenor_lna import PITCH, device, finger_row, gate_bar, put, rect, via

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


def draw_load(layout, tank_side=22.5, load_width=10.0, load_length=5.5,
              follower_fingers=32, follower_width=10.0,
              sink_fingers=64, sink_width=4.0, output_side=51.6):
    cell = layout.create_cell("lna_load_follower")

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
