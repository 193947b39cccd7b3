"""Driver stack of core: drv1 over drv2 with their wells, coupling capacitors, feedback resistors and clamp."""

import os
import subprocess
from pathlib import Path

import gdstk

# sizes
N1_FINGERS = 4  # drv1 NMOS, each side
P1_FINGERS = 14  # drv1 PMOS, each side
N2_FINGERS = 8  # drv2 NMOS, each side
P2_FINGERS = 17  # drv2 PMOS, each side
# finger width of each row, on the 0.005 um grid, from MIN_W up
N1_W = 5.0
P1_W = 5.0
N2_W = 5.0
P2_W = 5.0
MIN_W = 3.0  # the narrowest row drawn and checked; its cut arrays still fit
FINGER_L = 0.15
CLAMP_W = 5.0  # drv1 gate clamp, one finger a diode
CLAMP_GAP = 1.4  # between the two clamp islands, room for their facing gate ties
RF1_W = 0.69  # res_high_po only at the kit's discrete widths
RF2_W = 0.35
RF1_L = 5.31
RF2_L = 9.33
CC1_SIDE = 14.0
CC2_SIDE = 26.0

# floorplan
STRAP_W = 6.0  # vdd1, vx and vss straps out to the block edges
MARGIN = 2.0  # drawn shapes to the bounding box
SD = 0.35  # diffusion between two gates
PITCH = SD + FINGER_L
HALF_GAP = 0.6  # centre line to the inner diffusion edge of a side with an odd count
TAP_H = 0.45

BUILD = Path(__file__).resolve().parents[1] / "build" / "layout"
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = {"li": LI, "m1": MET1, "m2": MET2, "m3": MET3, "m4": MET4}
ORDER = ["li", "m1", "m2", "m3", "m4"]
# cut from a metal to the next: layer, size, spacing, inset from the pad edge
CUTS = {
    "li": (MCON, 0.17, 0.19, 0.065),
    "m1": (VIA1, 0.15, 0.17, 0.09),
    "m2": (VIA2, 0.20, 0.20, 0.09),
    "m3": (VIA3, 0.20, 0.20, 0.095),
}
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def grid(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """Rectangles in a cell, absolute or mirrored about the centre line (u grows outward, s = -1 or 1)."""

    def __init__(self, cell, xc):
        self.cell = cell
        self.xc = xc

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def x(self, s, u):
        return self.xc + s * u

    def side(self, layer, s, u0, y0, u1, y1):
        self.box(layer, self.x(s, u0), y0, self.x(s, u1), y1)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Centred array of square cuts filling the box."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        nx = int((x1 - x0 + space) / (size + space) + 1e-6)
        ny = int((y1 - y0 + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a cut in ({x0}, {y0}, {x1}, {y1})")
        sx = grid(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
        sy = grid(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.box(layer, cx, cy, cx + size, cy + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal pads from low to high over the box, with cut arrays between them."""
        x0, x1 = sorted((x0, x1))
        levels = ORDER[ORDER.index(low): ORDER.index(high) + 1]
        for level in levels:
            self.box(METALS[level], x0, y0, x1, y1)
        for level in levels[:-1]:
            layer, size, space, inset = CUTS[level]
            self.cuts(layer, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)

    def side_stack(self, s, u0, y0, u1, y1, low, high):
        self.stack(self.x(s, u0), y0, self.x(s, u1), y1, low, high)

    def label(self, text, level, x, y):
        layer = LABEL[level]
        self.cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=layer[1]))


# kit devices

def generate_devices(lib):
    """Coupling capacitors and feedback resistors from Magic's device generators, added to lib."""
    BUILD.mkdir(parents=True, exist_ok=True)
    devices = {
        "stack_cc1": ("sky130_fd_pr__cap_mim_m3_1", f"w {CC1_SIDE} l {CC1_SIDE}"),
        "stack_cc2": ("sky130_fd_pr__cap_mim_m3_1", f"w {CC2_SIDE} l {CC2_SIDE}"),
        "stack_rf1": (f"sky130_fd_pr__res_high_po_{RES_WIDTHS[RF1_W]}", f"l {RF1_L} guard 0"),
        "stack_rf2": (f"sky130_fd_pr__res_high_po_{RES_WIDTHS[RF2_W]}", f"l {RF2_L} guard 0"),
    }
    script = []
    for name, (device, params) in devices.items():
        # Magic's load would add to a cell left from an earlier run
        for suffix in (".gds", ".mag"):
            (BUILD / f"{name}{suffix}").unlink(missing_ok=True)
        script += [
            f"load {name}",
            "box 0 0 0 0",
            f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{params}}}]",
            f"save {name}",
            f"gds write {name}.gds",
        ]
    script.append("quit -noprompt")
    (BUILD / "devices.tcl").write_text("\n".join(script) + "\n")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(MAGICRC), "devices.tcl"]
    subprocess.run(command, cwd=BUILD, check=True, capture_output=True)

    cells = {}
    for name in devices:
        cell = gdstk.read_gds(str(BUILD / f"{name}.gds")).cells[0]
        # Magic would read its boundary marker (235/4) back as a shape inside the flattened block
        cell.filter([(235, 4)])
        lib.add(cell)
        cells[name] = cell
    return cells


def extent(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def place(cell, device, x, y, mirror=False):
    """Reference at (x, y), mirrored about its vertical axis if asked."""
    if mirror:
        cell.add(gdstk.Reference(device, (grid(x), grid(y)), rotation=3.141592653589793, x_reflection=True))
    else:
        cell.add(gdstk.Reference(device, (grid(x), grid(y))))


# finger rows

def row_inner(fingers):
    """Inner diffusion edge of a side. With an even count both sides share the centre source."""
    return -SD / 2 if fingers % 2 == 0 else HALF_GAP


def row_outer(fingers):
    return row_inner(fingers) + (fingers + 1) * PITCH + SD


def half_row(sheet, s, y0, fingers, w, pmos):
    """One side of a row of fingers w wide: shared diffusion, a dummy at the outer end, gate strap below.

    Diffusion regions are counted from the outer end. Region 0 is the dummy's outer side,
    odd regions are sources and even ones from 2 on are drains. The drain band takes the lower half
    of each strip and the rail band the upper half.
    """
    l = FINGER_L
    u_in, u_out = row_inner(fingers), row_outer(fingers)

    def edge(k):
        return u_in + (fingers + 1 - k) * PITCH

    def r(layer, u0, v0, u1, v1):
        sheet.side(layer, s, u0, y0 + v0, u1, y0 + v1)

    r(DIFF, u_in, 0, u_out, w)
    r(PSDM if pmos else NSDM, u_in - 0.125, -0.125, u_out + 0.125, w + 0.125)

    # gates and their strap
    centres = [edge(k) - l / 2 for k in range(1, fingers + 1)]
    for k in range(1, fingers + 1):
        r(POLY, edge(k) - l, -0.5, edge(k), w + 0.13)
    inner, outer = min(centres), max(centres)
    r(POLY, inner - 0.135, -0.5, outer + 0.135, -0.17)
    r(NPC, min(inner - 0.185, 0), -0.52, outer + 0.185, -0.15)
    r(LI, inner - 0.165, -0.42, outer + 0.165, -0.25)
    for c in centres:
        r(LICON, c - 0.085, -0.42, c + 0.085, -0.25)
        r(MCON, c - 0.085, -0.42, c + 0.085, -0.25)

    # dummy, its gate tied to region 0 above the diffusion
    dummy = edge(0) - l / 2
    r(POLY, edge(0) - l, -0.13, edge(0), w + 0.5)
    r(POLY, dummy - 0.135, w + 0.17, dummy + 0.135, w + 0.5)
    r(NPC, dummy - 0.185, w + 0.15, dummy + 0.185, w + 0.52)
    r(LICON, dummy - 0.085, w + 0.25, dummy + 0.085, w + 0.42)
    r(LI, dummy - 0.165, w + 0.25, edge(0) + SD / 2 + 0.085, w + 0.42)

    # source and drain strips, each down to its met2 bus
    half = grid(w / 2)
    drain_band = (0.25, half - 0.15)
    rail_band = (half + 0.15, w - 0.25)
    for k in range(fingers + 2):
        c = edge(k) + SD / 2
        x = sheet.x(s, c)
        r(LI, c - 0.085, -0.02, c + 0.085, w + (0.42 if k == 0 else 0.02))
        sheet.cuts(LICON, 0.17, 0.17, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
        sheet.cuts(MCON, 0.17, 0.19, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06)
        r(MET1, c - 0.13, 0, c + 0.13, w)
        band = rail_band if k == 0 or k % 2 else drain_band
        sheet.cuts(VIA1, 0.15, 0.17, x - 0.075, y0 + band[0] + 0.09, x + 0.075, y0 + band[1] - 0.09)

    innermost_drain = fingers if fingers % 2 == 0 else fingers + 1
    return {
        "u_out": u_out,
        "gate_strap": (inner - 0.12, y0 - 0.63, y0 - 0.19),
        "drain_start": edge(innermost_drain) + SD / 2 - 0.2,
        "drain_band": (y0 + drain_band[0], y0 + drain_band[1]),
        "rail_band": (y0 + rail_band[0], y0 + rail_band[1]),
    }


def mos_row(sheet, y0, fingers, w, pmos, drain_line, gate_line):
    """Both sides of a row: drains on met2 out to their met3 line, gates on met1 out to their met2 line,
    and the rail bus stacked up to met4."""
    for s in (-1, 1):
        row = half_row(sheet, s, y0, fingers, w, pmos)
        u0, g0, g1 = row["gate_strap"]
        sheet.side(MET1, s, u0, g0, gate_line[1], g1)
        sheet.side_stack(s, gate_line[0], g0, gate_line[1], g1, "m1", "m2")
        d0, d1 = row["drain_band"]
        sheet.side(MET2, s, row["drain_start"], d0, drain_line[1], d1)
        sheet.side_stack(s, drain_line[0], d0, drain_line[1], d1, "m2", "m3")
        r0, r1 = row["rail_band"]
        sheet.side_stack(s, 0, r0, row["u_out"], r1, "m2", "m4")


def clamp_island(sheet, y0, w, ties):
    """Two diode-connected nfet fingers on one diffusion of three strips, centred on the centre line.

    ties gives, for the left and the right gate, the strip (0 to 2) that the gate is tied to. The left gate
    ties above the diffusion and the right one below, so that the two li jumpers never face each other.
    Strips 0 and 2 get met1, the middle one only li.
    """
    l = FINGER_L
    centres = [sheet.xc + (k - 1) * PITCH for k in range(3)]
    sheet.box(DIFF, centres[0] - SD / 2, y0, centres[-1] + SD / 2, y0 + w)
    sheet.box(NSDM, centres[0] - SD / 2 - 0.125, y0 - 0.125, centres[-1] + SD / 2 + 0.125, y0 + w + 0.125)

    reach = {k: (-0.02, 0.02) for k in range(3)}
    for j, tied in enumerate(ties):
        g = centres[j] + SD / 2 + l / 2
        if j == 0:
            sheet.box(POLY, g - l / 2, y0 - 0.13, g + l / 2, y0 + w + 0.5)
            pad, tie, npc = (w + 0.17, w + 0.5), (w + 0.25, w + 0.42), (w + 0.15, w + 0.52)
            reach[tied] = (reach[tied][0], 0.42)
        else:
            sheet.box(POLY, g - l / 2, y0 - 0.5, g + l / 2, y0 + w + 0.13)
            pad, tie, npc = (-0.5, -0.17), (-0.42, -0.25), (-0.52, -0.15)
            reach[tied] = (-0.42, reach[tied][1])
        sheet.box(POLY, g - 0.135, y0 + pad[0], g + 0.135, y0 + pad[1])
        sheet.box(NPC, g - 0.185, y0 + npc[0], g + 0.185, y0 + npc[1])
        sheet.box(LICON, g - 0.085, y0 + tie[0], g + 0.085, y0 + tie[1])
        x0, x1 = sorted((centres[tied], g))
        sheet.box(LI, x0 - 0.165, y0 + tie[0], x1 + 0.165, y0 + tie[1])

    for k, c in enumerate(centres):
        sheet.box(LI, c - 0.085, y0 + reach[k][0], c + 0.085, y0 + w + reach[k][1])
        sheet.cuts(LICON, 0.17, 0.17, c - 0.085, y0 + 0.06, c + 0.085, y0 + w - 0.06)
        if k != 1:
            sheet.cuts(MCON, 0.17, 0.19, c - 0.085, y0 + 0.06, c + 0.085, y0 + w - 0.06)
            sheet.box(MET1, c - 0.13, y0, c + 0.13, y0 + w)
    return centres


def tap_strip(sheet, x0, y0, x1, y1, ntype):
    """Tap with its implant, contacts, li and met1."""
    x0, x1 = sorted((x0, x1))
    sheet.box(TAP, x0, y0, x1, y1)
    sheet.box(NSDM if ntype else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.box(LI, x0, y0, x1, y1)
    sheet.box(MET1, x0, y0, x1, y1)
    sheet.cuts(LICON, 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    sheet.cuts(MCON, 0.17, 0.19, x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06)


def resistor_span(device, box, row_y, row_w):
    """Top and bottom of a feedback resistor beside its NMOS row, which is row_w high.

    The gate end is level with the top of the row. A short resistor drops until its lower head's met1
    clears the row's gate strap.
    """
    length = box[3] - box[1]
    head = max(p.bounding_box()[1][1] for p in device.polygons
               if (p.layer, p.datatype) == MET1 and p.bounding_box()[1][1] < 0) - box[1]
    top = min(row_y + row_w + 0.5, row_y - 0.63 - 0.14 - head + length)
    return top, top - length


# the sub-block

def draw_stack(lib, name="stack"):
    """Draw the stack into lib and return its cell, with the lower-left corner at the origin."""
    for w in (N1_W, P1_W, N2_W, P2_W):
        assert w >= MIN_W and abs(w - grid(w)) < 1e-9, f"finger width {w} off the grid or below {MIN_W}"
    devices = generate_devices(lib)
    cc1, cc2 = devices["stack_cc1"], devices["stack_cc2"]
    rf1, rf2 = devices["stack_rf1"], devices["stack_rf2"]
    cc1_m3, cc2_m3 = extent(cc1, MET3), extent(cc2, MET3)
    rf1_box, rf2_box = extent(rf1, (86, 20)), extent(rf2, (86, 20))
    rf1_half, rf2_half = (rf1_box[2] - rf1_box[0]) / 2, (rf2_box[2] - rf2_box[0]) / 2
    cc1_h, cc2_h = cc1_m3[3] - cc1_m3[1], cc2_m3[3] - cc2_m3[1]

    # columns, as distances u from the centre line
    n1_out, p1_out = row_outer(N1_FINGERS), row_outer(P1_FINGERS)
    n2_out, p2_out = row_outer(N2_FINGERS), row_outer(P2_FINGERS)
    u_rf1 = n1_out + 1.0 + rf1_half
    u_hole = u_rf1 + rf1_half + 0.6
    u_dnw = max(u_hole + 1.2, p1_out + 0.5)
    u_nw1 = u_dnw + 0.5
    mid_line = (u_nw1 + 0.5, u_nw1 + 1.5)
    gate1_line = (mid_line[1] + 0.8, mid_line[1] + 1.6)
    u_rf2 = n2_out + 1.0 + rf2_half
    u_nw2 = p2_out + 0.3
    out_start = max(p2_out + 1.0, u_rf2 + rf2_half + 1.0, gate1_line[1] + 0.8)
    out_line = (out_start, out_start + 1.0)
    gate2_line = (out_line[1] + 0.8, out_line[1] + 1.6)
    ring = (gate2_line[1] + 0.55, gate2_line[1] + 0.55 + TAP_H)
    u_cap = gate2_line[1] + 1.25  # 1.2 um from the bottom plates to other met3
    u_edge = u_cap + max(cc1_m3[2] - cc1_m3[0], cc2_m3[2] - cc2_m3[0]) + MARGIN
    band_u = gate1_line[0] - 0.6  # met4 rails over the rows
    riser = (n1_out + 0.2, n1_out + 0.6)  # met1 from the clamp up to the gate straps, past the p-tap

    # vdd1 strap and Cc1 at the top of the capacitor column
    vdd1_arm = (-MARGIN - STRAP_W, -MARGIN)
    cc1_top = vdd1_arm[0] - 1.0
    cc1_bot = cc1_top - cc1_h

    # rows, from the top down (y = 0 is the top edge until the end)
    ring_top = (-MARGIN - 0.2 - TAP_H, -MARGIN - 0.2)
    nw1_top = ring_top[0] - 0.6
    dnw_top = nw1_top - 0.5
    ntap1 = (dnw_top - 0.3 - TAP_H, dnw_top - 0.3)
    p1_y = ntap1[0] - 0.9 - P1_W
    hole_top = p1_y - 0.3
    n1_y = p1_y - 2.0 - N1_W
    ptap1 = (n1_y - 1.4, n1_y - 0.95)
    rf1_top, rf1_bot = resistor_span(rf1, rf1_box, n1_y, N1_W)
    clamp_top = ptap1[0] - 0.95 - CLAMP_W
    clamp_bot = clamp_top - CLAMP_GAP - CLAMP_W
    # The p-well reaches down past Cc1, so that the mid jog below it clears Cc1's bottom plate.
    well_bot = min(rf1_bot, clamp_bot - 0.95 - TAP_H, cc1_bot + 2.5)
    ptap1_bot = (well_bot, well_bot + TAP_H)
    hole_bot = well_bot - 0.5
    dnw_bot = hole_bot - 1.2
    nw1_bot = dnw_bot - 0.5
    nw2_top = dnw_bot - 4.6  # nwell.7, 4.5 um from the deep n-well
    gap_mid = (nw1_bot + nw2_top) / 2
    sub_strip = (gap_mid - TAP_H / 2, gap_mid + TAP_H / 2)
    ntap2 = (nw2_top - 0.35 - TAP_H, nw2_top - 0.35)
    p2_y = ntap2[0] - 0.9 - P2_W
    nw2_bot = p2_y - 0.3
    ptap2 = (p2_y - 0.9 - TAP_H, p2_y - 0.9)
    n2_y = ptap2[0] - 1.0 - N2_W
    ptap3 = (n2_y - 1.4, n2_y - 0.95)
    rf2_top, rf2_bot = resistor_span(rf2, rf2_box, n2_y, N2_W)
    ring_y = min(rf2_bot, ptap3[0]) - 0.6
    ring_bot = (ring_y - TAP_H, ring_y)

    gate1_span = (n1_y - 0.63, p1_y - 0.19)
    gate2_span = (n2_y - 0.63, p2_y - 0.19)
    jog = (gap_mid - 0.5, gap_mid + 0.5)
    tab1 = (n1_y + 0.5, n1_y + 2.5)
    tab2 = (n2_y + 0.5, n2_y + 2.5)

    # capacitor column, from Cc1 down. Cc2 sits as high as its tab allows, so that the vss
    # strap below it and the out lines beside it stay short.
    vx_top = min(cc1_bot - 1.0, p1_y - 1.35)
    cc2_top = min(vx_top - STRAP_W - 1.0, tab2[0] - 0.5 + cc2_h)
    cc2_bot = cc2_top - cc2_h
    vx_arm = (cc2_top + 1.0, cc2_top + 1.0 + STRAP_W)
    vss_arm = (cc2_bot - 1.0 - STRAP_W, cc2_bot - 1.0)
    assert p2_y - 0.4 < vx_arm[0] and vx_arm[1] < p1_y - 1.35, "vx strap beside its band"
    assert vss_arm[1] < p2_y - 0.85, "vss strap beside its band"
    assert jog[1] < cc1_bot - 1.2, "mid jog too close to Cc1"
    assert cc1_bot < tab1[0] and tab1[1] < cc1_top and cc2_bot < tab2[0] and tab2[1] < cc2_top

    height = grid(max(-ring_bot[0] + 0.2 + MARGIN, -vss_arm[0] + MARGIN))
    width = grid(2 * u_edge)
    xc = grid(width / 2)
    bottom = -height

    cell = gdstk.Cell(name)
    lib.add(cell)
    sheet = Sheet(cell, xc)

    # drv1's deep n-well, ringed by n-well at vdd1 that widens over the PMOS row
    sheet.box(DNWELL, xc - u_dnw, dnw_bot, xc + u_dnw, dnw_top)
    sheet.box(NWELL, xc - u_nw1, hole_top, xc + u_nw1, nw1_top)
    sheet.box(NWELL, xc - u_nw1, nw1_bot, xc + u_nw1, hole_bot)
    for s in (-1, 1):
        sheet.side(NWELL, s, u_hole, nw1_bot, u_nw1, nw1_top)
    tap_strip(sheet, xc - u_dnw + 0.3, ntap1[0], xc + u_dnw - 0.3, ntap1[1], ntype=True)
    sheet.stack(xc - u_dnw + 0.3, ntap1[0], xc + u_dnw - 0.3, ntap1[1], "m1", "m4")

    # drv1's p-well taps at vx
    for strip in (ptap1, ptap1_bot):
        tap_strip(sheet, xc - n1_out, strip[0], xc + n1_out, strip[1], ntype=False)
        sheet.stack(xc - n1_out, strip[0], xc + n1_out, strip[1], "m1", "m4")

    # drv2's PMOS n-well at vx
    sheet.box(NWELL, xc - u_nw2, nw2_bot, xc + u_nw2, nw2_top)
    tap_strip(sheet, xc - p2_out, ntap2[0], xc + p2_out, ntap2[1], ntype=True)
    sheet.stack(xc - p2_out, ntap2[0], xc + p2_out, ntap2[1], "m1", "m4")

    # substrate taps at vss: a ring with two cross strips, and one under drv2's NMOS
    for strip in (ring_top, ring_bot, sub_strip, ptap2):
        tap_strip(sheet, xc - ring[1], strip[0], xc + ring[1], strip[1], ntype=False)
    for s in (-1, 1):
        sheet.side(TAP, s, ring[0], ring_bot[1], ring[1], ring_top[0])
        sheet.side(PSDM, s, ring[0] - 0.125, ring_bot[1], ring[1] + 0.125, ring_top[0])
        sheet.side(LI, s, ring[0], ring_bot[1], ring[1], ring_top[0])
        sheet.side(MET1, s, ring[0], ring_bot[1], ring[1], ring_top[0])
        x0, x1 = sorted((sheet.x(s, ring[0]), sheet.x(s, ring[1])))
        for y0, y1 in ((ring_bot[1], ptap2[0]), (ptap2[1], sub_strip[0]), (sub_strip[1], ring_top[0])):
            sheet.cuts(LICON, 0.17, 0.17, x0 + 0.14, y0 + 0.3, x1 - 0.14, y1 - 0.3)
            sheet.cuts(MCON, 0.17, 0.19, x0 + 0.14, y0 + 0.3, x1 - 0.14, y1 - 0.3)
    tap_strip(sheet, xc - n2_out, ptap3[0], xc + n2_out, ptap3[1], ntype=False)
    sheet.stack(xc - n2_out, ptap3[0], xc + n2_out, ptap3[1], "m1", "m4")
    for strip in (ptap2, ring_bot):
        sheet.stack(xc - band_u + 0.5, strip[0], xc + band_u - 0.5, strip[1], "m1", "m4")

    # finger rows
    mos_row(sheet, p1_y, P1_FINGERS, P1_W, True, mid_line, gate1_line)
    mos_row(sheet, n1_y, N1_FINGERS, N1_W, False, mid_line, gate1_line)

    # drv1's gate clamp, gate_p to gate_n through clamp_p above and back through clamp_n below
    centres = clamp_island(sheet, clamp_top, CLAMP_W, (0, 1))
    clamp_island(sheet, clamp_bot, CLAMP_W, (1, 2))
    join = (clamp_top - CLAMP_GAP / 2 - 0.2, clamp_top - CLAMP_GAP / 2 + 0.2)
    for s, k in ((-1, 0), (1, 2)):
        c = centres[k]
        sheet.box(MET1, c - 0.13, clamp_bot + CLAMP_W, c + 0.13, clamp_top)
        sheet.side(MET1, s, abs(c - xc) - 0.13, join[0], riser[1], join[1])
        sheet.side(MET1, s, riser[0], join[0], riser[1], n1_y - 0.19)
    mos_row(sheet, p2_y, P2_FINGERS, P2_W, True, out_line, gate2_line)
    mos_row(sheet, n2_y, N2_FINGERS, N2_W, False, out_line, gate2_line)

    # feedback resistors, gate at the top end and drain at the bottom end
    for s in (-1, 1):
        for device, u_rf, top, bot, drain_line, gate_line in (
            (rf1, u_rf1, rf1_top, rf1_bot, mid_line, gate1_line),
            (rf2, u_rf2, rf2_top, rf2_bot, out_line, gate2_line),
        ):
            place(cell, device, sheet.x(s, u_rf), (top + bot) / 2)
            pad = top - 0.23
            sheet.side_stack(s, u_rf - 0.2, pad - 0.6, u_rf + 0.2, pad, "m1", "m2")
            sheet.side(MET2, s, u_rf - 0.2, pad - 0.6, gate_line[1], pad)
            pad = bot + 0.23
            sheet.side_stack(s, u_rf - 0.2, pad, u_rf + 0.2, pad + 0.6, "m1", "m2")
            sheet.side(MET2, s, u_rf - 0.2, pad, drain_line[1], pad + 0.6)
            sheet.side_stack(s, drain_line[0], pad, drain_line[1], pad + 0.6, "m2", "m3")

    # gate lines on met2, drain lines on met3
    for s in (-1, 1):
        sheet.side(MET2, s, gate1_line[0], gate1_span[0], gate1_line[1], gate1_span[1])
        sheet.side(MET2, s, gate2_line[0], gate2_span[0], gate2_line[1], gate2_span[1])
        sheet.side(MET3, s, mid_line[0], jog[0], mid_line[1], p1_y + P1_W / 2)
        sheet.side(MET3, s, mid_line[0], jog[0], u_cap + 1.0, jog[1])
        sheet.side(MET3, s, u_cap, cc2_top - 0.5, u_cap + 1.0, jog[1])
        sheet.side(MET3, s, out_line[0], bottom, out_line[1], p2_y + P2_W / 2)

    # coupling capacitors, bottom plate contact outward, top plate tab in to the gate line
    for s in (-1, 1):
        for device, m3, top, gate_line, tab in (
            (cc1, cc1_m3, cc1_top, gate1_line, tab1),
            (cc2, cc2_m3, cc2_top, gate2_line, tab2),
        ):
            u_centre = u_cap - m3[0]
            place(cell, device, sheet.x(s, u_centre), top - m3[3], mirror=(s < 0))
            plate_in = u_centre + extent(device, MET4)[0]
            sheet.side(MET4, s, gate_line[0], tab[0], plate_in + 1.0, tab[1])
            sheet.side_stack(s, gate_line[0], tab[0], gate_line[1], tab[1], "m2", "m4")
        in_line = u_cap + (cc1_m3[2] - cc1_m3[0]) / 2
        sheet.side(MET3, s, in_line - 0.5, cc1_top - 0.5, in_line + 0.5, 0)

    # met4 rails over the rows, and straps to both edges
    sheet.box(MET4, xc - band_u, p1_y - 0.9, xc + band_u, -MARGIN)
    sheet.box(MET4, xc - band_u, p2_y - 0.4, xc + band_u, p1_y - 1.35)
    sheet.box(MET4, xc - out_line[0] + 0.6, p2_y - 0.4, xc + out_line[0] - 0.6, ntap2[1])
    sheet.box(MET4, xc - band_u, bottom + MARGIN, xc + band_u, p2_y - 0.85)
    for arm in (vdd1_arm, vx_arm, vss_arm):
        sheet.box(MET4, xc - u_edge, arm[0], xc + u_edge, arm[1])

    # labels
    for s, side in ((-1, "p"), (1, "n")):
        sheet.label(f"in_{side}", "m3", sheet.x(s, in_line), -0.3)
        sheet.label(f"out_{side}", "m3", sheet.x(s, sum(out_line) / 2), bottom + 0.3)
        sheet.label(f"gate1_{side}", "m2", sheet.x(s, sum(gate1_line) / 2), sum(gate1_span) / 2)
        sheet.label(f"gate2_{side}", "m2", sheet.x(s, sum(gate2_line) / 2), sum(gate2_span) / 2)
        sheet.label(f"mid_{side}", "m3", sheet.x(s, sum(mid_line) / 2), sum(jog) / 2)
    for net, arm in (("vdd1", vdd1_arm), ("vx", vx_arm), ("vss", vss_arm)):
        sheet.label(net, "m4", xc - u_edge + 0.5, sum(arm) / 2)

    # lower-left corner to the origin
    for polygon in cell.polygons:
        polygon.translate(0, height)
    for label in cell.labels:
        label.origin = (label.origin[0], grid(label.origin[1] + height))
    for reference in cell.references:
        reference.origin = (reference.origin[0], grid(reference.origin[1] + height))
    return cell

