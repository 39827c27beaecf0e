"""Draws integrator_core, the common-centroid npn13G2 array and its capacitors, into a GDS file."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from integrator_cells import CAP_SIDE_UM, CAP_UNITS, UNITS  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

ACTIV, PSD, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA2, TOPMETAL2 = (49, 0), (50, 0), (66, 0), (67, 0), (133, 0), (134, 0)
PIN = {METAL4: (50, 2), TOPMETAL2: (134, 2)}
EMWIND, HEATTRANS = (33, 0), (51, 0)

# unit pitch: the kit cell's pSD rings abut
PITCH_X, PITCH_Y = 6.7, 7.11
ORIGIN_X, ORIGIN_Y = 3.35, 3.33
COLUMNS, ROWS = 16, 8
HALF_OF_ROW = "pnnppnnp"

# track heights in a unit, whose emitter box spans -0.77 to 0.785. The vss track sits below the
# unit, away from the x track, and the t track runs just above the x track, which it follows,
# because capacitance from a loop node to ground adds excess phase to the integrator.
TRACK_VSS, TRACK_X, TRACK_T = -2.1, 0.6, 1.6
DIODE_BAR = 1.305

# trunks, innermost first: half p on the left, half n mirrored on the right
TRUNKS = {"left": ["vss", "xp", "tp"], "right": ["vss", "xn", "tn"]}
TRUNK_WIDTH, TRUNK_PITCH, TRUNK_GAP = 1.0, 2.5, 2.2

CAP_GAP = 1.0
CAP_ENCLOSURE = 0.6
CAP_PLATE = (0.545, CAP_SIDE_UM - 0.545)
STRAP_WIDTH, BAR_WIDTH, BAR_GAP = 4.0, 3.0, 2.0
GRID = 0.005


def snap(value):
    """Onto the kit's 5 nm grid."""
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(PIN[layer], x1, y1, x2, y2)
        shapes = self.cell.shapes(self.layout.layer(*PIN[layer]))
        shapes.insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def unit_nets(row, column):
    """(diode net, emitter net) of the unit at an array place, dummies included."""
    if row in (0, ROWS + 1) or column in (0, COLUMNS + 1):
        return "vss", "vss"
    half = HALF_OF_ROW[row - 1]
    first = ((row - 1) // 2) % 2 == 0
    input_diode = ((column - 1) % 2 == 0) == first
    if input_diode:
        return "x" + half, "vss"
    return "t" + half, "x" + half


def track_of(net, row):
    if net == "vss":
        return TRACK_VSS
    return TRACK_X if net[0] == "x" else TRACK_T


def centre(row, column):
    return ORIGIN_X + column * PITCH_X, ORIGIN_Y + row * PITCH_Y


def draw_unit_wiring(draw, x, y, diode, emitter, row):
    # collector to base beside the emitter, then up or down to the diode net's track
    draw.box(METAL1, x + 0.905, y - 1.25, x + 1.445, y + 1.26)
    track = track_of(diode, row)
    draw.box(METAL2, x + 1.165, y + min(-0.75, track - 0.2), x + 1.445, y + max(0.75, track + 0.2))
    for dy in (-0.6, 0.6):
        draw.square(VIA1, x + DIODE_BAR, y + dy, 0.19)
    draw.square(VIA2, x + DIODE_BAR, y + track, 0.19)
    if emitter == "vss":
        draw.box(METAL2, x - 0.3, y + TRACK_VSS - 0.25, x + 0.3, y - 0.7)
    draw.square(VIA2, x, y + track_of(emitter, row), 0.19)


def dummy_cell(layout, unit_cell):
    """The kit cell without its emitter window, heat marker and contacts, so that the ring keeps the array's
    surroundings but is no transistor. A shorted npn13G2 at zero current with the kit's default self-heating
    stalls ngspice."""
    dummy = layout.create_cell("npn13G2_dummy")
    dummy.copy_tree(layout.cell(unit_cell))
    dummy.flatten(True)
    for layer in (EMWIND, HEATTRANS, CONT):
        dummy.shapes(layout.layer(*layer)).clear()
    return dummy.cell_index()


def draw_array(draw, unit_cell):
    dummy = dummy_cell(draw.layout, unit_cell)
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            x, y = centre(row, column)
            nets = unit_nets(row, column)
            cell = dummy if nets == ("vss", "vss") else unit_cell
            draw.cell.insert(db.DCellInstArray(cell, db.DTrans(db.DVector(x, y))))
            draw_unit_wiring(draw, x, y, *nets, row)


def array_box():
    return 0.0, 0.0, (COLUMNS + 2) * PITCH_X, (ROWS + 2) * PITCH_Y


def trunk_x(net, side):
    left, _, right, _ = array_box()
    offset = TRUNK_GAP + TRUNKS[side].index(net) * TRUNK_PITCH
    return left - offset if side == "left" else right + offset


def trunk_sides(net):
    return [side for side in ("left", "right") if net in TRUNKS[side]]


def draw_ring(draw, layer, inner, outer):
    left, bottom, right, top = array_box()
    draw.box(layer, left - outer, bottom - outer, right + outer, bottom - inner)
    draw.box(layer, left - outer, top + inner, right + outer, top + outer)
    draw.box(layer, left - outer, bottom - outer, left - inner, top + outer)
    draw.box(layer, right + inner, bottom - outer, right + outer, top + outer)


def draw_guard_ring(draw):
    # substrate tie for the npn substrate terminals, joined to the vss track of every row
    left, bottom, right, top = array_box()
    middle = 0.8
    draw_ring(draw, ACTIV, 0.5, 1.1)
    draw_ring(draw, PSD, 0.4, 1.2)
    draw_ring(draw, METAL1, middle - 0.2, middle + 0.2)

    pitch = 0.5
    along_x = int((right - left + 2 * middle - 0.4) / pitch)
    along_y = int((top - bottom + 2 * middle - 0.4) / pitch)
    for k in range(along_x + 1):
        x = left - middle + 0.2 + k * (right - left + 2 * middle - 0.4) / along_x
        draw.square(CONT, x, bottom - middle, 0.16)
        draw.square(CONT, x, top + middle, 0.16)
    for k in range(1, along_y):
        y = bottom - middle + 0.2 + k * (top - bottom + 2 * middle - 0.4) / along_y
        draw.square(CONT, left - middle, y, 0.16)
        draw.square(CONT, right + middle, y, 0.16)

    for row in range(ROWS + 2):
        _, y = centre(row, 0)
        for x in (left - middle, right + middle):
            draw.square(METAL2, x, y + TRACK_VSS, 0.4)
            draw.square(VIA1, x, y + TRACK_VSS, 0.19)
            draw.square(VIA2, x, y + TRACK_VSS, 0.19)


def draw_tracks(draw):
    left, _, right, _ = array_box()
    for row in range(ROWS + 2):
        _, y = centre(row, 0)
        reach = {"vss": [left, right]}
        for column in range(COLUMNS + 2):
            x, _ = centre(row, column)
            diode, emitter = unit_nets(row, column)
            reach.setdefault(diode, []).append(x + DIODE_BAR)
            reach.setdefault(emitter, []).append(x)
        for net, places in reach.items():
            height = y + track_of(net, row)
            ends = [trunk_x(net, side) for side in trunk_sides(net)]
            draw.box(METAL3, min(ends + places) - 0.45, height - 0.15, max(ends + places) + 0.45, height + 0.15)
            for x in ends:
                for dx in (-0.22, 0.22):
                    draw.square(VIA3, x + dx, height, 0.19)


def draw_trunks(draw):
    _, bottom, _, top = array_box()
    for side, nets in TRUNKS.items():
        for net in nets:
            x = trunk_x(net, side)
            draw.box(METAL4, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top)
            if side == trunk_sides(net)[0]:
                draw.pin(METAL4, net, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top)


def cap_origins():
    """(lower left of the MIM, net) of every unit, p n n p in both rows, and the block's extent."""
    left, bottom, right, top = array_box()
    step = snap(CAP_SIDE_UM + 2 * CAP_ENCLOSURE + CAP_GAP)
    width = CAP_UNITS * step - CAP_GAP
    height = 2 * step - CAP_GAP
    x0 = snap((left + right - width) / 2 + CAP_ENCLOSURE)
    y0 = snap((bottom + top - height) / 2 + CAP_ENCLOSURE)
    pattern = "pnnp"
    units = [(x0 + column * step, y0 + row * step, "c" + pattern[column]) for row in range(2) for column in range(CAP_UNITS)]
    return units, (x0 - CAP_ENCLOSURE, y0 - CAP_ENCLOSURE, x0 - CAP_ENCLOSURE + width, y0 - CAP_ENCLOSURE + height)


def draw_caps(draw, cap_cell):
    units, (block_left, block_bottom, block_right, block_top) = cap_origins()
    for x, y, _ in units:
        draw.cell.insert(db.DCellInstArray(cap_cell, db.DTrans(db.DVector(x, y))))

    # bottom plates to vss through metal4 straps that cross the vss tracks; they run across the loop
    # tracks, never along them, to keep the loop nodes light
    _, bottom, _, top = array_box()
    vss_heights = [centre(row, 0)[1] + TRACK_VSS for row in range(ROWS + 2)]
    for column_left in sorted({x for x, _, _ in units}):
        for fraction in (0.25, 0.75):
            x = column_left + fraction * CAP_SIDE_UM
            draw.box(METAL4, x - 0.5, vss_heights[0] - 0.5, x + 0.5, vss_heights[-1] + 0.5)
            for height in vss_heights:
                for dy in (-0.22, 0.22):
                    draw.square(VIA3, x + dy, height, 0.19)
            for ux, uy, _ in units:
                if ux == column_left:
                    for k in range(8):
                        draw.square(VIA4, x, uy + 2.0 + k * (CAP_SIDE_UM - 4.0) / 7, 0.19)

    # top plates through a topmetal2 strap over each column, cp joined above the block and cn below,
    # so that no strap crosses a plate of the other side
    bars = {"cp": (block_top + BAR_GAP, block_top + BAR_GAP + BAR_WIDTH),
            "cn": (block_bottom - BAR_GAP - BAR_WIDTH, block_bottom - BAR_GAP)}
    columns = sorted({(x, net) for x, _, net in units})
    for x, net in columns:
        middle = x + CAP_SIDE_UM / 2
        if net == "cp":
            draw.box(TOPMETAL2, middle - STRAP_WIDTH / 2, block_bottom + CAP_ENCLOSURE, middle + STRAP_WIDTH / 2, bars["cp"][1])
        else:
            draw.box(TOPMETAL2, middle - STRAP_WIDTH / 2, bars["cn"][0], middle + STRAP_WIDTH / 2, block_top - CAP_ENCLOSURE)
        for ux, uy, _ in units:
            if ux == x:
                low, high = uy + CAP_PLATE[0] + 0.5, uy + CAP_PLATE[1] - 0.5
                count = int((high - low - 0.9) / 2.0) + 1
                start = (low + high) / 2 - (count - 1) * 2.0 / 2
                for k in range(count):
                    for dx in (-1.0, 1.0):
                        draw.square(TOPVIA2, middle + dx, start + k * 2.0, 0.9)
    for net, (low, high) in bars.items():
        ends = [x + CAP_SIDE_UM / 2 for x, strap_net in columns if strap_net == net]
        first, last = min(ends) - STRAP_WIDTH / 2, max(ends) + STRAP_WIDTH / 2
        draw.box(TOPMETAL2, first, low, last, high)
        draw.pin(TOPMETAL2, net, first, low, last, high)


def cap_unit(build):
    """The kit's cmim PCell at the unit size, drawn by KLayout itself because the PCells need its application."""
    path = build / "cmim_unit.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(PDK / "libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-rd", f"side={CAP_SIDE_UM}u", "-rd", f"output={path}",
                    "-r", str(ROOT / "layout/cmim_unit.py")], check=True, env=environment)
    return path


def main(output):
    build = output.parent
    build.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(KIT_GDS))
    layout.read(str(cap_unit(build)))
    top = layout.create_cell("integrator_core")
    draw = Drawing(layout, top)

    draw_array(draw, layout.cell("npn13G2").cell_index())
    draw_guard_ring(draw)
    draw_tracks(draw)
    draw_trunks(draw)
    draw_caps(draw, layout.cell("cmim_unit").cell_index())

    # the top cell and what it calls, not the rest of the kit library
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(output), options)
    box = top.dbbox()
    print(f"integrator_core {box.width():.2f} x {box.height():.2f} um, {UNITS * 4} units and "
          f"{(COLUMNS + 2) * (ROWS + 2) - COLUMNS * ROWS} dummies")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/integrator_core.gds")
