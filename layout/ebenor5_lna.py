"""Layout of Ebenor 5, the differential 5 GHz LNA core, on SG13G2, drawn with klayout.db and the kit's PCells."""

import argparse

import klayout.db as db

from drawing import (
    PLATE_MARGIN,
    TIE_HEIGHT,
    active_width,
    device,
    draw_damping,
    draw_decap,
    draw_enable,
    draw_load,
    draw_mode_driver,
    dummy,
    finger_row,
    gate_bar,
    gate_runs,
    gate_strap,
    label,
    labelled_at_origin,
    landed,
    lift,
    new_layout,
    placed,
    placed_ports,
    put,
    rect,
    row,
    row_span,
    snap,
    spread,
    tie,
    via,
    via_field,
    via_rows,
    write,
    write_tree,
)

# the n half is the p half turned about the line x = 0
MIRROR = db.DCplxTrans(1.0, 180, True, db.DVector(0, 0))

STRIPE_WIDTH = 4.0
# Rb's top end sits this far under the block's top edge, over the top ptap row
RB_TOP_MARGIN = 0.9
BUS = (0.3, 1.1)


def turned(layout, cell, child, x, y):
    """Put a PCell turned by 90 degrees and return its Metal1 terminals from left to right."""
    instance = put(cell, child, x, y, rotation=90)
    index = layout.find_layer(8, 0)
    terminals = db.Region(child.begin_shapes_rec(index)).merged().transformed(instance.cplx_trans)
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in terminals.each()), key=lambda box: box.left)


def draw_input_half(layout, plan, fingers, w, cin_side, rb_length, resistor_width, cb_side):
    """The p half, left of x = 0: rfin strip, Cin, the M1 row over Cin, the src stripe and Rb."""
    cell = layout.create_cell("e5_input_half")
    height, row_y, top_tie, bottom_tie, rb_x, edge = plan
    single = active_width(1)
    cb_plate_left = -cb_side / 2

    # stripe and Cin, outwards from Rb
    plate_top = cin_side + 2 * PLATE_MARGIN
    collector_top = row_y - 1.6
    stripe = db.DBox(rb_x - 0.8 - STRIPE_WIDTH, 0, rb_x - 0.8, plate_top + 0.4)
    cin_x = stripe.left - 0.6 - PLATE_MARGIN - cin_side
    assert snap(cin_x - 3.7) == snap(edge)

    # Cin with the rfin strip along the outer edge
    put(cell, device(layout, "cmim", w=f"{cin_side}u", l=f"{cin_side}u"), cin_x, PLATE_MARGIN)
    rfin_metal5 = rect(cell, "Metal5", edge, 0, cin_x - 0.5, height)
    rfin_top = rect(cell, "TopMetal1", edge, 0, edge + 2.0, height)
    for index in range(int((height - 2.0) / 4.0) + 1):
        via(cell, edge + 1.0, 1.0 + 4.0 * index, "Metal5", "TopMetal1", 1, 1)

    # M1 row over Cin, its inner end flush with the stripe
    right = stripe.right
    left = right - row_span(fingers)
    g_x = left - 1.0
    bottom = tie(cell, left, right, bottom_tie)
    top = tie(cell, left, right, top_tie)
    gates, columns = row(cell, left, row_y, w, fingers, bottom.top, top.bottom)

    # gate straps at both ends, joined by the g bar outside the row
    gate_strap(cell, gates, row_y, False, left)
    gate_strap(cell, gates, row_y + w, True, left)
    rect(cell, "Metal2", g_x - 0.35, row_y - 0.95, left + single, row_y + w + 0.95)

    # src and x straps
    for x in columns[0::2]:
        via(cell, x, row_y + 1.0, "Metal1", "Metal3", 1, 3)
    for x in columns[1::2]:
        via(cell, x, row_y + w - 1.0, "Metal1", "Metal3", 1, 3)
    rect(cell, "Metal2", columns[0] - 0.1, row_y + 0.3, columns[-1] + 0.1, row_y + 1.7)
    rect(cell, "Metal2", columns[1] - 0.1, row_y + w - 1.7, columns[-1] + 0.1, row_y + w - 0.3)
    rect(cell, "Metal3", columns[0] - 0.1, collector_top - 0.1, columns[-1] + 0.1, row_y + 1.7)
    rect(cell, "Metal3", columns[0] - 0.1, row_y + w - 1.7, columns[-1] + 0.1, height)

    # x band along the top edge
    x_band = db.DBox(left, top_tie, right, height)
    for name in ("Metal2", "Metal3"):
        rect(cell, name, x_band.left, x_band.bottom, x_band.right, x_band.top)
    via_field(cell, x_band, "Metal2", "Metal3")

    # src collector between Cin and the row, and the stripe down to the bottom edge
    collector = db.DBox(left + 0.5, stripe.top, right, collector_top)
    for box in (collector, stripe):
        for name in ("Metal2", "Metal3"):
            rect(cell, name, box.left, box.bottom, box.right, box.top)
        via_field(cell, box, "Metal2", "Metal3")

    # Cin's top plate up to the g bar
    rect(cell, "TopMetal1", g_x - 0.82, plate_top - 1.6, g_x + 0.82, row_y + 2.2)
    via(cell, g_x, row_y + 1.2, "Metal2", "TopMetal1", 2, 2)

    # Rb from the top gate strap down to Cb's top plate (nbias), beside the collector
    resistor = device(layout, "rppd", w=f"{resistor_width}u", l=f"{rb_length}u")
    rb_y = snap(height - RB_TOP_MARGIN - resistor.dbbox().height())
    rb_ends = placed(layout, cell, resistor, rb_x, rb_y)
    low, high = rb_ends[0], rb_ends[-1]
    rb_center = low.center().x
    via(cell, rb_center, high.center().y, "Metal1", "Metal2")
    rect(cell, "Metal2", gates[-1], row_y + w + 0.35, rb_center + 0.3, row_y + w + 0.95)
    rect(cell, "Metal2", rb_center - 0.3, row_y + w + 0.35, rb_center + 0.3, high.top + 0.05)
    landed(cell, rb_center, low.center().y, "Metal1", "TopMetal1")
    link_top = bottom_tie - 0.5 - PLATE_MARGIN + 0.3
    rect(cell, "TopMetal1", rb_center - 0.82, link_top - 1.64, rb_center + 0.82, low.center().y + 0.82)
    rect(cell, "TopMetal1", rb_center - 0.82, link_top - 1.64, cb_plate_left + 1.0, link_top)

    # iref bus along the bottom edge, from Rn and the riser at the centre
    rect(cell, "Metal2", cb_plate_left, BUS[0], 0, BUS[1])

    # top ptap joined to the centre's on Metal1, which crosses Rb where the diffusion cannot
    rect(cell, "Metal1", right, top.bottom, 0, top.top)

    src_port = db.DBox(stripe.left, 0, stripe.right, 4.0)
    ports = {
        "rfin": [("TopMetal1", rfin_top), ("Metal5", rfin_metal5)],
        "x": [("Metal3", x_band), ("Metal2", x_band)],
        "src": [("Metal3", src_port), ("Metal2", src_port)],
    }
    return cell, ports


def draw_input(layout, fingers=25, finger_width=4.8, cin_side=44.7, rb_length=10.0, rn_length=9.6,
                resistor_width=0.5, cb_side=36.5, mirror_gap=1.0):
    cell = layout.create_cell("e5_input")
    w = finger_width
    single = active_width(1)

    # vertical levels: the M1 row over Cin with its src collector between, the x bands along the top edge
    row_y = snap(cin_side + 2 * PLATE_MARGIN + 4.0)
    height = row_y + w + 1.3 + 3.5
    top_tie = row_y + w + 1.3
    bottom_tie = row_y - 1.3 - TIE_HEIGHT

    # horizontal plan from the centre out: Cb, Rb, src stripe, Cin, rfin
    cb_edge = cb_side / 2 + PLATE_MARGIN
    rb_x = -snap(cb_edge + 1.3)
    edge = snap(rb_x - 0.8 - STRIPE_WIDTH - 0.6 - PLATE_MARGIN - cin_side - 3.7)
    plan = (height, row_y, top_tie, bottom_tie, rb_x, edge)

    # both halves
    half, half_ports = draw_input_half(layout, plan, fingers, w, cin_side, rb_length, resistor_width, cb_side)
    put(cell, half, 0, 0)
    cell.insert(db.DCellInstArray(half.cell_index(), MIRROR))

    # centre ptaps; the top one carries the vss rail and meets the halves' top ptaps
    mirror_x = -active_width(2) / 2
    left_dummy = mirror_x - mirror_gap - single
    right_dummy = mirror_x + active_width(2) + mirror_gap
    bottom = tie(cell, left_dummy - 0.4, right_dummy + single + 0.4, bottom_tie)
    top = tie(cell, -(cb_edge - 0.4), cb_edge - 0.4, top_tie)
    rail = db.DBox(-(cb_edge - 0.8), top_tie, cb_edge - 0.8, height)
    for name in ("Metal2", "Metal3"):
        rect(cell, name, rail.left, rail.bottom, rail.right, rail.top)
    via(cell, 0, top_tie + TIE_HEIGHT / 2, "Metal1", "Metal3", int((rail.width() - 0.4) / 0.41), 2)

    # MB and MR in one diffusion, columns vss, mirror, iref from left to right
    gates, columns = finger_row(cell, mirror_x, row_y, w, 2)
    dummy(cell, left_dummy, row_y, w, bottom.top, top.bottom)
    dummy(cell, right_dummy, row_y, w, bottom.top, top.bottom)
    rect(cell, "Metal1", columns[0] - 0.08, bottom.top - 0.05, columns[0] + 0.08, row_y)

    # MB's gate on top, to MR's drain and the iref riser
    iref_x = snap(left_dummy + single - 0.5)
    gate_bar(cell, gates[:1], row_y + w, True)
    rect(cell, "Metal1", gates[0] - 0.13, row_y + w + 0.225, gates[0] + 0.13, row_y + w + 0.95)
    via(cell, gates[0], row_y + w + 0.65, "Metal1", "Metal2")
    via(cell, columns[2], row_y + w - 1.0, "Metal1", "Metal2", 1, 3)
    rect(cell, "Metal2", columns[2] - 0.1, row_y + w - 1.6, columns[2] + 0.1, row_y + w + 0.85)
    rect(cell, "Metal2", iref_x - 0.3, row_y + w + 0.45, columns[2] + 0.1, row_y + w + 0.85)
    landed(cell, iref_x, row_y + w + 0.65, "Metal2", "Metal4")

    # MR's gate below, down to the vdd pin on Metal4
    vdd_x = snap(mirror_x + active_width(2) + 0.3)
    gate_bar(cell, gates[1:], row_y, False)
    rect(cell, "Metal1", gates[1] - 0.13, row_y - 0.95, vdd_x + 0.25, row_y - 0.225)
    landed(cell, vdd_x, row_y - 0.65, "Metal1", "Metal4")
    rect(cell, "Metal4", vdd_x - 0.3, 0, vdd_x + 0.3, row_y - 0.35)
    vdd_port = rect(cell, "Metal4", vdd_x - 0.8, 0, vdd_x + 0.8, 2.5)

    # iref riser under Cb, from the bus to MB's gate
    bus_y = sum(BUS) / 2
    landed(cell, iref_x, bus_y, "Metal2", "Metal4")
    rect(cell, "Metal4", iref_x - 0.3, BUS[0], iref_x + 0.3, row_y + w + 0.85)
    iref_port = rect(cell, "Metal3", iref_x - 0.8, 0, iref_x + 0.8, 2.0)

    # Cb between the Rb pair, bottom plate up to the vss rail
    cb_top = bottom_tie - 0.5
    cb_y = cb_top - PLATE_MARGIN - cb_side
    put(cell, device(layout, "cmim", w=f"{cb_side}u", l=f"{cb_side}u"), -cb_side / 2, cb_y)
    for x in (-8.0, 8.0):
        via(cell, x, top_tie + TIE_HEIGHT / 2, "Metal3", "Metal5", 2, 2)
        rect(cell, "Metal5", x - 1.0, cb_top - 1.0, x + 1.0, top_tie + 0.8)

    # Rn under Cb, nbias end on the left
    rn_y = 3.0
    nbias_x = snap(vdd_x + 1.8)
    rn_ends = turned(layout, cell, device(layout, "rppd", w=f"{resistor_width}u", l=f"{rn_length}u"),
                     nbias_x + rn_length + 0.28, rn_y)
    near, far = rn_ends[0], rn_ends[-1]
    assert abs(near.center().x - nbias_x) < 0.01
    via(cell, far.center().x, far.center().y, "Metal1", "Metal2")
    rect(cell, "Metal2", far.center().x - 0.25, BUS[0], far.center().x + 0.25, far.top + 0.1)

    # nbias pin and the link up to Cb's top plate
    nbias_y = snap(cb_y - PLATE_MARGIN - 2.8)
    assert nbias_y > near.top + 1.0, "Rn does not fit under Cb"
    landed(cell, nbias_x, near.center().y, "Metal1", "Metal3")
    nbias_port = rect(cell, "Metal3", nbias_x - 0.7, 0, nbias_x + 0.7, nbias_y + 0.4)
    via(cell, nbias_x, nbias_y, "Metal3", "TopMetal1", 2, 2)
    rect(cell, "TopMetal1", nbias_x - 0.82, nbias_y, nbias_x + 0.82, cb_y + 1.0)

    plate = db.DBox(-cb_side / 2, cb_y, cb_side / 2, cb_y + cb_side)
    ports = {"iref": [("Metal3", iref_port)], "nbias": [("Metal3", nbias_port)], "vdd": [("Metal4", vdd_port)],
             "nbias_plate": [("TopMetal1", plate)], "vss": [("Metal3", rail), ("Metal2", rail)]}
    for net, pieces in half_ports.items():
        ports[f"{net}_p"] = pieces
        ports[f"{net}_n"] = [(metal, MIRROR * box) for metal, box in pieces]

    box = cell.dbbox()
    assert box.bottom >= -0.01 and box.top <= height + 0.01
    assert abs(box.left - edge) < 0.01 and abs(box.right + edge) < 0.01
    return cell, ports


GATE_NETS = {"main": "vdd", "load": "gate_load", "dump": "gate_dump"}
DRAIN_NETS = {"main": "ld", "load": "ld", "dump": "vdd"}

# gate tracks above the row, from the active edge upwards
TRACKS = ["gate_load", "gate_dump", "vdd"]
TRACK_PITCH = 0.9
TRACK_HEIGHT = 0.5

CASCODE_WIDTH = 8.0
TIE_Y = 0.6
ROW_Y = TIE_Y + TIE_HEIGHT + 1.0
ACTIVE_TOP = ROW_Y + CASCODE_WIDTH
BAND = snap(CASCODE_WIDTH / 3)
LD_BOTTOM = ACTIVE_TOP + 3.0
LD_TOP = LD_BOTTOM + 3.0
CAP_Y = 3.0

# row and bands of a half, measured from the centre line
ROW_X = 0.3
X_GAP = 0.4
# ld_p and ld_n stay 2 um apart on TopMetal1, whose space is 1.64 um
LD_GAP = 1.0


def half_pattern(main=3, steer=7):
    """Finger kinds of one half from the centre line outwards."""
    fingers = main + 2 * steer
    assert fingers % 2 == 1 and steer % 2 == 1
    pairs = (fingers - 1) // 2
    dump_pairs = (steer - 1) // 2

    # from the outer end inwards, the lone dump finger on the end drain and then drain-sharing pairs
    units = ["ld"] * pairs
    for index in spread(dump_pairs, pairs):
        units[index] = "dump"
    kinds = ["dump"] + [unit for unit in units for _ in range(2)]

    slots = [index for index, kind in enumerate(kinds) if kind == "ld"]
    chosen = set(spread(main, len(slots)))
    for count, index in enumerate(slots):
        kinds[index] = "main" if count in chosen else "load"
    pattern = kinds[::-1]

    assert pattern.count("main") == main
    assert pattern.count("load") == steer and pattern.count("dump") == steer
    for column in range(1, fingers - 1, 2):
        assert DRAIN_NETS[pattern[column - 1]] == DRAIN_NETS[pattern[column]]
    return pattern


def column_net(pattern, column):
    """Sources on the even columns, so the centre column is node x."""
    if column % 2 == 0:
        return "x"
    return DRAIN_NETS[pattern[column - 1]]


def track_y(net):
    return ACTIVE_TOP + 0.7 + TRACK_PITCH * TRACKS.index(net)


def draw_cascode_half(layout, main=3, steer=7):
    cell = layout.create_cell("e5_cascode_half")
    pattern = half_pattern(main, steer)
    fingers = len(pattern)
    row_right = ROW_X + row_span(fingers)

    # fingers between dummies, the ptap below comes from the parent
    gates, columns = row(cell, ROW_X, ROW_Y, CASCODE_WIDTH, fingers, TIE_Y + 0.97, ACTIVE_TOP + 0.2)
    rows = via_rows(BAND - 0.6)
    centres = {"x": ROW_Y + BAND / 2, "vdd": ROW_Y + 1.5 * BAND, "ld": ROW_Y + 2.5 * BAND}
    tops = {"x": "Metal2", "vdd": "Metal4", "ld": "Metal3"}
    for index, x in enumerate(columns):
        net = column_net(pattern, index)
        lift(cell, x, centres[net], "Metal1", tops[net], rows, patch=0.3)

    # node x on a Metal2 plate and a Metal3 band along the bottom edge
    rect(cell, "Metal2", X_GAP, 0, row_right, ROW_Y + BAND - 0.3)
    x_band = rect(cell, "Metal3", X_GAP, 0, row_right, 3.2)
    via(cell, snap((X_GAP + row_right) / 2), 1.6, "Metal2", "Metal3",
        int((row_right - X_GAP - 1.0) / 0.48), via_rows(2.6))

    # vdd drains on Metal4, running over the centre line into the other half
    rect(cell, "Metal4", -0.1, ROW_Y + BAND + 0.3, row_right, LD_BOTTOM - 0.5)

    # ld plate up to the top band, doubled on TopMetal1
    rect(cell, "Metal3", LD_GAP, ROW_Y + 2 * BAND + 0.3, row_right, LD_TOP)
    ld_top_metal = rect(cell, "TopMetal1", LD_GAP, LD_BOTTOM, row_right, LD_TOP)
    stacks = max(1, int((row_right - LD_GAP - 2.0) / 3.0) + 1)
    step = (row_right - LD_GAP - 2.0) / max(1, stacks - 1)
    for index in range(stacks):
        via(cell, snap(LD_GAP + 1.0 + step * index), (LD_BOTTOM + LD_TOP) / 2, "Metal3", "TopMetal1", 2, 2)

    # one poly bar per run of equal gate nets, each net on its own Metal2 track
    for net, start, end in gate_runs(pattern, GATE_NETS):
        run = gates[start:end]
        gate_bar(cell, run, ACTIVE_TOP, up=True)
        y = track_y(net)
        rect(cell, "Metal1", run[0] - 0.13, ACTIVE_TOP + 0.225, run[-1] + 0.13, y + 0.25)
        centre = (run[0] + run[-1]) / 2
        rect(cell, "Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)

    # tracks overlap their mirror image on the centre line
    for net in TRACKS:
        y = track_y(net)
        rect(cell, "Metal2", -0.1, y - TRACK_HEIGHT / 2, row_right, y + TRACK_HEIGHT / 2)

    ports = {
        "x": [("Metal3", x_band), ("Metal2", x_band)],
        "ld": [("Metal3", db.DBox(LD_GAP, LD_BOTTOM, row_right, LD_TOP)), ("TopMetal1", ld_top_metal)],
    }
    return cell, ports, row_right


def draw_cascode(layout, bypass_side=36.5):
    cell = layout.create_cell("e5_cascode")
    half, half_ports, row_right = draw_cascode_half(layout)
    mirror = db.DCplxTrans(1.0, 180, True, db.DVector(0, 0))
    put(cell, half, 0, 0)
    cell.insert(db.DCellInstArray(half.cell_index(), mirror))

    # right of the p half: inverters, vdd spine, gate_dump cap
    inverter_x = row_right + 1.8
    second_x = inverter_x + 2.0
    spine_left = inverter_x - 0.2
    spine_right = inverter_x + 4.8
    dump_link_x = inverter_x + 5.8
    plate = bypass_side + 2 * PLATE_MARGIN
    dump_cap_x = dump_link_x + 1.0
    right = dump_cap_x + plate

    # left of the n half: gate_load cap
    # the link is kept 2 um out from the row so that its TopMetal1 clears the ld_n band
    load_link_x = -(row_right + 2.0)
    load_cap_x = load_link_x - 1.0 - plate
    left = load_cap_x
    height = max(LD_TOP, CAP_Y + plate)

    # ptap along the whole bottom edge
    ties = tie(cell, left + 0.3, right - 0.3, TIE_Y)

    # gate tracks out to the driver, the spine and the caps
    track_right = {"gate_load": second_x + 1.3, "gate_dump": dump_link_x + 0.4, "vdd": inverter_x + 0.6}
    for net in TRACKS:
        y = track_y(net)
        rect(cell, "Metal2", row_right - 0.5, y - TRACK_HEIGHT / 2, track_right[net], y + TRACK_HEIGHT / 2)
    y = track_y("gate_load")
    rect(cell, "Metal2", load_link_x - 0.4, y - TRACK_HEIGHT / 2, -row_right + 0.5, y + TRACK_HEIGHT / 2)

    # mode driver, two inverters in series
    mode_pad = draw_mode_driver(cell, inverter_x, second_x, ROW_Y, ties.top, height,
                                track_y("gate_dump"), track_y("gate_load"))

    # vdd spine on Metal4 from the drain plate to the top edge
    rect(cell, "Metal4", row_right - 0.5, ROW_Y + BAND + 0.3, spine_left, LD_BOTTOM - 0.5)
    spine = rect(cell, "Metal4", spine_left, ROW_Y + BAND + 0.3, spine_right, height)
    lift(cell, inverter_x + 0.4, track_y("vdd"), "Metal2", "Metal4")

    # vss rail over the ptap, right of x_p
    rail = db.DBox(row_right + 0.8, 0.2, right, 2.4)
    for name in ("Metal2", "Metal3"):
        rect(cell, name, rail.left, rail.bottom, rail.right, rail.top)
    via(cell, snap((rail.left + spine.right) / 2), TIE_Y + 0.5, "Metal1", "Metal3",
        int((spine.right - rail.left - 0.6) / 0.41), 2)

    # bypass caps, top plates linked from their tracks on TopMetal1, bottom plates down to the ptap
    for net, plate_x, link_x, inner in (("gate_dump", dump_cap_x, dump_link_x, dump_cap_x + PLATE_MARGIN + 1.0),
                                         ("gate_load", load_cap_x, load_link_x, load_cap_x + plate - PLATE_MARGIN - 1.0)):
        put(cell, device(layout, "cmim", w=f"{bypass_side}u", l=f"{bypass_side}u"),
            plate_x + PLATE_MARGIN, CAP_Y + PLATE_MARGIN)
        y = track_y(net)
        lift(cell, link_x, y, "Metal2", "TopMetal1", patch=0.7)
        rect(cell, "TopMetal1", link_x, y - 0.82, inner, y + 0.82)
        rect(cell, "TopMetal1", link_x - 0.82, y - 0.82, link_x + 0.82, y + 0.82)
        rect(cell, "Metal5", plate_x + 1.0, 0.4, plate_x + plate - 1.0, CAP_Y + 1.0)
        via(cell, snap(plate_x + plate / 2), TIE_Y + 0.5, "Metal1", "Metal5", int((plate - 3.0) / 0.41), 2)

    ports = {}
    for suffix, trans in (("p", db.DCplxTrans()), ("n", mirror)):
        for net, pieces in half_ports.items():
            ports[f"{net}_{suffix}"] = [(metal, trans * box) for metal, box in pieces]
    ports["mode"] = [("Metal3", mode_pad)]
    ports["vdd"] = [("Metal4", db.DBox(spine.left, height - 3.0, spine.right, height))]
    ports["vss"] = [("Metal3", rail), ("Metal2", rail)]

    box = cell.dbbox()
    assert box.bottom >= -0.01 and box.top <= height + 0.01
    assert box.left >= left - 0.01 and box.right <= right + 0.01
    return cell, ports


# plate sizes of the decoupling bank and the damping network, the same areas as spice/ebenor5/ebenor5_decap.spice
# and ebenor5_damping.spice; LVS compares the plate areas and the resistor's w and l, so change both files together
DECAP_PLATE = (75.0, 48.0)
DAMPING_PLATE = (48.0, 69.35)
DAMPING_RESISTOR = (20.0, 1.0)
PLATE_GAP = 2.4
BAR = 3.0


def draw_bank(layout):
    """Decoupling plates in a lower row and the damping network above them, both centred on x = 0.

    Returns the cell and its ports: vdd on the TopMetal2 bars over the top plates, vss on the decap's bottom
    plates (Metal5) and the centre of the lower bar, where the core's vdd trunk meets it.
    """
    cell = layout.create_cell("e5_bank")
    decap, decap_plates = draw_decap(layout, "e5_decap", [DECAP_PLATE] * 2, PLATE_GAP)
    decap_x = -decap.dbbox().center().x
    cell.insert(db.DCellInstArray(decap.cell_index(), db.DCplxTrans(db.DVector(decap_x, 0))))
    decap_plates = [plate.moved(decap_x, 0) for plate in decap_plates]

    # damping row over the decap, shifted so that its resistor's vss end lands on the right decap plate
    pitch = DAMPING_PLATE[0] + 2 * PLATE_MARGIN + PLATE_GAP
    damping, damping_plates, damping_vss = draw_damping(layout, [0, pitch, 2 * pitch], DAMPING_PLATE,
                                                        DAMPING_RESISTOR, "e5_damping")
    damping_x = round(decap_plates[-1].right - 1.0 - damping_vss.right, 2)
    damping_y = decap.dbbox().top + PLATE_GAP
    damping_trans = db.DCplxTrans(db.DVector(damping_x, damping_y))
    cell.insert(db.DCellInstArray(damping.cell_index(), damping_trans))
    damping_plates = [damping_trans * plate for plate in damping_plates]
    tab = damping_trans * damping_vss

    # resistor's vss end down onto the right decap plate's bottom plate
    bank = decap_plates[-1]
    assert bank.left < tab.left and tab.right < bank.right, "the damping resistor is off the decap plate"
    rect(cell, "Metal5", tab.left, bank.top + PLATE_MARGIN - 0.3, tab.right, tab.bottom)

    # top plates onto TopMetal2 bars, joined by a spine on the centre line
    bars = []
    for plates in (decap_plates, damping_plates):
        y = round(plates[0].center().y, 2)
        bars.append(rect(cell, "TopMetal2", plates[0].left + 1.0, y - BAR / 2, plates[-1].right - 1.0, y + BAR / 2))
        for plate in plates:
            for index in range(int((plate.width() - 4.0) / 4.0) + 1):
                via(cell, round(plate.left + 2.0 + 4.0 * index, 2), y, "TopMetal1", "TopMetal2")
    spine = rect(cell, "TopMetal2", -BAR / 2, bars[0].bottom, BAR / 2, bars[1].top)

    ports = {
        "vdd": [("TopMetal2", spine)],
        "vss": [("Metal5", decap_plates[0].enlarged(PLATE_MARGIN, PLATE_MARGIN)),
                ("Metal5", decap_plates[-1].enlarged(PLATE_MARGIN, PLATE_MARGIN))],
    }
    return cell, ports


# space between the two load halves, and the layers that pass between them
LOAD_GAP = 4.0
STRIP = 2.0


def box_of(ports, net, metal):
    return next(box for name, box in ports[net] if name == metal)


def moved(ports, trans):
    """A block's port boxes in the top cell's coordinates, as {net: [(metal, box)]}."""
    return {net: [(metal, trans * box) for metal, box in pieces] for net, pieces in ports.items()}


def draw_top(layout):
    top = layout.create_cell("ebenor5_lna")
    source, source_ports = draw_input(layout)
    cascode, cascode_ports = draw_cascode(layout)
    load, load_ports = draw_load(layout, "e5_load_follower", tank_side=6.3, load_width=4.0, load_length=5.0,
                                 follower_fingers=4, follower_width=20.0, sink_fingers=24, sink_width=4.8,
                                 output_side=36.5)
    bank, bank_ports = draw_bank(layout)
    enable, enable_ports = draw_enable(layout, "e5_enable")

    # input block at the origin, its halves mirrored about x = 0
    put(top, source, 0, 0)
    inputs = source_ports
    input_box = source.dbbox()

    # cascode row above, turned so that its p half is on the left as well
    bridge_bottom = input_box.top + 0.5
    bridge_top = bridge_bottom + 3.0
    cascode_y = bridge_top + 0.5
    cascode_trans = db.DCplxTrans(1.0, 180, True, db.DVector(0, cascode_y))
    top.insert(db.DCellInstArray(cascode.cell_index(), cascode_trans))
    cascodes = moved(cascode_ports, cascode_trans)
    cascode_box = cascode.dbbox().transformed(cascode_trans)

    # load halves above, ld spines facing each other across the centre
    load_y = cascode_box.top + 3.0
    load_trans = {"p": db.DCplxTrans(1.0, 180, True, db.DVector(-LOAD_GAP / 2, load_y)),
                  "n": db.DCplxTrans(db.DVector(LOAD_GAP / 2, load_y))}
    loads = {}
    for half, trans in load_trans.items():
        top.insert(db.DCellInstArray(load.cell_index(), trans))
        loads[half] = moved(load_ports, trans)
    load_top = max(load.dbbox().transformed(trans).top for trans in load_trans.values())

    # decoupling and damping bank on top
    bank_y = snap(load_top + 3.0)
    put(top, bank, 0, bank_y)
    banks = moved(bank_ports, db.DCplxTrans(db.DVector(0, bank_y)))

    # node x, bridged from each input band over the input's vss rail into the cascode band
    for half in ("p", "n"):
        lower = box_of(inputs, f"x_{half}", "Metal3")
        upper = box_of(cascodes, f"x_{half}", "Metal3")
        near = upper.right if half == "p" else upper.left
        for name in ("Metal2", "Metal3"):
            rect(top, name, lower.left, lower.bottom, lower.right, bridge_top)
            rect(top, name, min(lower.left, near), bridge_bottom, max(lower.right, near), bridge_top)
            rect(top, name, upper.left, bridge_bottom, upper.right, upper.top)
        span = db.DBox(min(lower.left, near), bridge_bottom, max(lower.right, near), bridge_top)
        via_field(top, span, "Metal2", "Metal3")

    # ld straight up from each cascode band into its load's spine on TopMetal1
    for half in ("p", "n"):
        band = box_of(cascodes, f"ld_{half}", "TopMetal1")
        spine = box_of(loads[half], "ld", "TopMetal1")
        rect(top, "TopMetal1", spine.left, band.bottom, spine.right, spine.top)

    # vss: an outer strip on each side from the bottom of the core to the decap plates
    bank_vss = sorted((box for _, box in banks["vss"]), key=lambda box: box.left)
    enable_y = snap(-enable.dbbox().top - 1.5)
    outer = max(-input_box.left, max(-box.left for box in bank_vss), max(box.right for box in bank_vss),
                max(load.dbbox().transformed(trans).right for trans in load_trans.values()))
    strips = {}
    for side, sign in (("p", -1), ("n", 1)):
        x = sign * (outer + 1.5 + STRIP / 2)
        strip = rect(top, "Metal3", x - STRIP / 2, enable_y, x + STRIP / 2, bank_y + 8.0)
        strips[side] = strip
        plate = bank_vss[0] if sign < 0 else bank_vss[-1]
        edge = plate.left if sign < 0 else plate.right
        inner = edge - sign * 2.0
        rect(top, "Metal5", min(x, inner) - 1.0, bank_y + 3.0, max(x, inner) + 1.0, bank_y + 7.0)
        via(top, x, bank_y + 5.0, "Metal3", "Metal5", 2, 4)

    # load rails onto a Metal4 bar under the loads, out to both strips
    bar_bottom = cascode_box.top + 0.8
    bar_top = load_y - 0.6
    rect(top, "Metal4", strips["p"].left, bar_bottom, strips["n"].right, bar_top)
    for side, strip in strips.items():
        via(top, strip.center().x, (bar_bottom + bar_top) / 2, "Metal3", "Metal4", 2, 1)
        rail = box_of(loads[side], "vss", "Metal3")
        rect(top, "Metal4", rail.left + 0.5, bar_bottom, rail.right - 0.5, rail.top)
        via(top, rail.center().x, rail.center().y, "Metal3", "Metal4", int((rail.width() - 1.6) / 0.48), 2)

    # cascode: its rail onto the p strip, the n bypass cap's stack onto the n strip
    rail = box_of(cascodes, "vss", "Metal3")
    rect(top, "Metal3", strips["p"].left, rail.bottom, rail.right, rail.top)
    rect(top, "Metal3", cascode_box.right - 4.0, rail.bottom + 0.4, strips["n"].right, rail.top - 0.8)

    # input's rail up to the cascode's on Metal4, over the x bridges
    lower = box_of(inputs, "vss", "Metal3")
    link = db.DBox(max(lower.left, rail.left) + 0.5, lower.bottom + 0.5, min(lower.left, rail.left) + 4.5, rail.top)
    link = db.DBox(max(lower.left, rail.left) + 0.5, lower.bottom + 0.5, max(lower.left, rail.left) + 4.5, rail.top)
    rect(top, "Metal4", link.left, link.bottom, link.right, link.top)
    via(top, link.center().x, lower.center().y, "Metal3", "Metal4", 4, 2)
    via(top, link.center().x, rail.center().y, "Metal3", "Metal4", 4, 2)

    # nbias from Cb's top plate up the centre line: TopMetal1 through the input, Metal5 between the ld bands
    plate = box_of(inputs, "nbias_plate", "TopMetal1")
    turn = (bridge_bottom + bridge_top) / 2
    rect(top, "TopMetal1", -0.82, plate.top - 1.0, 0.82, turn + 0.82)
    via(top, 0, turn, "Metal5", "TopMetal1", 2, 2)
    branch = load_y + 4.0
    rect(top, "Metal5", -0.5, turn - 0.5, 0.5, branch + 0.5)
    via(top, 0, branch, "Metal4", "Metal5", 2, 1)
    pins = [box_of(loads[half], "nbias", "Metal3") for half in ("p", "n")]
    rect(top, "Metal4", pins[0].left, branch - 0.5, pins[1].right, branch + 0.5)
    for pin in pins:
        via(top, pin.center().x, branch, "Metal3", "Metal4", 1, 2)

    # power-down switch under the input block, its drains under the iref pin
    enable_box = enable.dbbox()
    iref = box_of(inputs, "iref", "Metal3")
    drains = box_of(enable_ports, "iref", "Metal2")
    enable_x = snap(iref.center().x - drains.center().x)
    enable_trans = db.DCplxTrans(db.DVector(enable_x, enable_y))
    top.insert(db.DCellInstArray(enable.cell_index(), enable_trans))
    enables = moved(enable_ports, enable_trans)
    drains = box_of(enables, "iref", "Metal2")
    via(top, drains.center().x, drains.center().y, "Metal2", "Metal3", 1, 2)
    rect(top, "Metal3", iref.left, drains.center().y - 0.5, iref.right, iref.top)

    # switch's vss rail out to the p strip
    rail = box_of(enables, "vss", "Metal3")
    rect(top, "Metal3", strips["p"].left, rail.bottom, rail.right, rail.top)

    # vdd trunk on TopMetal2 down the centre line, from the bank to the switch
    spine = box_of(banks, "vdd", "TopMetal2")
    switch_vdd = box_of(enables, "vdd", "Metal4")
    trunk = rect(top, "TopMetal2", -1.0, switch_vdd.center().y - 1.0, 1.0, spine.top)
    taps = [("Metal4", box_of(cascodes, "vdd", "Metal4").center()), ("Metal4", switch_vdd.center()),
            ("Metal4", box_of(inputs, "vdd", "Metal4").center())]
    taps += [("Metal5", box_of(loads[half], "vdd", "Metal5").center()) for half in ("p", "n")]
    for metal, point in taps:
        x, y = snap(point.x), snap(point.y)
        via(top, x, y, metal, "TopMetal2", 1, 1)
        rect(top, "TopMetal2", min(x, trunk.left) - 1.0, y - 1.0, max(x, trunk.right) + 1.0, y + 1.0)

    # port labels
    pins = {
        "rfin_p": ("TopMetal1", box_of(inputs, "rfin_p", "TopMetal1")),
        "rfin_n": ("TopMetal1", box_of(inputs, "rfin_n", "TopMetal1")),
        "src_p": ("Metal3", box_of(inputs, "src_p", "Metal3")),
        "src_n": ("Metal3", box_of(inputs, "src_n", "Metal3")),
        "ld_p": ("TopMetal1", box_of(loads["p"], "ld", "TopMetal1")),
        "ld_n": ("TopMetal1", box_of(loads["n"], "ld", "TopMetal1")),
        "rfout_p": ("TopMetal1", box_of(loads["p"], "rfout", "TopMetal1")),
        "rfout_n": ("TopMetal1", box_of(loads["n"], "rfout", "TopMetal1")),
        "mode": ("Metal3", box_of(cascodes, "mode", "Metal3")),
        "en": ("Metal4", box_of(enables, "en", "Metal4")),
        "iref": ("Metal3", iref),
        "vdd": ("TopMetal2", trunk),
        "vss": ("Metal3", strips["p"]),
    }
    return labelled_at_origin(top, pins)


# space between the core and each pad cell, and the width of the vdd band under the core
PAD_GAP = 3.0
SUPPLY_WIDTH = 4.0


def draw_ip(layout, core):
    """The joined top ebenor5_ip: the core, an rf_esd beside each rfin strip, the rfin wires and the pad supplies.

    The n side's pad cell is the p side's turned over, so the two rfin wires are mirror images. Each pad's vss
    rail runs straight across onto the core's outer vss strip on Metal3, and both pads' vdd columns rise to a
    TopMetal2 band under the core, which meets the core's vdd trunk where a column from below reaches it lowest.
    """
    import pads

    top = layout.create_cell("ebenor5_ip")
    put(top, core, 0, 0)
    pins = pads.pins(core)
    core_box = core.dbbox()
    esd, esd_ports = pads.draw_rf_esd(layout)
    extent = esd.dbbox()

    # a pad cell beside each rfin strip, the two placed alike about the core's centre line
    centre = (pins["rfin_p"][2].left + pins["rfin_n"][2].right) / 2
    reach = max(centre - core_box.left, core_box.right - centre) + PAD_GAP + extent.right
    bars = {}
    esd_pins = {}
    for net, sign in (("rfin_p", -1), ("rfin_n", 1)):
        metal, _, rfin = pins[net]
        assert metal == "TopMetal1", f"the core's {net} is no longer on TopMetal1"
        y = round(rfin.bottom - extent.bottom, 2)
        if sign < 0:
            trans = db.DCplxTrans(db.DVector(round(centre - reach, 2), y))
        else:
            trans = db.DCplxTrans(1.0, 180, True, db.DVector(round(centre + reach, 2), y))
        top.insert(db.DCellInstArray(esd.cell_index(), trans))
        esd_pins[net] = placed_ports(esd_ports, trans)
        bar = esd_pins[net]["pad"]["TopMetal1"]
        assert rfin.bottom + 1.0 <= bar.bottom and bar.top <= rfin.top - 1.0, f"the pad bar misses the core's {net} strip"
        if sign < 0:
            rect(top, "TopMetal1", bar.right - 1.0, bar.bottom, rfin.left + min(1.0, rfin.width()), bar.top)
        else:
            rect(top, "TopMetal1", rfin.right - min(1.0, rfin.width()), bar.bottom, bar.left + 1.0, bar.top)
        bars[net] = bar

    # vss: each pad's bottom rail across onto the core's outer strip
    _, point, _ = pins["vss"]
    vss = pads.traced(core, "Metal3", point)["Metal3"]
    for net, sign in (("rfin_p", -1), ("rfin_n", 1)):
        rail = esd_pins[net]["vss"]["Metal3"]
        edge = core_box.left if sign < 0 else core_box.right
        reach = db.DBox(min(rail.center().x, edge), rail.bottom, max(rail.center().x, edge), rail.top)
        landing = db.Region(db.DBox(edge - 1.0, rail.bottom, edge + 1.0, rail.top).to_itype(layout.dbu))
        assert not (landing & vss).is_empty(), "the core's vss strip no longer runs beside the pad's rail"
        rect(top, "Metal3", reach.left - 1.0, reach.bottom, reach.right + 1.0, reach.top)

    # vdd: both pad columns down to a TopMetal2 band under the core, and up onto the trunk
    band_top = core_box.bottom - 2.0
    band_bottom = band_top - SUPPLY_WIDTH
    metal, point, _ = pins["vdd"]
    x, hit = pads.reach_from_below(core, pads.traced(core, metal, point), "TopMetal2", SUPPLY_WIDTH, core_box.center().x)
    rect(top, "TopMetal2", x, band_bottom, x + SUPPLY_WIDTH, hit + 1.0)
    lefts = []
    for net in ("rfin_p", "rfin_n"):
        column = esd_pins[net]["vdd"]["Metal3"]
        stack = lift(top, column.center().x, column.bottom + 2.0, "Metal3", "TopMetal2", 2, patch=1.0)
        rect(top, "TopMetal2", column.left, band_bottom, column.right, stack.top + 0.5)
        lefts.append(column.left)
    rect(top, "TopMetal2", min(lefts), band_bottom, max(esd_pins["rfin_n"]["vdd"]["Metal3"].right, x + SUPPLY_WIDTH), band_top)

    # ports as the core's, with rfin_p and rfin_n on the pad bars; the kit's LVS deck reads purpose 25
    for net, (metal, point, _) in pins.items():
        if net not in bars:
            label(top, metal, point.x, point.y, net, pads.LABEL_PURPOSE)
    for net, bar in bars.items():
        label(top, "TopMetal1", bar.center().x, bar.center().y, net, pads.LABEL_PURPOSE)

    corner = top.dbbox().p1
    top.transform(db.DTrans(db.DVector(-corner.x, -corner.y)))
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/ebenor5_lna.gds")
    parser.add_argument("--ip-out", help="also write the joined top ebenor5_ip (core, two rf_esd and their wires) here")
    arguments = parser.parse_args()
    layout = new_layout()
    top = draw_top(layout)
    write_tree(layout, top, arguments.out)
    if arguments.ip_out:
        write_tree(layout, draw_ip(layout, top), arguments.ip_out)


if __name__ == "__main__":
    main()
