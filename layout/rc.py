import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw  # noqa: E402
from draw import (ROW_GAP, Canvas, Mos, Resistor, StrappedMim, draw_trunks, stack_rows, via1,  # noqa: E402
                  via2, via3)

CELL = "kowhai_rc"
UNIT_CELL = "kowhai_mim_unit"
UNIT = (63.2, 63.2)
MID_STRAPS = [0.125, 0.375, 0.625, 0.875]
INP_STRAPS = [0.05]
INP_VIA_ROW = 16000  # inp's via rows run only this far from the column gap

# ARRAY
# Common centroid: C1 and C1n on the diagonals of the outer rows, C2 and C2n in the middle.
ARRAY = {  # (row, column): instance, top plate net, bottom plate net
    (2, 0): ("xc1a", "mid", "out"), (2, 1): ("xc1na", "mid", "bank1"),
    (1, 0): ("xc2", "inp", "vss"), (1, 1): ("xc2n", "inp", "bank2"),
    (0, 0): ("xc1nb", "mid", "bank1"), (0, 1): ("xc1b", "mid", "out"),
}
ARRAY_X = 2400
ARRAY_Y = 4800
COLUMN_GAP = 5000
ROW_SPACE = 3000
INP_X = 69600           # inp's metal 4 drop in the column gap, clear of out's track
BAR = (135600, 136400)  # metal 4 joins of the outer rows' straps, clear of the plates
EXIT_X = 137500         # via 3 of each plate's metal 3 tab on the right
EXITS = {"out": 64500, "bank2": 80000, "bank1": 152000}

# SWITCH AND INVERTER COLUMN
COLUMN_X = 143000
RESISTOR_X = 141000
TRUNK_X = {
    "bank1": 139500, "vss": 140400, "in": 141500, "inp": 142400, "out": 144000,
    "bank2": 144900, "engage": 145800, "normal": 146700, "narrow": 147600, "vdd": 148500,
    "mid": 155000,
}
BOTTOM_PORTS = ["in", "narrow", "vdd"]
STUB_Y = 1500


def fingers(source, gate, drain, count):
    """count fingers in pairs around each drain strip, sources shared between pairs."""
    return [source] + [gate, drain, gate, source] * (count // 2)


# DEVICES
def rows():
    s1n = Mos("n", 0.35, 10, fingers("out", "engage@xms1n", "bank1", 6), lvt=True)
    s1p = Mos("p", 0.35, 25, fingers("out", "normal@xms1p", "bank1", 6), lvt=True)
    t1n = Mos("n", 0.35, 0.42, ["mid", "normal@xmt1n", "bank1"], lvt=True)
    t1p = Mos("p", 0.35, 0.42, ["mid", "engage@xmt1p", "bank1"], lvt=True)
    s2 = Mos("n", 0.35, 7.5, fingers("vss", "engage@xms2", "bank2", 2))
    t2n = Mos("n", 0.35, 0.42, ["inp", "normal@xmt2n", "bank2"], lvt=True)
    t2p = Mos("p", 0.35, 0.42, ["inp", "engage@xmt2p", "bank2"], lvt=True)
    mn1 = Mos("n", 0.35, 2, ["vss", "narrow@xmn1", "normal"])
    mp1 = Mos("p", 0.35, 4, ["vdd", "narrow@xmp1", "normal"])
    mn2 = Mos("n", 0.35, 2, ["vss", "normal@xmn2", "engage"])
    mp2 = Mos("p", 0.35, 4, ["vdd", "normal@xmp2", "engage"])
    return [[s1n], [s1p], [t1n, t2n, s2, mn1, mn2], [t1p, t2p, mp1, mp2]]


RESISTORS = [  # bottom to top: instance, left head net, right head net
    ("dummy", "vss", "vss"),
    ("xr1", "in", "mid"),
    ("xr2", "inp", "mid"),
    ("dummy", "vss", "vss"),
]
STRIP = (1.41, 10.915)
STRIP_SPACE = 1300  # rpm.2: 0.84 um between the strips' rpm


# CAPACITOR ARRAY
def plate_origin(row, column):
    unit = StrappedMim(*UNIT)
    return (ARRAY_X + column * (unit.width + COLUMN_GAP),
            ARRAY_Y + row * (unit.height + ROW_SPACE))


def draw_array(canvas):
    """The six units, their straps and bars, and the metal 3 ties between the plates."""
    plates = {}
    for (row, column), (name, top, bottom) in ARRAY.items():
        x, y = plate_origin(row, column)
        if top == "inp":
            # Short via rows beside the column gap, joined there and taken down into the gap
            # between the rows, so that inp's metal 4 crosses no plate.
            unit = StrappedMim(*UNIT, places=INP_STRAPS)
            cx0, cx1 = x + unit.CAPM_ENCLOSURE, x + unit.CAPM_ENCLOSURE + unit.w
            span = (cx1 - INP_VIA_ROW, INP_X + 200) if column == 0 else (INP_X - 200, cx0 + INP_VIA_ROW)
        else:
            unit = StrappedMim(*UNIT, places=MID_STRAPS)
            span = (None, BAR[1] if column == 0 else None)
        plates[(row, column)] = (unit.draw(canvas, x, y, *span), unit.strap_ys(y))
    inp_y = inp_height()
    canvas.rect("met4", INP_X - 200, inp_y - 200, INP_X + 200, plates[(1, 0)][1][0] + 200)
    for row in (0, 2):
        ys = plates[(row, 1)][1]
        canvas.rect("met4", BAR[0], ys[0] - 200, BAR[1], ys[-1] + 200)

    # OUT THROUGH THE COLUMN GAP
    # out joins the upper left plate to the lower right one between the columns; bank1 goes
    # round the outside, so the two diagonals never cross.
    left, right = plates[(2, 0)][0], plates[(0, 1)][0]
    track = (left[2] + 1400, left[2] + 2400)
    canvas.rect("met3", track[0], right[1] + 5000, track[1], left[3] - 10000)
    canvas.rect("met3", left[2], left[1] + 14000, track[0], left[3] - 10000)
    canvas.rect("met3", track[1], right[1] + 5000, right[0], right[3] - 14000)

    # BANK1 AND VSS ROUND THE OUTSIDE
    lower_left = plates[(0, 0)][0]
    canvas.rect("met3", lower_left[0], 2400, TRUNK_X["bank1"] + 200, 3400)
    canvas.rect("met3", lower_left[0] + 14000, 3400, lower_left[2] - 14000, lower_left[1])
    middle_left = plates[(1, 0)][0]
    canvas.rect("met3", 0, 0, TRUNK_X["vss"] + 200, 1000)
    canvas.rect("met3", 0, 0, 1000, middle_left[3] - 20000)
    canvas.rect("met3", 1000, middle_left[1] + 20000, middle_left[0], middle_left[3] - 20000)

    # PLATE EXITS ON THE RIGHT
    plate_right = plates[(0, 1)][0][2]
    for net, y in EXITS.items():
        canvas.rect("met3", plate_right, y - 500, EXIT_X + 200, y + 500)
        via3(canvas, EXIT_X, y)
    return plates


def inp_height():
    """Middle of the gap between the lower and middle rows, where inp runs to the right edge."""
    unit = StrappedMim(*UNIT)
    return ARRAY_Y + unit.height + ROW_SPACE / 2


# RESISTORS
def draw_resistors(canvas, y0):
    """Four strips side by side along x, dummies at both ends; returns each strip's middle height."""
    heights = []
    resistor = Resistor(*STRIP)
    for index, (name, left, right) in enumerate(RESISTORS):
        y = y0 + index * (resistor.height + STRIP_SPACE)
        heads = resistor.draw(canvas, RESISTOR_X, y)
        middle = y + resistor.height / 2
        heights.append(middle)
        left_via, right_via = heads[0][0] + 230, heads[1][0] + 510
        via1(canvas, left_via, middle)
        if name == "dummy":
            via1(canvas, right_via, middle)
            canvas.rect("met2", TRUNK_X["vss"] - 185, middle - 150, right_via + 160, middle + 150)
            via2(canvas, TRUNK_X["vss"], middle)
            continue
        x = TRUNK_X[left]
        canvas.rect("met2", min(x - 185, left_via - 160), middle - 150, max(x + 185, left_via + 160),
                    middle + 150)
        via2(canvas, x, middle)
        if name == "xr1":
            via1(canvas, right_via, middle)
            canvas.rect("met2", right_via - 160, middle - 150, TRUNK_X["mid"] + 185, middle + 150)
            via2(canvas, TRUNK_X["mid"], middle)
    # The two mid heads meet on metal 1.
    first, second = heights[1], heights[2]
    x0 = RESISTOR_X + resistor.width - Resistor.HEAD - 80 + 20
    canvas.rect("met1", x0, first - resistor.height / 2 + 20, x0 + 2120,
                second + resistor.height / 2 - 20)
    return heights


# CELL
def build(path):
    canvas = Canvas(CELL)
    plates = draw_array(canvas)
    channels = stack_rows(canvas, rows(), ARRAY_Y, COLUMN_X)
    last = channels[-1][0]
    heights = draw_resistors(canvas, last.y + last.height() + ROW_GAP + 400)
    resistor_at = {left: y for (name, left, _), y in zip(RESISTORS, heights) if name != "dummy"}

    # LANDINGS ON THE TRUNKS
    mid_low = plates[(0, 1)][1][-1]
    mid_high = plates[(2, 1)][1][0]
    inp_y = inp_height()
    landings = {
        "bank1": [2900, EXITS["bank1"]], "vss": [500, heights[-1]], "in": [STUB_Y, resistor_at["in"]],
        "inp": [inp_y, resistor_at["inp"]], "out": [EXITS["out"]], "bank2": [EXITS["bank2"]],
        "mid": [mid_low, mid_high, heights[1]], "narrow": [STUB_Y], "vdd": [STUB_Y], "engage": [],
        "normal": [],
    }
    for channel, strips in channels:
        for strip in strips:
            landings[strip.net].append(channel.track_y(strip.net))
    trunks = [(net, TRUNK_X[net], min(ys), max(ys)) for net, ys in landings.items()]
    draw_trunks(canvas, channels, trunks)

    # METAL 4 TO THE TRUNKS
    for net, y in EXITS.items():
        if net != "out":
            canvas.rect("met4", EXIT_X - 200, y - 200, TRUNK_X[net] + 200, y + 200)
            via3(canvas, TRUNK_X[net], y)
    for y in (mid_low, mid_high):
        canvas.rect("met4", BAR[1], y - 200, TRUNK_X["mid"] + 200, y + 200)
        via3(canvas, TRUNK_X["mid"], y)
    via3(canvas, TRUNK_X["inp"], inp_y)
    via3(canvas, TRUNK_X["out"], EXITS["out"])

    # PORTS
    right = canvas.cell.bbox().right
    for net, y, x0 in (("inp", inp_y, INP_X - 200), ("out", EXITS["out"], EXIT_X - 200)):
        canvas.rect("met4", x0, y - 200, right, y + 200)
        canvas.label("met4", right - 100, y, net)
    for net in BOTTOM_PORTS:
        via3(canvas, TRUNK_X[net], STUB_Y)
        canvas.rect("met4", TRUNK_X[net] - 200, 0, TRUNK_X[net] + 200, STUB_Y)
        canvas.label("met4", TRUNK_X[net], 100, net)
    via3(canvas, 30000, 500)
    canvas.rect("met4", 29800, 0, 30200, 500)
    canvas.label("met4", 30000, 100, "vss")

    canvas.write(path)
    box = canvas.cell.dbbox()
    print(f"{CELL}: width {box.width():.2f} um, height {box.height():.2f} um, "
          f"area {box.width() * box.height():.0f} um2")
    return canvas


def build_unit(path):
    """One unit as the outer rows strap it, straps joined beyond the plate, both plates labelled."""
    canvas = Canvas(UNIT_CELL)
    unit = StrappedMim(*UNIT, places=MID_STRAPS)
    ys = unit.strap_ys(0)
    unit.draw(canvas, 0, 0, x1=unit.width + 1800)
    canvas.rect("met4", unit.width + 1000, ys[0] - 200, unit.width + 1800, ys[-1] + 200)
    canvas.label("met4", unit.width + 1400, ys[0], "top")
    canvas.label("met3", 300, 300, "bottom")
    canvas.write(path)
    return canvas


# TABLES
def drawn_rows():
    for units in rows():
        yield from units


def junction_table():
    return draw.junction_table(drawn_rows())


def gate_table():
    return draw.gate_table(drawn_rows())


def mim_table():
    """{instance: (width, length, top net, bottom net)} of the drawn units."""
    return {name: (*UNIT, top, bottom) for name, top, bottom in ARRAY.values()}


def resistor_table():
    return {name: (*STRIP, left, right) for name, left, right in RESISTORS if name != "dummy"}


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{CELL}.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    if len(sys.argv) > 2 and sys.argv[2] == "--unit":
        build_unit(out)
    else:
        build(out)
