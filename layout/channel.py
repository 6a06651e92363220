import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from draw import LABELS, Canvas, snap  # noqa: E402

CELL = "kowhai_channel"
LEAVES = ("kowhai_core", "kowhai_bias", "kowhai_rc")
PORTS = ["vdd", "vss", "ibias", "vin", "vout", "narrow"]

NETWORK_GAP = 4000    # network to core, room for the out jog
BIAS_GAP = 12000      # core to bias block, the bias lines' metal 3 tracks
WIRE = 400            # metal 4 wire
TRACK_PITCH = 900     # metal 3 tracks and metal 4 columns
SPACE = 400           # between wires of two nets, above the 300 nm rule
STRAP_PITCH = 2500    # supply straps under the channel

# Core landings, in the core's own coordinates (nm). The out line runs under the bias line
# landings of vbtn and vbn, which come down from above, so it crosses none of them.
CORE_OUT_Y = 50300
CORE_VSS_TAB_X = 23600   # xcnf's bottom plate tab, vss
CORE_VDD_TAB_X = 48960   # xcpf's bottom plate tab, vdd
CORE_VSS_TRUNK_X = 86675  # a vss trunk that no bias line runs beside
CORE_VDD_TRUNK_X = 55320

# A bias pin whose way down would run beside another pin's steps aside first (nm)
BIAS_JOGS = {"vbpc": -1000}


# LEAF PINS
def pins(layout, cell):
    """Port labels of a leaf's top cell: {net: (metal, x, y)}."""
    found = {}
    for metal, (layer, purpose) in LABELS.items():
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.x, shape.text.y)
    return found


def trunk_span(layout, cell, x, y):
    """The metal 3 shape of a leaf under a point, as a box."""
    region = db.Region(cell.begin_shapes_rec(layout.find_layer(70, 20))).merged()
    for polygon in region.each():
        if polygon.inside(db.Point(x, y)):
            return polygon.bbox()
    raise ValueError(f"no metal 3 under {x}, {y} in {cell.name}")


def clear(paths):
    """True when no two nets' segments come within a wire spacing on the same metal."""
    boxes = []
    for net, route in paths.items():
        for metal, (x0, y0), (x1, y1) in route:
            box = db.Box(min(x0, x1) - WIRE // 2, min(y0, y1) - WIRE // 2,
                         max(x0, x1) + WIRE // 2, max(y0, y1) + WIRE // 2)
            boxes.append((net, metal, box))
    for (net_a, metal_a, a), (net_b, metal_b, b) in itertools.combinations(boxes, 2):
        if net_a != net_b and metal_a == metal_b and a.enlarged(SPACE, SPACE).overlaps(b):
            return False
    return True


# WIRES
class Wiring:
    def __init__(self, canvas):
        self.canvas = canvas

    def h4(self, y, x0, x1):
        self.canvas.rect("met4", min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)

    def v4(self, x, y0, y1):
        self.canvas.rect("met4", x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)

    def h3(self, y, x0, x1):
        self.canvas.rect("met3", min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)

    def segment(self, metal, x0, y0, x1, y1):
        if x0 == x1 and y0 == y1:
            return
        self.canvas.rect(metal, min(x0, x1) - WIRE / 2, min(y0, y1) - WIRE / 2,
                         max(x0, x1) + WIRE / 2, max(y0, y1) + WIRE / 2)

    def via3(self, x, y):
        self.canvas.rect("via3", x - 100, y - 100, x + 100, y + 100)
        self.canvas.rect("met3", x - 200, y - 200, x + 200, y + 200)
        self.canvas.rect("met4", x - 200, y - 200, x + 200, y + 200)


def build(path, leaf_dir):
    canvas = Canvas(CELL)
    layout, top = canvas.layout, canvas.cell
    for leaf in LEAVES:
        layout.read(os.path.join(leaf_dir, leaf + ".gds"))
    cells = {leaf: layout.cell(leaf) for leaf in LEAVES}
    found = {leaf: pins(layout, cells[leaf]) for leaf in LEAVES}
    boxes = {leaf: cells[leaf].bbox() for leaf in LEAVES}
    wires = Wiring(canvas)

    # PLACEMENT
    # The network on the left, the core to its right with the bottoms aligned, and the bias
    # block over the core's input side, where the bias lines land.
    rc, core, bias = boxes["kowhai_rc"], boxes["kowhai_core"], boxes["kowhai_bias"]
    origin = {"kowhai_rc": (-rc.left, -rc.bottom)}
    core_x = rc.width() + NETWORK_GAP - core.left
    origin["kowhai_core"] = (core_x, -core.bottom)
    origin["kowhai_bias"] = (core_x - bias.left, core.top + BIAS_GAP - bias.bottom)
    for leaf in LEAVES:
        dx, dy = origin[leaf]
        top.insert(db.CellInstArray(cells[leaf].cell_index(), db.Trans(dx, dy)))

    def at(leaf, net):
        metal, x, y = found[leaf][net]
        dx, dy = origin[leaf]
        return metal, x + dx, y + dy

    def core_point(x, y):
        return x + origin["kowhai_core"][0], y + origin["kowhai_core"][1]

    # INP
    _, x, y = at("kowhai_rc", "inp")
    _, tx, _ = at("kowhai_core", "inp")
    wires.h4(y, x, tx)
    wires.via3(tx, y)

    # OUT
    # The network's out comes down the gap to the line that joins inn to out under the bias
    # lines' landings.
    _, x, y = at("kowhai_rc", "out")
    _, inn_x, _ = at("kowhai_core", "inn")
    _, out_x, _ = at("kowhai_core", "out")
    jog = origin["kowhai_core"][0] - NETWORK_GAP / 2
    line_y = core_point(0, CORE_OUT_Y)[1]
    wires.h4(y, x, jog)
    wires.v4(jog, y, line_y)
    wires.h4(line_y, jog, out_x)
    wires.via3(inn_x, line_y)
    wires.via3(out_x, line_y)
    canvas.label("met4", (inn_x + out_x) / 2, line_y, "vout")

    # BIAS LINES
    # Each line leaves its pin on metal 4 downwards, crosses to its column on a metal 3 track
    # between the blocks, and comes down over the core to its landing. Columns sit on the
    # landings unless two would be closer than a pitch. The supplies land on core trunks that
    # reach the core's top (vdd) or the middle of the core (vss).
    lines = ["vbtp", "vbpc", "vbtn", "vbp", "vbn", "vbnc"]
    routes = {}
    previous = None
    for lx, ly, net in sorted((at("kowhai_core", net)[1], at("kowhai_core", net)[2], net)
                              for net in lines):
        column = lx if previous is None or lx - previous >= TRACK_PITCH else previous + TRACK_PITCH
        routes[net] = (column, lx, ly)
        previous = column
    for net, trunk_x, probe_y in (("vdd", CORE_VDD_TRUNK_X, core.top - 3000),
                                  ("vss", CORE_VSS_TRUNK_X, CORE_OUT_Y + 40000)):
        top_y = trunk_span(layout, cells["kowhai_core"], trunk_x, probe_y).top
        x, y = core_point(trunk_x, top_y - 300)
        routes[net] = (x, x, y)
    core_top = core_point(0, core.top)[1]
    bias_bottom = origin["kowhai_bias"][1] + bias.bottom
    nets = lines + ["vdd", "vss"]
    _, ibias_x, ibias_y = at("kowhai_bias", "ibias")
    bias_top = origin["kowhai_bias"][1] + bias.top
    ibias_path = [("met4", (ibias_x, ibias_y), (ibias_x, bias_top - WIRE / 2))]
    for order in itertools.permutations(nets):
        paths = {}
        for index, net in enumerate(order):
            track = core_top + 1500 + index * TRACK_PITCH
            _, px, py = at("kowhai_bias", net)
            px_down = px + BIAS_JOGS.get(net, 0)
            column, landing_x, landing_y = routes[net]
            if abs(px_down - column) < TRACK_PITCH:
                px_down = column  # straight down, with no track
            paths[net] = [("met4", (px, py), (px_down, py)), ("met4", (px_down, py), (px_down, track)),
                          ("met3", (px_down, track), (column, track)),
                          ("met4", (column, track), (column, landing_y)),
                          ("met4", (column, landing_y), (landing_x, landing_y))]
        if clear({**paths, "ibias": ibias_path}):
            break
    else:
        raise ValueError("no order of the bias tracks keeps the wires apart")
    for net, route in paths.items():
        _, px, py = at("kowhai_bias", net)
        wires.via3(px, py)
        for metal, (x0, y0), (x1, y1) in route:
            wires.segment(metal, x0, y0, x1, y1)
        for metal, start, end in route[1:4]:
            if metal == "met3" and start != end:
                wires.via3(*start)
                wires.via3(*end)
        wires.via3(*route[-1][2])
    assert bias_bottom > core_top + 1500 + len(nets) * TRACK_PITCH

    # IBIAS
    wires.via3(ibias_x, ibias_y)
    wires.v4(ibias_x, ibias_y, bias_top - WIRE / 2)
    canvas.label("met4", ibias_x, bias_top - WIRE, "ibias")

    # SUPPLIES
    # Straps under the channel join the network's supply pins to the core's capacitor tabs
    # (xcnf's bottom plate is vss, xcpf's vdd). The network's vss pin lies left of its vdd pin
    # while the core's vss tab lies left of its vdd tab, so the vss strap runs on metal 3 under
    # the vdd stub.
    vss_strap, vdd_strap = -STRAP_PITCH, -2 * STRAP_PITCH
    _, x, y = at("kowhai_rc", "vss")
    tab_x, tab_y = core_point(CORE_VSS_TAB_X, 300)
    wires.v4(x, y, vss_strap)
    wires.via3(x, vss_strap)
    wires.h3(vss_strap, x, tab_x)
    wires.via3(tab_x, vss_strap)
    wires.v4(tab_x, vss_strap, tab_y)
    canvas.label("met3", (x + tab_x) / 2, vss_strap, "vss")
    _, x, y = at("kowhai_rc", "vdd")
    tab_x, tab_y = core_point(CORE_VDD_TAB_X, 300)
    wires.v4(x, y, vdd_strap)
    wires.h4(vdd_strap, x, tab_x)
    wires.v4(tab_x, vdd_strap, tab_y)
    canvas.label("met4", (x + tab_x) / 2, vdd_strap, "vdd")

    # NETWORK PORTS
    # in and narrow come down past both straps to the channel's lower edge.
    edge = vdd_strap - STRAP_PITCH
    for net, port in (("in", "vin"), ("narrow", "narrow")):
        _, x, y = at("kowhai_rc", net)
        wires.v4(x, y, edge + WIRE / 2)
        canvas.label("met4", x, edge + WIRE, port)

    layout.write(path)
    box = top.bbox()
    print(f"{CELL}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"{box.width() * box.height() / 1e12:.4f} mm2")
    for leaf in LEAVES:
        leaf_box = boxes[leaf]
        print(f"  {leaf}: {leaf_box.width() / 1000:.2f} x {leaf_box.height() / 1000:.2f} um, "
              f"{leaf_box.width() * leaf_box.height() / 1e12:.4f} mm2")
    return canvas


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kowhai_channel.gds"
    build(out, os.path.dirname(out) or ".")
