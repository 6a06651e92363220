import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw  # noqa: E402
from draw import Canvas, Mos, Resistor, draw_trunks, label_ports, plan_trunks, stack_rows  # noqa: E402

CELL = "kowhai_bias"
PORTS = ["vdd", "vss", "ibias", "vbp", "vbpc", "vbn", "vbnc", "vbtp", "vbtn"]


# PATTERNS
def islands(source, gate, devices):
    """One finger a device, each on its own island with its source on the left."""
    pattern = [source, "dummy", source]
    for name, drain in devices:
        pattern += ["|", source, f"{gate}@{name}", drain]
    return pattern + ["|", source, "dummy", source]


# MIRRORS
# Every finger is as wide as its schematic device, or splits one of 7 um and more (the kit's widest
# bin), so that the extraction, simulated finger by finger, keeps the schematic's model bin. The
# copies of each tail line and the fingers of xmp4 are spread about the row's centre, so that a
# gradient along the row moves every line alike.
NMOS_MIRROR = [("xmn3a", "vbtp"), ("xmn1", "vbp"), ("xmn3b", "vbtp"), ("xmn0", "ibias"),
               ("xmn3c", "vbtp"), ("xmn2", "vbpc"), ("xmn3d", "vbtp")]
PMOS_MIRROR = [("xmp5a", "vbtn"), ("xmp4", "vbnc"), ("xmp5b", "vbtn"), ("xmp6", "vbn"),
               ("xmp4", "vbnc"), ("xmp1", "vbp"), ("xmp5c", "vbtn"), ("xmp4", "vbnc"),
               ("xmp5d", "vbtn")]


# ROWS
def nmos_row():
    return [
        Mos("n", 0.35, 10.6, ["nsnk", "vbnc@xmn4", "vbnc", "vbnc@xmn4", "nsnk"], lvt=True),
        Mos("n", 1, 4, islands("vss", "ibias", NMOS_MIRROR)),
        Mos("n", 1, 4, ["vss", "vbn@xmn6", "vbn"]),
        Mos("n", 0.35, 1.4, ["vss", "vbtn@xmn5a", "vbtn", "vbtn@xmn5b", "vss",
                             "vbtn@xmn5c", "vbtn", "vbtn@xmn5d", "vss"]),
    ]


def pmos_row():
    # The cascode line's tap on the mirror's left keeps every mirror finger within 15 um of one.
    return [
        Mos("p", 2, 4, ["vdd", "vbpc@xmp2t", "psrc"]),
        Mos("p", 0.5, 10, ["psrc", "vbpc@xmp2", "vbpc"]),
        Mos("p", 1, 10, islands("vdd", "vbp", PMOS_MIRROR)),
        Mos("p", 0.35, 8, ["vdd", "vbtp@xmp3a", "vbtp", "vbtp@xmp3b", "vdd",
                           "vbtp@xmp3c", "vbtp", "vbtp@xmp3d", "vdd"]),
    ]


# FLOORPLAN
def floorplan():
    """Rows from the bottom: the 15 kohm strip, the NMOS devices, the PMOS devices."""
    return [
        [("nsnk", Resistor(1, 45), "vss")],
        nmos_row(),
        pmos_row(),
    ]


def build(path):
    canvas = Canvas(CELL)
    channels = stack_rows(canvas, floorplan(), 0)
    trunks = plan_trunks(channels, ports=PORTS)
    draw_trunks(canvas, channels, trunks)
    label_ports(canvas, trunks, PORTS)
    canvas.write(path)
    return canvas


def drawn_rows():
    return draw.mos_units(floorplan())


def junction_table():
    return draw.junction_table(drawn_rows())


def gate_table():
    return draw.gate_table(drawn_rows())


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{CELL}.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas = build(out)
    box = canvas.cell.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    print(f"{CELL}: {width:.2f} x {height:.2f} um, {width * height / 1e6:.5f} mm2")
