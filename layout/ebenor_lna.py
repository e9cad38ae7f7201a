"""Layout of the Ebenor LNA core on SG13G2, drawn with klayout.db and the kit's PCells."""

import argparse

import klayout.db as db

from drawing import (
    DUMMY_GAP,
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
    stub,
    tie,
    via,
    via_field,
    via_rows,
    write,
    write_tree,
)


def draw_input(layout, fingers=80, finger_width=4.0, cin_side=63.2, bias_fingers=2,
               rb_length=57.7, rn_length=9.6, resistor_width=0.5, cb_side=36.5):
    cell = layout.create_cell("lna_input")
    half = fingers // 2
    w = finger_width
    single = active_width(1)

    # Cin with the rfin strip along the left edge
    cin_x, cin_y = 3.6, 0.6
    put(cell, device(layout, "cmim", w=f"{cin_side}u", l=f"{cin_side}u"), cin_x, cin_y)
    plate_right = cin_x + cin_side + 0.6
    height = cin_side + 1.2
    rfin_metal5 = rect(cell, "Metal5", 0, 0, cin_x - 0.5, height)
    rfin_top = rect(cell, "TopMetal1", 0, 0, 2.0, height)
    for index in range(int((height - 2.0) / 4.0) + 1):
        via(cell, 1.0, 1.0 + 4.0 * index, "Metal5", "TopMetal1", 1, 1)

    # vertical levels, x band at the top edge
    row_y = height - 3.5 - 1.3 - w
    top_tie = row_y + w + 1.3
    bottom_tie = row_y - 1.3 - TIE_HEIGHT
    # the collector stays 0.6 below the g band, because wide Metal2 needs that space (M2.f)
    collector_top = row_y - 1.6
    collector_bottom = collector_top - 4.0

    # horizontal plan
    rb_x = plate_right + 0.8
    left = plate_right + 3.6
    g_x = left - 1.0
    bias_x = left + row_span(half) + DUMMY_GAP
    middle_x = bias_x + active_width(bias_fingers) + DUMMY_GAP
    replica_x = middle_x + single + DUMMY_GAP
    right_row_x = replica_x + single + DUMMY_GAP
    right = right_row_x + row_span(half)
    width = right + 2.8

    # ptap rows, joined on the right by the vss bar
    bottom = tie(cell, left - 1.5, width, bottom_tie)
    top = tie(cell, left, width, top_tie)
    rail = db.DBox(right + 0.8, bottom_tie, width, top_tie + TIE_HEIGHT)
    for name in ("Metal1", "Metal2", "Metal3"):
        rect(cell, name, rail.left, rail.bottom + 0.03, rail.right, rail.top - 0.03)
    via_field(cell, rail, "Metal1", "Metal3", 0.2)

    # M1 halves with the bias pair between them
    halves = [row(cell, x, row_y, w, half, bottom.top, top.bottom) for x in (left, right_row_x)]
    bias_gates, bias_columns = finger_row(cell, bias_x, row_y, w, bias_fingers)
    dummy(cell, middle_x, row_y, w, bottom.top, top.bottom)
    replica_gates, replica_columns = finger_row(cell, replica_x, row_y, w, 1)

    # gate straps at both ends, joined over the end dummies and along the bottom
    for gates, _ in halves:
        gate_strap(cell, gates, row_y, False, left)
    gate_strap(cell, halves[0][0], row_y + w, True, left)
    gate_strap(cell, halves[1][0], row_y + w, True, halves[1][0][0] - 0.13)
    rect(cell, "Metal2", halves[1][0][-1], row_y - 0.95, right, row_y - 0.35)
    rect(cell, "Metal2", halves[1][0][-1], row_y + w + 0.35, right, row_y + w + 0.95)
    rect(cell, "Metal2", g_x - 0.35, row_y - 0.95, left + single, row_y + w + 0.95)
    rect(cell, "Metal2", right - single, row_y - 0.95, right, row_y + w + 0.95)

    # src and x straps over each half
    x_band = db.DBox(left, top_tie, right, height)
    for _, columns in halves:
        for x in columns[0::2]:
            via(cell, x, row_y + 1.0, "Metal1", "Metal3", 1, 3)
        for x in columns[1::2]:
            via(cell, x, row_y + w - 1.0, "Metal1", "Metal3", 1, 3)
        rect(cell, "Metal2", columns[0] - 0.1, row_y + 0.3, columns[-1] + 0.1, row_y + 1.7)
        rect(cell, "Metal2", columns[1] - 0.1, row_y + w - 1.7, columns[-2] + 0.1, row_y + w - 0.3)
        rect(cell, "Metal3", columns[0] - 0.1, collector_top - 0.1, columns[-1] + 0.1, row_y + 1.7)
        rect(cell, "Metal3", columns[0] - 0.1, row_y + w - 1.7, columns[-1] + 0.1, height)

    # x band on Metal2 and Metal3
    for name in ("Metal2", "Metal3"):
        rect(cell, name, x_band.left, x_band.bottom, x_band.right, x_band.top)
    via_field(cell, x_band, "Metal2", "Metal3")

    # src collector under the row and the stripe down to the bottom edge
    cb_x = plate_right + 1.2
    stripe_left = cb_x + cb_side + 0.6 + 0.3
    collector = db.DBox(left + 0.5, collector_bottom, right, collector_top)
    stripe = db.DBox(stripe_left, 0, right, collector_bottom)
    for box in (collector, stripe):
        for name in ("Metal2", "Metal3"):
            rect(cell, name, box.left, box.bottom, box.right, box.top)
        via_field(cell, box, "Metal2", "Metal3")

    # MB with its gate on top (iref) and sources down to the ptap
    gate_bar(cell, bias_gates, row_y + w, True)
    rect(cell, "Metal1", bias_gates[0] - 0.13, row_y + w + 0.225, bias_gates[-1] + 0.13, row_y + w + 0.95)
    via(cell, bias_columns[1], row_y + w + 0.65, "Metal1", "Metal2")
    for x in bias_columns[0::2]:
        rect(cell, "Metal1", x - 0.08, bottom.top - 0.05, x + 0.08, row_y)
    for x in bias_columns[1::2]:
        via(cell, x, row_y + 1.0, "Metal1", "Metal2", 1, 3)

    # MR with iref on the left column and its gate on top (vdd)
    via(cell, replica_columns[0], row_y + w - 1.0, "Metal1", "Metal2", 1, 3)
    via(cell, replica_columns[1], row_y + 1.0, "Metal1", "Metal2", 1, 3)
    rect(cell, "Metal2", bias_columns[1] - 0.1, row_y + 0.6, replica_columns[1] + 0.1, row_y + 1.4)
    gate_bar(cell, replica_gates, row_y + w, True)
    vdd_x = replica_x + 0.95
    rect(cell, "Metal1", replica_gates[0] - 0.13, row_y + w + 0.225, vdd_x + 0.25, row_y + w + 0.95)
    landed(cell, vdd_x, row_y + w + 0.65, "Metal1", "Metal4")

    # iref from MB's gate to MR's drain, then down on Metal4
    iref_x = middle_x + 0.38
    rect(cell, "Metal2", bias_columns[1] - 0.16, row_y + w + 0.45, replica_columns[0] + 0.1, row_y + w + 0.85)
    rect(cell, "Metal2", replica_columns[0] - 0.1, row_y + w - 1.6, replica_columns[0] + 0.1, row_y + w + 0.85)
    landed(cell, iref_x, row_y + w + 0.65, "Metal2", "Metal4")
    rect(cell, "Metal4", iref_x - 0.3, 0.5, iref_x + 0.3, row_y + w + 0.85)
    rect(cell, "Metal4", vdd_x - 0.3, 0, vdd_x + 0.3, row_y + w + 0.85)
    vdd_port = rect(cell, "Metal4", vdd_x - 1.0, 0, vdd_x + 1.0, 2.5)

    # Rb from g at the row's left end down to iref at the bottom edge
    rb_y = row_y + 2.9 - rb_length
    assert rb_y > 0.5, "Rb does not fit beside Cin"
    rb_ends = placed(layout, cell, device(layout, "rppd", w=f"{resistor_width}u", l=f"{rb_length}u"), rb_x, rb_y)
    low, high = rb_ends[0], rb_ends[-1]
    rect(cell, "Metal1", high.left, high.bottom, g_x + 0.3, high.top)
    via(cell, g_x, high.center().y, "Metal1", "Metal2")
    landed(cell, low.center().x, low.center().y, "Metal1", "Metal3")
    iref_port = rect(cell, "Metal3", rb_x - 0.2, 0, rb_x + 2.8, 2.5)
    via(cell, rb_x + 1.8, 1.25, "Metal3", "Metal4", 2, 2)
    rect(cell, "Metal4", rb_x - 0.2, 0.5, iref_x + 0.3, 2.0)

    # Cin's top plate down to the g bar
    rect(cell, "TopMetal1", plate_right - 1.0, row_y + 0.2, g_x + 0.82, row_y + 2.2)
    via(cell, g_x, row_y + 1.2, "Metal2", "TopMetal1", 2, 2)

    # Cb under the row, bottom plate on the ptap
    cb_y = collector_bottom - 0.3 - 0.6 - cb_side
    put(cell, device(layout, "cmim", w=f"{cb_side}u", l=f"{cb_side}u"), cb_x, cb_y)
    vss_stack = via(cell, g_x, bottom_tie + TIE_HEIGHT / 2, "Metal1", "Metal5", 2, 2)
    rect(cell, "Metal5", vss_stack.left, cb_y + cb_side, vss_stack.right, vss_stack.top)

    # Rn and the nbias link to Cb's top plate
    rn_x = bias_x - 3.0
    rn_ends = placed(layout, cell, device(layout, "rppd", w=f"{resistor_width}u", l=f"{rn_length}u"), rn_x, 1.3)
    low, high = rn_ends[0], rn_ends[-1]
    assert high.top < cb_y - 1.0, "Rn does not fit under Cb"
    landed(cell, low.center().x, low.center().y, "Metal1", "Metal4")
    landed(cell, high.center().x, high.center().y, "Metal1", "Metal3")
    nbias_x = stripe_left - 2.5
    nbias_y = cb_y - 2.5
    via(cell, nbias_x, nbias_y, "Metal3", "TopMetal1", 2, 2)
    rect(cell, "TopMetal1", nbias_x - 0.82, nbias_y, nbias_x + 0.82, cb_y + 1.0)
    rect(cell, "Metal3", high.left - 0.1, min(nbias_y - 0.35, high.bottom - 0.1), nbias_x + 0.35, max(nbias_y + 0.35, high.top + 0.1))
    nbias_port = rect(cell, "Metal3", nbias_x - 1.0, 0, nbias_x + 1.0, nbias_y)

    src_port = db.DBox(stripe.left, 0, stripe.right, 4.0)
    ports = {
        "rfin": [("Metal5", rfin_metal5), ("TopMetal1", rfin_top)],
        "x": [("Metal2", x_band), ("Metal3", x_band)],
        "src": [("Metal2", src_port), ("Metal3", src_port)],
        "iref": [("Metal3", iref_port)],
        "nbias": [("Metal3", db.DBox(nbias_port.left, 0, nbias_port.right, 2.5))],
        "vdd": [("Metal4", vdd_port)],
        "vss": [("Metal2", rail), ("Metal3", rail)],
    }
    box = cell.dbbox()
    assert box.left >= -0.3 and box.bottom >= -0.3 and box.right <= width + 0.05 and box.top <= height + 0.05
    return cell, ports


GATE_NETS = {"main": "vdd", "load": "gate_load", "dump": "gate_dump"}
DRAIN_NETS = {"main": "ld", "load": "ld", "dump": "vdd"}

# gate tracks above the row, from the active edge upwards
TRACKS = ["gate_load", "gate_dump", "vdd"]
TRACK_PITCH = 0.9
TRACK_HEIGHT = 0.5

CAP_Y = 3.0


def finger_pattern(main, steer):
    """Finger kinds from left to right, mirrored about the centre of the row."""
    assert main % 2 == 0 and steer % 4 == 2, "main must be even and steer / 2 odd"
    fingers = main + 2 * steer
    half = fingers // 2
    pairs = (half - 1) // 2
    dump_pairs = (steer // 2 - 1) // 2
    assert dump_pairs <= pairs

    # half row from the outer end inwards, an end finger and then drain-sharing pairs
    units = ["ld"] * pairs
    for index in spread(dump_pairs, pairs):
        units[index] = "dump"
    kinds = ["dump"] + [unit for unit in units for _ in range(2)]
    if half % 2 == 0:
        kinds.append("ld")

    slots = [index for index, kind in enumerate(kinds) if kind == "ld"]
    assert len(slots) >= main // 2
    chosen = set(spread(main // 2, len(slots)))
    for count, index in enumerate(slots):
        kinds[index] = "main" if count in chosen else "load"
    pattern = kinds + kinds[::-1]

    assert pattern == pattern[::-1]
    assert pattern.count("main") == main
    assert pattern.count("load") == steer and pattern.count("dump") == steer
    for column in range(2, fingers, 2):
        assert DRAIN_NETS[pattern[column - 1]] == DRAIN_NETS[pattern[column]]
    return pattern


def drain_net(pattern, column):
    finger = column if column < len(pattern) else column - 1
    return DRAIN_NETS[pattern[finger]]


def draw_cascode(layout, finger_width=8.0, main=6, steer=14, bypass_side=36.5):
    cell = layout.create_cell("lna_cascode_step")
    pattern = finger_pattern(main, steer)
    fingers = len(pattern)

    # vertical levels of the cascode row
    row_x = 0.3
    tie_y = 0.6
    row_y = tie_y + TIE_HEIGHT + 1.0
    active_top = row_y + finger_width
    band = snap(finger_width / 3)
    track_y = {net: active_top + 0.7 + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
    ld_bottom = active_top + 3.0
    ld_top = ld_bottom + 3.0
    row_right = row_x + row_span(fingers)

    # horizontal positions beside the row: inverters, then the two bypass caps
    inverter_x = row_right + 1.8
    second_x = inverter_x + 2.0
    spine_left = inverter_x - 0.2
    spine_right = inverter_x + 4.8
    dump_link_x = inverter_x + 5.8
    plate = bypass_side + 2 * PLATE_MARGIN
    dump_cap_x = dump_link_x + 1.0
    load_link_x = dump_cap_x + plate + 2.0
    load_cap_x = load_link_x + 0.7
    width = load_cap_x + plate
    height = max(ld_top, CAP_Y + plate)

    # ptap along the whole bottom edge
    ties = tie(cell, row_x, width - 0.3, tie_y)

    # cascode row between its dummies
    gates, columns = row(cell, row_x, row_y, finger_width, fingers, ties.top, active_top + 0.2)
    rows = via_rows(band - 0.6)
    centres = {"x": row_y + band / 2, "vdd": row_y + 1.5 * band, "ld": row_y + 2.5 * band}
    tops = {"x": "Metal2", "vdd": "Metal4", "ld": "Metal3"}
    for index, x in enumerate(columns):
        net = "x" if index % 2 else drain_net(pattern, index)
        lift(cell, x, centres[net], "Metal1", tops[net], rows, patch=0.3)

    # node x on a Metal2 plate and a Metal3 band along the bottom edge
    rect(cell, "Metal2", 0, 0, row_right, row_y + band - 0.3)
    x_band = rect(cell, "Metal3", 0, 0, row_right, 3.2)
    via(cell, snap(row_right / 2), 1.6, "Metal2", "Metal3", int((row_right - 1.0) / 0.48), via_rows(2.6))

    # vdd drains on Metal4 into the spine
    # the plate runs up to the ld band, because in low gain it carries most of the signal current
    rect(cell, "Metal4", row_x, row_y + band + 0.3, spine_left, ld_bottom - 0.5)

    # ld plate up to the top band, doubled on TopMetal1
    rect(cell, "Metal3", row_x, row_y + 2 * band + 0.3, row_right, ld_top)
    ld_top_metal = rect(cell, "TopMetal1", row_x, ld_bottom, row_right, ld_top)
    stacks = max(1, int((row_right - row_x - 2.0) / 3.0) + 1)
    step = (row_right - row_x - 2.0) / max(1, stacks - 1)
    for index in range(stacks):
        via(cell, snap(row_x + 1.0 + step * index), (ld_bottom + ld_top) / 2, "Metal3", "TopMetal1", 2, 2)

    # one poly bar per run of equal gate nets, each net on its own Metal2 track
    track_left = {}
    for net, start, end in gate_runs(pattern, GATE_NETS):
        run = gates[start:end]
        gate_bar(cell, run, active_top, up=True)
        y = track_y[net]
        rect(cell, "Metal1", run[0] - 0.13, active_top + 0.225, run[-1] + 0.13, y + 0.25)
        centre = (run[0] + run[-1]) / 2
        rect(cell, "Via1", centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
        track_left[net] = min(track_left.get(net, centre), centre)
    track_right = {"gate_load": load_link_x + 0.4, "gate_dump": dump_link_x + 0.4, "vdd": inverter_x + 0.6}
    for net in TRACKS:
        y = track_y[net]
        rect(cell, "Metal2", track_left[net] - 0.3, y - TRACK_HEIGHT / 2, track_right[net], y + TRACK_HEIGHT / 2)

    # mode driver, two inverters in series
    mode_pad = draw_mode_driver(cell, inverter_x, second_x, row_y, ties.top, height,
                                track_y["gate_dump"], track_y["gate_load"])

    # vdd spine on Metal4 from the drain strap to the top edge
    spine = rect(cell, "Metal4", spine_left, row_y + band + 0.3, spine_right, height)
    lift(cell, inverter_x + 0.4, track_y["vdd"], "Metal2", "Metal4")

    # vss rail over the ptap, to the right of node x
    rail = db.DBox(row_right + 0.8, 0.2, width, 2.4)
    for name in ("Metal2", "Metal3"):
        rect(cell, name, rail.left, rail.bottom, rail.right, rail.top)
    via(cell, snap((rail.left + spine.right) / 2), tie_y + 0.5, "Metal1", "Metal3",
        int((spine.right - rail.left - 0.6) / 0.41), 2)

    # bypass caps, bottom plates down to the rail
    # gate_load reaches its cap on Metal2 under the gate_dump cap, since TopMetal1 cannot cross that plate
    links = {"gate_dump": (dump_cap_x, dump_link_x), "gate_load": (load_cap_x, load_link_x)}
    for net, (plate_x, link_x) in links.items():
        put(cell, device(layout, "cmim", w=f"{bypass_side}u", l=f"{bypass_side}u"),
            plate_x + PLATE_MARGIN, CAP_Y + PLATE_MARGIN)
        y = track_y[net]
        lift(cell, link_x, y, "Metal2", "TopMetal1", patch=0.7)
        rect(cell, "TopMetal1", link_x - 0.82, y - 0.82, plate_x + PLATE_MARGIN + 1.0, y + 0.82)
        rect(cell, "Metal5", plate_x + 1.0, 0.4, plate_x + plate - 1.0, CAP_Y + 1.0)
        via(cell, snap(plate_x + plate / 2), tie_y + 0.5, "Metal1", "Metal5", int((plate - 3.0) / 0.41), 2)

    ports = {
        "x": [("Metal3", x_band), ("Metal2", db.DBox(0, 0, row_right, 3.2))],
        "ld": [("Metal3", db.DBox(row_x, ld_bottom, row_right, ld_top)), ("TopMetal1", ld_top_metal)],
        "mode": [("Metal3", mode_pad)],
        "vdd": [("Metal4", db.DBox(spine.left, height - 3.0, spine.right, height))],
        "vss": [("Metal3", rail), ("Metal2", rail)],
    }
    box = cell.dbbox()
    assert box.left >= -0.3 and box.bottom >= -0.3
    assert box.right <= width + 0.01 and box.top <= height + 0.01
    return cell, ports


# plate sizes of the decoupling bank, the same as spice/lna_decap.spice
DECAP_LOW = (56.6, 34.5)
DECAP_HIGH = (73.7, 20.5)


# damping network, the same as spice/lna_damping.spice: 10.0 pF and 22.0 ohm at tt
# The plate length sets the capacitance (28.8 um for 10 pF, 57.6 um for 20 pF) and the rppd width the
# resistance at l = 1 um (15 um for 22 ohm, 22 um for 15 ohm). Change both files together, since LVS compares them.
DAMPING_PLATE = (77.0, 28.8)
DAMPING_RESISTOR = (15.0, 1.0)


def draw_top(layout):
    top = layout.create_cell("ebenor_lna")
    source, source_ports = draw_input(layout)
    cascode, cascode_ports = draw_cascode(layout)
    load, load_ports = draw_load(layout, tank_side=24.8, load_length=4.8, follower_fingers=16,
                                 follower_width=20.0, sink_fingers=64, sink_width=4.0)

    # input block at the origin, cascode row mirrored and centred over M1's row
    # the load is flipped so that its ld spine meets the cascode's ld band straight across
    inputs = placed_ports(source_ports, db.DCplxTrans())
    x_input = inputs["x"]["Metal3"]
    x_cascode = cascode_ports["x"][0][1]
    cascode_trans = db.DCplxTrans(1.0, 180, True, db.DVector(round(x_input.center().x + x_cascode.center().x, 2),
                                                             round(x_input.top + 1.5, 2)))
    cascodes = placed_ports(cascode_ports, cascode_trans)
    ld_band = cascodes["ld"]["TopMetal1"]
    load_trans = db.DCplxTrans(1.0, 0, True, db.DVector(round(source.dbbox().right + 4.0, 2), ld_band.top))
    loads = placed_ports(load_ports, load_trans)
    put(top, source, 0, 0)
    top.insert(db.DCellInstArray(cascode.cell_index(), cascode_trans))
    top.insert(db.DCellInstArray(load.cell_index(), load_trans))

    # node x, bridged on Metal2 and Metal3 between the two bands
    x_upper = cascodes["x"]["Metal3"]
    for name in ("Metal2", "Metal3"):
        rect(top, name, max(x_input.left, x_upper.left), x_input.bottom, min(x_input.right, x_upper.right), x_upper.top)

    # ld straight across on TopMetal1
    ld_spine = loads["ld"]["TopMetal1"]
    rect(top, "TopMetal1", ld_band.right - 1.0, ld_band.bottom, ld_spine.right, ld_band.top)

    # vss: the cascode rail under the x bridge on Metal4, then a Metal3 strip past the load
    gap = (x_input.top + x_upper.bottom) / 2
    strip_x = source.dbbox().right + 0.6
    vss_cascode = cascodes["vss"]["Metal3"]
    vss_input = inputs["vss"]["Metal3"]
    vss_load = loads["vss"]["Metal3"]
    via(top, vss_cascode.right - 1.5, vss_cascode.center().y, "Metal3", "Metal4")
    rect(top, "Metal4", vss_cascode.right - 2.0, gap - 0.4, strip_x + 1.0, vss_cascode.center().y + 0.3)
    via(top, strip_x + 0.5, gap, "Metal3", "Metal4")
    over = vss_load.top + 1.2
    strip = rect(top, "Metal3", strip_x, vss_input.bottom, strip_x + 2.0, over + 1.5)
    rect(top, "Metal3", vss_input.left, vss_input.bottom, strip.right, vss_input.top)
    rect(top, "Metal3", strip.left, over, vss_load.left + 2.0, over + 1.5)
    rect(top, "Metal3", vss_load.left, vss_load.bottom, vss_load.left + 2.0, over + 1.5)

    # nbias on Metal4, under the input block and over the load
    nbias_from = inputs["nbias"]["Metal3"].center()
    nbias_to = loads["nbias"]["Metal3"].center()
    run_x = strip.right + 0.8
    low = -3.0
    high = over + 2.5
    via(top, nbias_from.x, nbias_from.y, "Metal3", "Metal4")
    via(top, nbias_to.x, nbias_to.y, "Metal3", "Metal4")
    stub(top, "Metal4", nbias_from.x, low, nbias_from.y + 0.3)
    rect(top, "Metal4", nbias_from.x - 0.5, low, run_x + 0.5, low + 1.0)
    stub(top, "Metal4", run_x, low, high + 1.0)
    rect(top, "Metal4", run_x - 0.5, high, nbias_to.x + 0.5, high + 1.0)
    stub(top, "Metal4", nbias_to.x, nbias_to.y - 0.3, high + 1.0)

    # vdd on a TopMetal2 trunk through the load's plane, with branches to the other blocks
    plane = loads["vdd"]["Metal5"]
    spine = cascodes["vdd"]["Metal4"]
    gate_feed = inputs["vdd"]["Metal4"]
    trunk_x = plane.center().x
    top_y = spine.center().y
    bottom_y = low - 3.0
    rect(top, "TopMetal2", trunk_x - 1.5, bottom_y - 1.5, trunk_x + 1.5, top_y + 1.5)
    via(top, trunk_x, plane.center().y, "Metal5", "TopMetal2")
    rect(top, "TopMetal2", spine.center().x - 1.5, top_y - 1.5, trunk_x + 1.5, top_y + 1.5)
    via(top, spine.center().x, top_y, "Metal4", "TopMetal2")
    rect(top, "Metal4", gate_feed.left, bottom_y - 0.5, gate_feed.right, gate_feed.top)
    rect(top, "TopMetal2", gate_feed.center().x - 1.5, bottom_y - 1.5, trunk_x + 1.5, bottom_y + 1.5)
    via(top, gate_feed.center().x, bottom_y, "Metal4", "TopMetal2")

    # power-down switch at the bottom edge, right of the vss strip
    base = bottom_y - 1.5
    enable, enable_ports = draw_enable(layout)
    enable_trans = db.DCplxTrans(db.DVector(run_x + 1.5, base))
    top.insert(db.DCellInstArray(enable.cell_index(), enable_trans))
    enables = placed_ports(enable_ports, enable_trans)
    enable_rail = enables["vss"]["Metal3"]
    rect(top, "Metal3", strip.left, enable_rail.bottom, strip.right, strip.bottom)
    rect(top, "Metal3", strip.left, enable_rail.bottom, enable_rail.left + 0.5, enable_rail.top)

    # iref from the switch to the input block's pin on Metal2, under the src stripe
    iref_pin = inputs["iref"]["Metal3"]
    switch_drain = enables["iref"]["Metal2"]
    iref_y = base + 5.2
    rect(top, "Metal2", iref_pin.center().x - 0.5, iref_y - 0.2, switch_drain.left + 0.5, iref_y + 0.2)
    via(top, iref_pin.center().x, iref_y, "Metal2", "Metal3")
    rect(top, "Metal3", iref_pin.center().x - 1.0, iref_y - 0.4, iref_pin.center().x + 1.0, iref_pin.bottom + 0.5)

    # switch supply from the TopMetal2 trunk
    enable_vdd = enables["vdd"]["Metal4"].center()
    via(top, enable_vdd.x, enable_vdd.y, "Metal4", "TopMetal2")
    rect(top, "TopMetal2", enable_vdd.x - 1.5, base, enable_vdd.x + 1.5, enable_vdd.y + 1.5)

    # decoupling below the load and above it, under the vdd trunk
    low_x = enable_trans.disp.x + enable.dbbox().right + 2.0
    low_decap, low_plates = draw_decap(layout, "lna_decap_low", [DECAP_LOW] * 2)
    assert base + low_decap.dbbox().top <= load.dbbox().transformed(load_trans).bottom - 1.0
    low_trans = db.DCplxTrans(db.DVector(low_x, base))
    top.insert(db.DCellInstArray(low_decap.cell_index(), low_trans))

    high_x = cascode.dbbox().transformed(cascode_trans).right + 1.5
    high_y = ld_band.top + 2.0
    high_decap, high_plates = draw_decap(layout, "lna_decap_high", [DECAP_HIGH] * 2)
    assert high_y + high_decap.dbbox().top <= top_y + 1.5 - 0.3
    high_trans = db.DCplxTrans(db.DVector(high_x, high_y))
    top.insert(db.DCellInstArray(high_decap.cell_index(), high_trans))

    # top plates onto the trunk through TopVia2
    for plates, trans, y in ((low_plates, low_trans, base + 1.5), (high_plates, high_trans, top_y)):
        for plate in plates:
            box = trans * plate
            if box.left + 2.0 < trunk_x < box.right - 2.0:
                via(top, trunk_x, box.center().y, "TopMetal1", "TopMetal2", 1, int(box.height() / 2.0))
            left, right = max(box.left, spine.center().x) + 1.5, min(box.right, trunk_x + 1.5) - 1.5
            if right > left + 2.0 and box.bottom + 1.0 < y < box.top - 1.0:
                via(top, (left + right) / 2, y, "TopMetal1", "TopMetal2", int((right - left) / 2.0), 1)

    # bottom plates onto vss: the switch's rail below, the load's vss strip above
    low_left = low_trans * low_plates[0]
    tab = rect(top, "Metal5", low_left.left - 2.6, base + 0.6, low_left.left, base + 1.6)
    rect(top, "Metal3", enable_rail.right - 0.5, enable_rail.bottom, tab.right, enable_rail.top)
    via(top, tab.center().x, tab.center().y, "Metal3", "Metal5", 4, 1)
    high_left = high_trans * high_plates[0]
    tab = rect(top, "Metal5", strip.left + 0.1, over, strip.left + 1.7, high_left.bottom)
    lift(top, strip.left + 0.8, over + 0.75, "Metal3", "Metal5", 2)

    # damping strip along the top edge
    # a channel is left over the mode and vdd pins, so that they can still be reached from above on Metal3 and Metal4
    core = top.dbbox()
    mode = cascodes["mode"]["Metal3"]
    channel_left = snap(min(spine.left, mode.left) - 1.5)
    channel_right = snap(max(spine.right, mode.right) + 1.5)
    pitch = DAMPING_PLATE[0] + 2 * PLATE_MARGIN + 2.4
    assert core.left + pitch - 2.4 <= channel_left, "the left damping plate runs into the pin channel"
    damping, damping_plates, damping_vss = draw_damping(layout, [core.left, channel_right, channel_right + pitch],
                                                          DAMPING_PLATE, DAMPING_RESISTOR)
    damping_trans = db.DCplxTrans(db.DVector(0, snap(core.top + 1.0)))
    assert damping.dbbox().right <= core.right, "the damping strip is wider than the core"
    top.insert(db.DCellInstArray(damping.cell_index(), damping_trans))

    # top plates onto a TopMetal2 bar, joined to the trunk
    plates = [damping_trans * plate for plate in damping_plates]
    bar_y = snap(plates[0].center().y)
    rect(top, "TopMetal2", plates[0].left + 1.0, bar_y - 1.5, plates[-1].right - 1.0, bar_y + 1.5)
    rect(top, "TopMetal2", trunk_x - 1.5, core.top - 1.5, trunk_x + 1.5, bar_y + 1.5)
    for plate in plates:
        for index in range(int((plate.width() - 4.0) / 4.0) + 1):
            via(top, snap(plate.left + 2.0 + 4.0 * index), bar_y, "TopMetal1", "TopMetal2")

    # resistor's vss end down onto the bank's bottom plate
    damping_tab = damping_trans * damping_vss
    bank = high_trans * high_plates[-1]
    assert bank.left < damping_tab.left and damping_tab.right < bank.right, "the damping resistor is off the bank"
    rect(top, "Metal5", damping_tab.left, bank.top + PLATE_MARGIN - 0.3, damping_tab.right, damping_tab.bottom)

    # port labels
    pins = {
        "rfin": ("TopMetal1", inputs["rfin"]["TopMetal1"]),
        "src": ("Metal3", inputs["src"]["Metal3"]),
        "iref": ("Metal3", inputs["iref"]["Metal3"]),
        "ld": ("TopMetal1", ld_band),
        "rfout": ("TopMetal1", loads["rfout"]["TopMetal1"]),
        "mode": ("Metal3", cascodes["mode"]["Metal3"]),
        "vdd": ("Metal4", spine),
        "vss": ("Metal3", strip),
        "en": ("Metal4", enables["en"]["Metal4"]),
    }
    return labelled_at_origin(top, pins)


# space between the core and the pad cell, and the width of the supply links under the core
PAD_GAP = 3.0
SUPPLY_WIDTH = 4.0


def draw_ip(layout, core):
    """The joined top ebenor_ip: the core, rf_esd beside its rfin pin, the rfin wire and the pad cell's supplies.

    Pins come from the core's own labels and shapes, so the top follows the core when it changes.
    The supplies run under the core's bottom edge, vdd on TopMetal2 and vss on Metal3, and rise onto each net
    where a column from below reaches it lowest without meeting another shape of that metal, nearest the pad cell.
    """
    import pads

    top = layout.create_cell("ebenor_ip")
    put(top, core, 0, 0)
    pins = pads.pins(core)
    metal, _, rfin = pins["rfin"]
    assert metal == "TopMetal1", "the core's rfin is no longer on TopMetal1"

    # rf_esd left of the rfin strip, bottoms level, its pad bar straight across to the strip
    esd, esd_ports = pads.draw_rf_esd(layout)
    extent = esd.dbbox()
    esd_trans = db.DCplxTrans(db.DVector(round(rfin.left - PAD_GAP - extent.right, 2), round(rfin.bottom - extent.bottom, 2)))
    assert not (esd_trans * extent).overlaps(core.dbbox()), "rfin is no longer on the core's left edge"
    top.insert(db.DCellInstArray(esd.cell_index(), esd_trans))
    esd_pins = placed_ports(esd_ports, esd_trans)
    bar = esd_pins["pad"]["TopMetal1"]
    assert rfin.bottom + 1.0 <= bar.bottom and bar.top <= rfin.top - 1.0, "the pad bar misses the core's rfin strip"
    rect(top, "TopMetal1", bar.right - 1.0, bar.bottom, rfin.left + min(1.0, rfin.width()), bar.top)

    # supply band under the core
    band_top = core.dbbox().bottom - 2.0
    band_bottom = band_top - SUPPLY_WIDTH
    places = {}
    for net, metal in (("vdd", "TopMetal2"), ("vss", "Metal3")):
        wanted, point, _ = pins[net]
        places[net] = pads.reach_from_below(core, pads.traced(core, wanted, point), metal, SUPPLY_WIDTH, rfin.left)

    # vdd: up from the pad cell's vdd column to TopMetal2, down to the band, along it and up onto the core's vdd
    column = esd_pins["vdd"]["Metal3"]
    stack = lift(top, column.center().x, column.bottom + 2.0, "Metal3", "TopMetal2", 2, patch=1.0)
    x, hit = places["vdd"]
    rect(top, "TopMetal2", column.left, band_bottom, column.right, stack.top + 0.5)
    rect(top, "TopMetal2", column.left, band_bottom, x + SUPPLY_WIDTH, band_top)
    rect(top, "TopMetal2", x, band_bottom, x + SUPPLY_WIDTH, hit + 1.0)

    # vss: down from the pad cell's bottom rail on Metal3, along the band and up onto the core's vss
    rail = esd_pins["vss"]["Metal3"]
    x, hit = places["vss"]
    drop = rail.right - SUPPLY_WIDTH
    rect(top, "Metal3", drop, band_bottom, rail.right, rail.top)
    rect(top, "Metal3", drop, band_bottom, x + SUPPLY_WIDTH, band_top)
    rect(top, "Metal3", x, band_bottom, x + SUPPLY_WIDTH, hit + 1.0)

    # ports as the core's, with rfin on the pad cell's pad; the kit's LVS deck, which takes the ESD diodes, reads purpose 25
    for net, (metal, point, _) in pins.items():
        if net != "rfin":
            label(top, metal, point.x, point.y, net, pads.LABEL_PURPOSE)
    label(top, "TopMetal1", bar.center().x, bar.center().y, "rfin", pads.LABEL_PURPOSE)

    corner = top.dbbox().p1
    top.transform(db.DTrans(db.DVector(-corner.x, -corner.y)))
    return top, esd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/ebenor_lna.gds")
    parser.add_argument("--ip-out", help="also write the joined top ebenor_ip (core, rf_esd and their wires) here")
    parser.add_argument("--esd-out", help="also write the pad protection cell rf_esd on its own here")
    arguments = parser.parse_args()
    layout = new_layout()
    top = draw_top(layout)
    write(layout, top, arguments.out)
    if arguments.ip_out or arguments.esd_out:
        ip, esd = draw_ip(layout, top)
        if arguments.ip_out:
            write_tree(layout, ip, arguments.ip_out)
        if arguments.esd_out:
            write_tree(layout, esd, arguments.esd_out)


if __name__ == "__main__":
    main()
