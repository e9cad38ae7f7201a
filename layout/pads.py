"""RF pad protection on SG13G2: the cell rf_esd and the helpers that join it to a drawn core.

rf_esd holds one diodevdd_2kv and one diodevss_2kv from the kit's esd PCell, side by side with their
pad combs meeting in the middle. Ports pad, vdd and vss, labelled on Metal3 in the cell itself.
"""

import klayout.db as db

from drawing import LAYERS, METALS, device, layer, rect, via, via_field

# the cut between each metal and the next one up
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LABEL_PURPOSE = 25
# space between the guard rings of the two diodes; their pad combs overlap across it
DIODE_GAP = 2.5


def terminals(cell, trans):
    """A diode's Metal2 combs (left, right) and its guard ring's Metal1 pin, as the PCell marks them."""
    layout = cell.layout()
    combs = sorted((trans * shape.dbbox() for shape in cell.shapes(layer(layout, "Metal2", 2)).each()), key=lambda box: box.left)
    rings = [trans * shape.dbbox() for shape in cell.shapes(layer(layout, "Metal1", 2)).each()]
    assert len(combs) == 2 and len(rings) == 1, f"the esd PCell {cell.name} no longer marks two combs and one ring pin"
    return combs, rings[0]


def draw_rf_esd(layout):
    """Pad protection: diodevdd_2kv turned over on the left, diodevss_2kv on the right.

    The pad combs meet in the middle under a Metal3 strap that rises to TopMetal1 and leaves by the right edge.
    vdd is the left comb (diodevdd's) and the top side of diodevss's guard ring, joined over the top.
    vss is the right comb (diodevss's) and the bottom side of diodevdd's guard ring, joined under the bottom.
    """
    cell = layout.create_cell("rf_esd")
    to_vdd = device(layout, "esd", model="diodevdd_2kv")
    to_vss = device(layout, "esd", model="diodevss_2kv")

    # diodevdd mirrored, so that its pad comb is on its right
    left_x = to_vdd.dbbox().right
    flipped = db.DCplxTrans(1.0, 180, True, db.DVector(left_x, 0))
    cell.insert(db.DCellInstArray(to_vdd.cell_index(), flipped))
    right_x = left_x + DIODE_GAP
    plain = db.DCplxTrans(db.DVector(right_x, 0))
    cell.insert(db.DCellInstArray(to_vss.cell_index(), plain))
    (vdd_comb, pad_left), vss_ring = terminals(to_vdd, flipped)
    (pad_right, vss_comb), vdd_ring = terminals(to_vss, plain)
    assert pad_right.left < pad_left.right, "the pad combs no longer overlap"
    assert vss_ring.bottom < vdd_comb.bottom and vdd_ring.top > vdd_comb.top, "the guard ring pins moved"

    # pad: Metal3 strap over both combs, via stacks up to TopMetal1, a TopMetal1 bar out to the right edge
    strap = db.DBox(pad_left.left, max(pad_left.bottom, pad_right.bottom), pad_right.right, min(pad_left.top, pad_right.top))
    rect(cell, "Metal3", strap.left, strap.bottom, strap.right, strap.top)
    via_field(cell, strap, "Metal2", "Metal3")
    rect(cell, "TopMetal1", strap.left, strap.bottom, strap.right, strap.top)
    stacks = int((strap.height() - 2.0) / 4.0) + 1
    step = (strap.height() - 2.0) / max(1, stacks - 1)
    for index in range(stacks):
        via(cell, round(strap.center().x, 2), round(strap.bottom + 1.0 + step * index, 2), "Metal3", "TopMetal1", 2, 2)
    right = max(vss_comb.right, cell.dbbox().right)
    middle = strap.center().y
    bar = rect(cell, "TopMetal1", strap.left, middle - 3.0, right, middle + 3.0)

    # vdd: Metal3 over diodevdd's comb, up and across the top onto diodevss's ring
    vdd_column = rect(cell, "Metal3", vdd_comb.left, vdd_comb.bottom, vdd_comb.right, vdd_ring.top)
    via_field(cell, vdd_comb, "Metal2", "Metal3")
    rect(cell, "Metal3", vdd_comb.left, vdd_ring.bottom, vdd_ring.right, vdd_ring.top)
    via_field(cell, vdd_ring, "Metal1", "Metal3", 0.2)

    # vss: Metal3 over diodevss's comb, down and across the bottom onto diodevdd's ring
    vss_column = rect(cell, "Metal3", vss_comb.left, vss_ring.bottom, vss_comb.right, vss_comb.top)
    via_field(cell, vss_comb, "Metal2", "Metal3")
    vss_rail = rect(cell, "Metal3", vss_ring.left, vss_ring.bottom, vss_comb.right, vss_ring.top)
    via_field(cell, vss_ring, "Metal1", "Metal3", 0.2)

    for net, box in (("pad", strap), ("vdd", vdd_column), ("vss", vss_column)):
        cell.shapes(layer(layout, "Metal3", LABEL_PURPOSE)).insert(db.DText(net, db.DTrans(box.center() - db.DPoint())))
    ports = {
        "pad": [("TopMetal1", bar), ("Metal3", strap)],
        "vdd": [("Metal3", vdd_column)],
        "vss": [("Metal3", vss_rail), ("Metal3", vss_column)],
    }
    return cell, ports


# Reading a drawn core

def metal_name(number):
    return next(name for name in METALS if LAYERS[name][0] == number)


def regions(cell, names):
    layout = cell.layout()
    return {name: db.Region(cell.begin_shapes_rec(layer(layout, name))).merged() for name in names}


def pins(cell):
    """{port: (metal, label point, box of the labelled shape)} from the labels in the cell itself."""
    layout = cell.layout()
    drawn = regions(cell, METALS)
    numbers = {LAYERS[name][0] for name in METALS}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in numbers:
            continue
        metal = metal_name(info.layer)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            under = drawn[metal].interacting(db.Region(db.DBox(point, point).enlarged(0.005, 0.005).to_itype(layout.dbu)))
            assert not under.is_empty(), f"the label {text.string} of {cell.name} lies on no {metal}"
            assert text.string not in found, f"{cell.name} labels {text.string} twice"
            found[text.string] = (metal, point, under.bbox().to_dtype(layout.dbu))
    return found


def traced(cell, metal, point):
    """The net under a point as {metal: Region}, followed through the vias (not through devices or diffusion)."""
    layout = cell.layout()
    drawn = regions(cell, METALS)
    cuts = {name: db.Region(cell.begin_shapes_rec(layer(layout, name))) for name in CUTS}
    net = {name: db.Region() for name in METALS}
    net[metal] = drawn[metal].interacting(db.Region(db.DBox(point, point).enlarged(0.005, 0.005).to_itype(layout.dbu)))
    size = -1
    while size != sum(region.area() for region in net.values()):
        size = sum(region.area() for region in net.values())
        for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
            net[upper] = (net[upper] | drawn[upper].interacting(cuts[cut].interacting(net[lower]))).merged()
            net[lower] = (net[lower] | drawn[lower].interacting(cuts[cut].interacting(net[upper]))).merged()
    return net


def reach_from_below(cell, net, metal, width, near, space=1.0, overlap=1.0, step=0.5):
    """Where a column of this width can rise from below the cell onto the net's metal, meeting no other shape there.

    Returns the column's left x and the height at which it first meets the net: the lowest such place, so that
    the column stays out of the cell as far as it can, and of those the nearest to x = near.
    """
    layout = cell.layout()
    dbu = layout.dbu
    bottom = cell.dbbox().bottom - space
    mine = net[metal]
    others = (regions(cell, [metal])[metal] - mine).sized(int(round(space / dbu)))
    places = []
    for polygon in mine.each():
        box = polygon.bbox().to_dtype(dbu)
        x = box.left
        while x + width <= box.right + 1e-6:
            column = db.DBox(x, bottom, x + width, box.top)
            hit = (mine & db.Region(column.to_itype(dbu))).bbox().to_dtype(dbu).bottom
            link = db.DBox(x, bottom, x + width, hit + overlap)
            landing = db.Region(db.DBox(x, hit, x + width, hit + overlap).to_itype(dbu))
            if (landing - mine).is_empty() and (others & db.Region(link.to_itype(dbu))).is_empty():
                places.append((round(hit, 3), round(x, 3)))
            x += step
    if not places:
        raise ValueError(f"no column {width} um wide reaches the {metal} of that net in {cell.name} from below")
    hit, x = min(places, key=lambda place: (place[0], abs(place[1] - near)))
    return x, hit
