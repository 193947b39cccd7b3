"""Supply side of core: header, vdd1 clamp, pass device, Cbyp and Cdec1."""
import math
import pathlib

import gdstk

# sizes
HEADER_FINGERS = 100
PASS_FINGERS = 128
CLAMP_FINGERS = 4
FINGER_W = 10.0
FINGER_L = 0.5
CBYP_UNITS = 17
CDEC1_UNITS = 7
MIM_SIZE = 30.0
MIM_COLUMNS = 6

# floorplan
MARGIN = 2.0
MIM_GAP = 1.2
PLATE_OVERHANG = 0.5
ARRAY_TO_STRIP = 2.0
HVI_OVER = 0.5
ROW_TO_TUB = 2.0
TRUNK_WIDTH = 5.0
TRUNK_GAP = 1.0
STUB_WIDTH = 5.0
GATE_STUB_WIDTH = 1.0

# device rules, with the spacings of the kit's g5v0d10v5 generator
SD = 0.29
TAP = 0.29
ENDCAP = 0.2
IMPLANT_OVER = 0.125
TAP_TO_PDIFF = 0.5
TAP_TO_NDIFF = 0.45
NTAP_TO_PTAP = 0.8
# the tub's deep n-well reaches past the ladder strips and needs 0.4 of n-well
# beyond it, so the outer n-well edge sits 1.0 out from the ladder
OUTER_WELL_OVER_NTAP = 1.0
RING_GAP = 1.3
DNW_OVER_HOLE = 1.1
BAND_GAP = 0.4
NWELL_OVER_NTAP = 0.33

# gate contact stack above the diffusion, offsets from its top edge
POLY_CONTACT = (0.235, 0.405)
POLY_TOP = 0.485
NPC_SPAN = (0.135, 0.505)
GATE_STRAP = (0.205, 0.5)
TAP_ABOVE_GATE = 0.865

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "boundary": (235, 4),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing and the margin kept inside both metals
CUT = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
    "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}
CUT_MARGIN = 0.1


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def label(cell, metal, text, x, y):
    number, texttype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(cell, layer, x0, y0, x1, y1, margin=CUT_MARGIN, pitch=None):
    """Centred array of cuts inside a box, kept `margin` (x, y) from its edges."""
    size, space = CUT[layer]
    pitch = pitch or size + space
    margins = margin if isinstance(margin, tuple) else (margin, margin)
    count = []
    for (low, high), edge in zip(((x0, x1), (y0, y1)), margins):
        room = high - low - 2 * edge
        count.append(int(math.floor((room - size) / pitch + 1e-6)) + 1 if room >= size - 1e-6 else 0)
    nx, ny = count
    if not nx or not ny:
        return 0
    left = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    bottom = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return nx * ny


def tap_bar(cell, x0, y0, x1, y1, implant):
    """Tap strip with contacts up to met1 along its long side."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, x0 - IMPLANT_OVER, y0 - IMPLANT_OVER, x1 + IMPLANT_OVER, y1 + IMPLANT_OVER)
    horizontal = x1 - x0 > y1 - y0
    if horizontal:
        rect(cell, "li", x0, y0 + 0.06, x1, y1 - 0.06)
    else:
        # columns meet strips at both ends, so their li runs into the strips'
        rect(cell, "li", x0 + 0.06, y0 - 0.06, x1 - 0.06, y1 + 0.06)
    rect(cell, "met1", x0, y0, x1, y1)
    # contacts stay 0.3 from the bar ends, clear of the bars it meets
    if horizontal:
        cuts(cell, "licon", x0 + 0.3, y0, x1 - 0.3, y1, margin=0.06)
        cuts(cell, "mcon", x0 + 0.3, y0, x1 - 0.3, y1, margin=0.06)
    else:
        cuts(cell, "licon", x0, y0 + 0.3, x1, y1 - 0.3, margin=0.06)
        cuts(cell, "mcon", x0, y0 + 0.3, x1, y1 - 0.3, margin=0.06)


def tap_ring(cell, x0, y0, x1, y1, implant):
    tap_bar(cell, x0, y0, x1, y0 + TAP, implant)
    tap_bar(cell, x0, y1 - TAP, x1, y1, implant)
    tap_bar(cell, x0, y0 + TAP, x0 + TAP, y1 - TAP, implant)
    tap_bar(cell, x1 - TAP, y0 + TAP, x1, y1 - TAP, implant)


def row_width(fingers):
    return (fingers + 2) * (FINGER_L + SD) + SD


def mos_row(cell, x0, y0, fingers, implant):
    """One finger row with a dummy at each end.

    Odd stripes and both outer stripes are the source, even stripes the
    drain. Sources go to the upper met2 band, drains to the lower one, and
    the gates to a li and met1 strap above the diffusion.
    """
    assert fingers % 2 == 0, "an odd finger count leaves a drain beside a dummy"
    pitch = FINGER_L + SD
    gates = fingers + 2
    x1 = x0 + row_width(fingers)
    top = y0 + FINGER_W
    lower = (y0 + 0.3, y0 + FINGER_W / 2 - BAND_GAP / 2)
    upper = (y0 + FINGER_W / 2 + BAND_GAP / 2, top - 0.3)

    rect(cell, "diff", x0, y0, x1, top)
    rect(cell, implant, x0 - IMPLANT_OVER, y0 - IMPLANT_OVER, x1 + IMPLANT_OVER, top + IMPLANT_OVER)

    # gates, each with a poly contact above the diffusion
    for i in range(gates):
        gx = x0 + SD + i * pitch
        rect(cell, "poly", gx, y0 - ENDCAP, gx + FINGER_L, top + POLY_TOP)
        cx = gx + FINGER_L / 2 - 0.085
        rect(cell, "licon", cx, top + POLY_CONTACT[0], cx + 0.17, top + POLY_CONTACT[1])
        if 0 < i < gates - 1:
            rect(cell, "mcon", cx, top + POLY_CONTACT[0], cx + 0.17, top + POLY_CONTACT[1])
    rect(cell, "npc", x0 + SD, top + NPC_SPAN[0], x1 - SD, top + NPC_SPAN[1])
    first, last = x0 + SD + pitch, x1 - SD - pitch
    rect(cell, "li", first, top + POLY_CONTACT[0], last, top + POLY_CONTACT[1])
    rect(cell, "met1", first, top + GATE_STRAP[0], last, top + GATE_STRAP[1])

    # source and drain stripes
    for j in range(gates + 1):
        sx = x0 + j * pitch
        source = j % 2 == 1 or j in (0, gates)
        li_top = top + POLY_CONTACT[1] if j in (0, gates) else top - 0.075
        rect(cell, "li", sx + 0.06, y0 + 0.075, sx + SD - 0.06, li_top)
        for k in range(int((FINGER_W - 0.31) / 0.34 + 1e-6) + 1):
            y = y0 + 0.155 + k * 0.34
            rect(cell, "licon", sx + 0.06, y, sx + 0.23, y + 0.17)
        for k in range(int((FINGER_W - 0.47) / 0.36 + 1e-6) + 1):
            y = y0 + 0.235 + k * 0.36
            rect(cell, "mcon", sx + 0.06, y, sx + 0.23, y + 0.17)
        rect(cell, "met1", sx, y0 + 0.1, sx + SD, top - 0.1)
        band = upper if source else lower
        cuts(cell, "via1", sx, band[0], sx + SD, band[1], margin=0.07, pitch=0.32)

    # dummy gates tied to the outer stripes
    rect(cell, "li", x0 + 0.06, top + POLY_CONTACT[0], x0 + SD + FINGER_L, top + POLY_CONTACT[1])
    rect(cell, "li", x1 - SD - FINGER_L, top + POLY_CONTACT[0], x1 - 0.06, top + POLY_CONTACT[1])

    return {"x0": x0, "x1": x1, "y0": y0, "top": top, "lower": lower, "upper": upper,
            "strap": (first, last)}


def band_stack(cell, x0, x1, band, top_metal):
    """met3 over a met2 band, with via2 and (for met4) via3 arrays."""
    y0, y1 = band
    rect(cell, "met3", x0, y0 + 0.1, x1, y1 - 0.1)
    cuts(cell, "via2", x0, y0 + 0.1, x1, y1 - 0.1, pitch=0.8)
    if top_metal == "met4":
        cuts(cell, "via3", x0, y0 + 0.1, x1, y1 - 0.1, pitch=0.8)


def mim_unit(lib):
    unit = gdstk.Cell("supply_mim")
    rect(unit, "capm", 0, 0, MIM_SIZE, MIM_SIZE)
    rect(unit, "met3", -PLATE_OVERHANG, -PLATE_OVERHANG, MIM_SIZE + PLATE_OVERHANG, MIM_SIZE + PLATE_OVERHANG)
    rect(unit, "met4", 0.2, 0.2, MIM_SIZE - 0.2, MIM_SIZE - 0.2)
    cuts(unit, "via3", 0.2, 0.2, MIM_SIZE - 0.2, MIM_SIZE - 0.2, pitch=0.4)
    lib.add(unit)
    return unit


def draw_supply(lib):
    cell = gdstk.Cell("supply")
    pitch = MIM_SIZE + MIM_GAP
    units = CBYP_UNITS + CDEC1_UNITS
    rows = math.ceil(units / MIM_COLUMNS)

    # capacitor array, Cdec1 from the top row down, west to east
    xa = ya = MARGIN + PLATE_OVERHANG
    places = [(c, r) for r in range(rows - 1, -1, -1) for c in range(MIM_COLUMNS)][:units]
    net = {place: "vdd1" if k < CDEC1_UNITS else "vx" for k, place in enumerate(places)}
    unit = mim_unit(lib)
    for c, r in places:
        cell.add(gdstk.Reference(unit, (xa + c * pitch, ya + r * pitch)))

    def plate(c, r):
        x, y = xa + c * pitch, ya + r * pitch
        return x + 0.2, y + 0.2, x + MIM_SIZE - 0.2, y + MIM_SIZE - 0.2

    for (c, r), name in net.items():
        x0, y0, x1, y1 = plate(c, r)
        if net.get((c + 1, r)) == name:
            rect(cell, "met4", x1, y0, plate(c + 1, r)[0], y1)
        if net.get((c, r + 1)) == name:
            rect(cell, "met4", x0, y1, x1, plate(c, r + 1)[1])

    array_x1 = xa + MIM_COLUMNS * pitch - MIM_GAP
    array_y1 = ya + rows * pitch - MIM_GAP
    rect(cell, "met3", xa - PLATE_OVERHANG, ya - PLATE_OVERHANG,
         array_x1 + PLATE_OVERHANG, array_y1 + PLATE_OVERHANG)

    # device strip above the array, west to east: header, clamp tub, pass device
    ring_x0 = MARGIN + HVI_OVER
    ring_y0 = array_y1 + ARRAY_TO_STRIP
    ladder_x0 = ring_x0 + TAP + RING_GAP
    ladder_y0 = ring_y0 + TAP + RING_GAP
    tub_ring_y0 = ladder_y0 + TAP + NTAP_TO_PTAP
    row_y0 = tub_ring_y0 + TAP + TAP_TO_NDIFF
    row_top = row_y0 + FINGER_W
    tub_ring_y1 = row_top + TAP_ABOVE_GATE + TAP
    ladder_y1 = tub_ring_y1 + NTAP_TO_PTAP + TAP
    ring_y1 = ladder_y1 + RING_GAP + TAP

    header_x0 = ladder_x0 + TAP + TAP_TO_PDIFF
    header_x1 = header_x0 + row_width(HEADER_FINGERS)
    tub_west = header_x1 + ROW_TO_TUB
    tub_ring_x0 = tub_west + TAP + NTAP_TO_PTAP
    clamp_x0 = tub_ring_x0 + TAP + TAP_TO_NDIFF
    clamp_x1 = clamp_x0 + row_width(CLAMP_FINGERS)
    tub_ring_x1 = clamp_x1 + TAP_TO_NDIFF + TAP
    tub_east = tub_ring_x1 + NTAP_TO_PTAP
    pass_x0 = tub_east + TAP + ROW_TO_TUB
    pass_x1 = pass_x0 + row_width(PASS_FINGERS)
    ladder_x1 = pass_x1 + TAP_TO_PDIFF + TAP
    ring_x1 = ladder_x1 + RING_GAP + TAP

    # the header's met4 lands on the top row, which must be Cdec1 under it
    for c in range(MIM_COLUMNS):
        x0, _, x1, _ = plate(c, rows - 1)
        if x0 < header_x1 and x1 > header_x0:
            assert net.get((c, rows - 1)) == "vdd1", "Cdec1 must fill the top row under the header"
    assert any(n == "vdd1" for (c, r), n in net.items() if c == 0), "no Cdec1 unit in the west column"
    assert any(n == "vx" for (c, r), n in net.items() if c == 0), "no Cbyp unit in the west column"

    header = mos_row(cell, header_x0, row_y0, HEADER_FINGERS, "psdm")
    clamp = mos_row(cell, clamp_x0, row_y0, CLAMP_FINGERS, "nsdm")
    pass_row = mos_row(cell, pass_x0, row_y0, PASS_FINGERS, "psdm")

    # n-tap ladder at vdd, also the ring of the clamp tub
    tap_bar(cell, ladder_x0, ladder_y0, ladder_x1, ladder_y0 + TAP, "nsdm")
    tap_bar(cell, ladder_x0, ladder_y1 - TAP, ladder_x1, ladder_y1, "nsdm")
    for x in (ladder_x0, tub_west, tub_east, ladder_x1 - TAP):
        tap_bar(cell, x, ladder_y0 + TAP, x + TAP, ladder_y1 - TAP, "nsdm")

    # clamp tub: p-well at vx in a deep n-well, ringed by the vdd n-well
    tap_ring(cell, tub_ring_x0, tub_ring_y0, tub_ring_x1, tub_ring_y1, "psdm")
    hole = gdstk.rectangle((tub_west + TAP + NWELL_OVER_NTAP, ladder_y0 + TAP + NWELL_OVER_NTAP),
                           (tub_east - NWELL_OVER_NTAP, ladder_y1 - TAP - NWELL_OVER_NTAP))
    well = gdstk.rectangle((ladder_x0 - OUTER_WELL_OVER_NTAP, ladder_y0 - OUTER_WELL_OVER_NTAP),
                           (ladder_x1 + OUTER_WELL_OVER_NTAP, ladder_y1 + OUTER_WELL_OVER_NTAP))
    for polygon in gdstk.boolean(well, hole, "not", layer=LAYER["nwell"][0], datatype=LAYER["nwell"][1]):
        cell.add(polygon)
    (hx0, hy0), (hx1, hy1) = hole.bounding_box()
    rect(cell, "dnwell", hx0 - DNW_OVER_HOLE, hy0 - DNW_OVER_HOLE, hx1 + DNW_OVER_HOLE, hy1 + DNW_OVER_HOLE)

    # substrate ring and thick-oxide marker
    tap_ring(cell, ring_x0, ring_y0, ring_x1, ring_y1, "psdm")
    rect(cell, "hvi", ring_x0 - HVI_OVER, ring_y0 - HVI_OVER, ring_x1 + HVI_OVER, ring_y1 + HVI_OVER)

    # substrate ring to the bottom-plate met3
    rect(cell, "met3", ring_x0, array_y1, ring_x1, ring_y0 + TAP + 0.2)
    x = ring_x0 + 1.0
    while x + 0.45 < ring_x1 - 1.0:
        rect(cell, "met2", x, ring_y0 - 0.08, x + 0.45, ring_y0 + TAP + 0.08)
        cuts(cell, "via1", x, ring_y0, x + 0.45, ring_y0 + TAP, margin=0.07)
        cuts(cell, "via2", x, ring_y0 - 0.08, x + 0.45, ring_y0 + TAP + 0.08)
        x += 4.0

    # met2 bands
    rect(cell, "met2", ladder_x0 - 0.1, header["upper"][0], header_x1, header["upper"][1])
    rect(cell, "met2", header_x0, header["lower"][0], clamp_x1, header["lower"][1])
    rect(cell, "met2", tub_ring_x0 - 0.1, clamp["upper"][0], tub_ring_x1 + 0.1, clamp["upper"][1])
    rect(cell, "met2", pass_x0, pass_row["upper"][0], pass_x1, pass_row["upper"][1])
    rect(cell, "met2", pass_x0, pass_row["lower"][0], pass_x1, pass_row["lower"][1])

    # well ties: the ladder to the header source band, the tub ring to the clamp source band
    cuts(cell, "via1", ladder_x0, header["upper"][0], ladder_x0 + TAP, header["upper"][1],
         margin=0.07, pitch=0.32)
    for x in (tub_ring_x0, tub_ring_x1 - TAP):
        cuts(cell, "via1", x, clamp["upper"][0], x + TAP, clamp["upper"][1], margin=0.07, pitch=0.32)

    # bands up to met3 and met4
    band_stack(cell, header_x0, header_x1, header["upper"], "met3")
    band_stack(cell, header_x0, header_x1, header["lower"], "met4")
    band_stack(cell, tub_ring_x0, tub_ring_x1, clamp["upper"], "met4")
    band_stack(cell, pass_x0, pass_x1, pass_row["upper"], "met3")
    band_stack(cell, pass_x0, pass_x1, pass_row["lower"], "met4")

    # vdd and vdd_pass stubs to the north edge
    top_edge = math.ceil((ring_y1 + HVI_OVER + MARGIN) * 10 - 1e-6) / 10
    vdd_x = (header_x0 + header_x1 - STUB_WIDTH) / 2
    rect(cell, "met3", vdd_x, header["upper"][0] + 0.1, vdd_x + STUB_WIDTH, top_edge)
    vdd_pass_x = (pass_x0 + pass_x1 - STUB_WIDTH) / 2
    rect(cell, "met3", vdd_pass_x, pass_row["upper"][0] + 0.1, vdd_pass_x + STUB_WIDTH, top_edge)

    # hdr joins the header and clamp gate straps; gate leaves the pass strap
    strap = (row_top + GATE_STRAP[0], row_top + GATE_STRAP[1])
    route = (row_top + 0.1, row_top + 0.6)
    rect(cell, "met2", header["strap"][1] - 3.0, route[0], clamp["strap"][1], route[1])
    cuts(cell, "via1", header["strap"][1] - 3.0, strap[0], header["strap"][1], strap[1],
         margin=(0.1, 0.0725), pitch=0.32)
    cuts(cell, "via1", clamp["strap"][0], strap[0], clamp["strap"][1], strap[1],
         margin=(0.1, 0.0725), pitch=0.32)
    hdr_x = (clamp_x0 + clamp_x1 - GATE_STUB_WIDTH) / 2
    rect(cell, "met2", hdr_x, route[0], hdr_x + GATE_STUB_WIDTH, top_edge)

    rect(cell, "met2", pass_row["strap"][1] - 3.0, route[0], pass_row["strap"][1], route[1])
    cuts(cell, "via1", pass_row["strap"][1] - 3.0, strap[0], pass_row["strap"][1], strap[1],
         margin=(0.1, 0.0725), pitch=0.32)
    gate_x = pass_row["strap"][1] - 1.5
    rect(cell, "met2", gate_x, route[0], gate_x + GATE_STUB_WIDTH, top_edge)

    # met4: vdd1 from the header drains down into the Cdec1 plates
    rect(cell, "met4", header_x0, array_y1 - 0.6, header_x1, header["lower"][1])

    # met4: vx from the clamp source and the pass drains, down a trunk east of the array
    strip_m4_y0 = ring_y0 - 0.5
    trunk_x0 = array_x1 - 0.2 + TRUNK_GAP
    trunk_x1 = trunk_x0 + TRUNK_WIDTH
    rect(cell, "met4", header_x1 + 1.0, strip_m4_y0, max(trunk_x1, pass_x1), pass_row["upper"][1])
    east = MIM_COLUMNS - 1
    vx_rows = sorted(r for (c, r), name in net.items() if name == "vx" and c == east)
    assert vx_rows, "no Cbyp unit in the east column"
    rect(cell, "met4", trunk_x0, plate(east, vx_rows[0])[1], trunk_x1, strip_m4_y0)
    for r in vx_rows:
        _, y0, x1, y1 = plate(east, r)
        rect(cell, "met4", x1, y0, trunk_x0, y1)

    # west straps: vdd1 and vx from the plates of the west column, vss from the plate met3
    for name in ("vdd1", "vx"):
        row = max(r for (c, r), n in net.items() if n == name and c == 0)
        x0, y0, _, y1 = plate(0, row)
        rect(cell, "met4", 0, y0, x0 + 1.0, y1)
        label(cell, "met4", name, 1.0, (y0 + y1) / 2)
    rect(cell, "met3", 0, ya, xa, ya + MIM_SIZE)
    label(cell, "met3", "vss", 1.0, ya + MIM_SIZE / 2)

    # north labels
    label(cell, "met3", "vdd", vdd_x + STUB_WIDTH / 2, top_edge - 1.0)
    label(cell, "met3", "vdd_pass", vdd_pass_x + STUB_WIDTH / 2, top_edge - 1.0)
    label(cell, "met2", "hdr", hdr_x + GATE_STUB_WIDTH / 2, top_edge - 1.0)
    label(cell, "met2", "gate", gate_x + GATE_STUB_WIDTH / 2, top_edge - 1.0)

    width = max(trunk_x1, ring_x1 + HVI_OVER) + MARGIN
    rect(cell, "boundary", 0, 0, width, top_edge)
    lib.add(cell)
    return cell

