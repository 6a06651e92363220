import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw  # noqa: E402
from draw import (Canvas, Mim, Mos, Resistor, draw_trunks, label_ports, plan_trunks, stack_rows,
                  trunk_at, via3)

PORTS = ["vdd", "vss", "inp", "inn", "out", "vbp", "vbpc", "vbn", "vbnc", "vbtp", "vbtn"]
LANDING = 1700  # metal 3 keeps 1.34 um from a MIM's bottom plate


# PATTERNS
def units(source, gate, drains, count):
    """count finger pairs, each pair around one drain, sources shared; drains cycle."""
    pattern = [source]
    for index in range(count):
        drain = drains[index % len(drains)]
        pattern += [gate, drain, gate, source]
    return pattern


def interleaved(source, order, gates, drains):
    """Finger pairs in the order given ("A", "B"), with their own gate and drain each."""
    pattern = [source]
    for key in order:
        pattern += [gates[key], drains[key], gates[key], source]
    return pattern


def centroid(source, first, second):
    """One row of a common-centroid pair: first, second, second, first, drains outside.

    first and second are (gate, drain); the middle drain is shared by second.
    """
    (ga, da), (gb, db) = first, second
    return [da, "dummy", da, ga, source, gb, db, gb, source, ga, da, "dummy", da]


def dummies(pattern):
    return [pattern[0], "dummy"] + pattern + ["dummy", pattern[-1]]


# INPUT STAGE
def input_rows():
    pair_a = ("inp@in.xmn1", "outn1"), ("inn@in.xmn2", "outn2")
    pair_b = ("inn@in.xmn2", "outn2"), ("inp@in.xmn1", "outn1")
    ppair_a = ("inp@in.xmp1", "outp1"), ("inn@in.xmp2", "outp2")
    ppair_b = ("inn@in.xmp2", "outp2"), ("inp@in.xmp1", "outp1")
    nmos = {
        "tail": Mos("n", 0.35, 7.1, units("vss", "vbtn@in.xmtn", ["ntail"], 1)),
        "pair_a": Mos("n", 1.25, 3.125, centroid("ntail", *pair_a), lvt=True),
        "pair_b": Mos("n", 1.25, 3.125, centroid("ntail", *pair_b), lvt=True),
        "replica": Mos("n", 1.25, 3.125, units("ntail", "rep@in.xmrn", ["rep"], 2), lvt=True),
        "mirror": Mos("n", 1.25, 3.125, ["ntail", "rep@in.xmm", "zg"], lvt=True),
    }
    pmos = {
        "tail": Mos("p", 0.35, 14.5, units("vdd", "vbtp@in.xmtp", ["ptail"], 4)),
        "pair_a": Mos("p", 0.77, 11.5, centroid("ptail", *ppair_a), lvt=True, body="ptail"),
        "pair_b": Mos("p", 0.77, 11.5, centroid("ptail", *ppair_b), lvt=True, body="ptail"),
        "replica": Mos("p", 0.77, 11.5, units("ptail", "rep@in.xmrp", ["rep"], 2), lvt=True,
                       body="ptail"),
        "control": Mos("p", 0.5, 10, units("ptail", "zg@in.xmc", ["ntail"], 1), lvt=True,
                       body="ptail"),
        "reference": Mos("p", 1, 8.6, ["vdd", "vbp@in.xmref", "zg"]),
        "clamp": Mos("p", 1, 1, ["zg", "rep@in.xmk", "vss"], lvt=True, body="zg"),
    }
    return nmos, pmos


# SUMMING CIRCUIT
def summing_rows():
    nmos = {
        "top_bias": Mos("n", 1, 8.2, units("vss", "vbn@sum.xmqs", ["vbq"], 1)),
        "float_sink": Mos("n", 1, 4, ["vss", "vbn@sum.xmnp", "spf"]),
        "float_n1": Mos("n", 0.5, 5, ["vss", "sn1@sum.xmns1", "sn1"], lvt=True),
        "float_n2": Mos("n", 0.5, 2.5, ["sn1", "snf@sum.xmns2", "snf"], lvt=True),
        "float_source": Mos("n", 0.5, 10, ["fb", "snf@sum.xmnf", "fa"], lvt=True),
        "mirror": Mos("n", 0.5, 9, dummies(mirror_pattern()), ),
        "cascode_a": Mos("n", 0.35, 10, units("outp2", "vbnc@sum.xmn3", ["fb"], 6)
                         + ["T"] + units("outp1", "vbnc@sum.xmn4", ["gn"], 6), lvt=True),
        "cascode_b": Mos("n", 0.35, 10, units("outp1", "vbnc@sum.xmn4", ["gn"], 6)
                         + ["T"] + units("outp2", "vbnc@sum.xmn3", ["fb"], 6), lvt=True),
    }
    pmos = {
        "cascode": Mos("p", 0.35, 10, units("outn2", "vbpc@sum.xmp3", ["fa"], 6)
                       + ["T"] + units("outn1", "vbpc@sum.xmp4", ["gp"], 6)),
        "float_source": Mos("p", 0.5, 10, units("fa", "spf@sum.xmpf", ["fb"], 6), lvt=True, body="fa"),
        "float_bias": Mos("p", 1, 10, ["vdd", "vbp@sum.xmps", "snf"]),
        "float_p1": Mos("p", 0.5, 4, ["vdd", "sp1@sum.xmpp1", "sp1"], lvt=True),
        "float_p2": Mos("p", 0.5, 4, ["sp1", "spf@sum.xmpp2", "spf"], lvt=True, body="sp1"),
    }
    return nmos, pmos


def mirror_pattern():
    pattern = []
    for index in range(5):
        for source, drain, name in (("sb1", "outp2", "xmn1"), ("sb2", "outp1", "xmn2")):
            if pattern:
                pattern.append("T" if index == 2 and name == "xmn1" else "|")
            pattern += [source, "fb@sum." + name, drain, "fb@sum." + name, source]
    return pattern


def top_source_rows():
    """Top sources interleaved over three rows, a diode pair of fingers at the left end of each."""
    orders = [("AB" * 9)[:17], ("BA" * 9)[:17], ("AB" * 8)]
    gates = {"A": "vbq@sum.xmp1", "B": "vbq@sum.xmp2"}
    drains = {"A": "outn2", "B": "outn1"}
    rows = []
    for order in orders:
        pattern = ["vdd", "vbq@sum.xmqd", "vbq", "vbq@sum.xmqd", "vdd", "T"]
        for start in range(0, len(order), 4):
            pattern += interleaved("vdd", order[start:start + 4], gates, drains) + ["T"]
        rows.append(Mos("p", 2.6, 20, dummies(pattern[:-1])))
    return rows


# OUTPUT STAGE
def output_rows():
    nmos = {
        "pair": Mos("n", 0.42, 8.4, units("vss", "gn@out.xmno", ["out"], 3)
                    + ["|"] + ["vss", "gn@out.xmno", "out"], lvt=True),
        "stack": Mos("n", 0.42, 8.4, units("vss", "n1@out.xmnd1", ["n1"], 1)
                     + ["|"] + units("vss", "n1@out.xmns", ["sp"], 1), lvt=True),
        "control": Mos("n", 0.35, 5, units("gn", "sn@out.xmnc", ["gp"], 4), lvt=True),
        "stack_top": Mos("n", 0.35, 5, ["n1", "sn@out.xmnd2", "sn"], lvt=True),
    }
    pmos = {
        "pair": Mos("p", 0.35, 12, units("vdd", "gp@out.xmpo", ["out"], 4), lvt=True),
        "stack": Mos("p", 0.35, 12, ["vdd", "p1@out.xmpd1", "p1"], lvt=True),
        "stack_source": Mos("p", 1, 11, units("vdd", "vbp@out.xmpn", ["sn"], 2) + ["vbp@out.xmpn", "sn"]),
        "control": Mos("p", 0.35, 12, units("gp", "sp@out.xmpc", ["gn"], 2), lvt=True, body="gp"),
        "stack_top": Mos("p", 0.35, 12, ["p1", "sp@out.xmpd2", "sp"], lvt=True, body="p1"),
    }
    return nmos, pmos


# FLOORPLAN
def floorplan():
    """Rows from the bottom; the input region is on the left and the output on the right."""
    inn, inp = input_rows()
    sumn, sump = summing_rows()
    outn, outp = output_rows()
    tops = top_source_rows()
    return [
        [inn["pair_a"], inn["replica"], inn["mirror"], inn["tail"], sumn["top_bias"],
         sumn["float_sink"], sumn["mirror"], ("sb1", Resistor(20, 27.6), "vss"),
         ("sb2", Resistor(20, 27.6), "vss")],
        [inn["pair_b"], inn["replica"], inn["mirror"], sumn["float_n1"], sumn["float_n2"],
         sumn["float_source"], sumn["cascode_a"], sumn["cascode_b"], outn["control"],
         outn["stack_top"], outn["stack"], outn["pair"]],
        [inp["pair_a"], inp["replica"], inp["control"], inp["clamp"], inp["reference"],
         sump["float_bias"], sump["float_p1"], sump["float_p2"], outp["stack_source"],
         outp["pair"], outp["stack"], outp["stack_top"], outp["control"]],
        [inp["pair_b"], inp["replica"], inp["tail"], sump["cascode"], sump["float_source"]],
        *[[row] for row in tops],
    ]


MIMS = [  # name, width, length, top plate net, bottom plate net
    ("xcnf", 22, 22, "snf", "vss"),
    ("xcpf", 22, 22, "spf", "vdd"),
    ("xcz", 3, 3, "zg", "vdd"),
    ("xcc1", 15.8, 15.8, "out", "outn1"),
    ("xcc2", 15.8, 15.8, "out", "outp1"),
]


def build(path):
    canvas = Canvas("kowhai_core")
    rows = floorplan()
    mim_top = max(Mim(w, l).height for _, w, l, _, _ in MIMS)
    landing = mim_top + LANDING
    channels = stack_rows(canvas, rows, landing + LANDING)

    # TRUNKS
    # The capacitor plates' trunks come first, since their positions are fixed.
    fixed = []
    cursor = 0
    for name, w, l, top_net, bottom_net in MIMS:
        mim = Mim(w, l)
        fixed += [(top_net, cursor + 200 + mim.w / 2, landing),
                  (bottom_net, cursor + 200 + mim.w + 1400, landing)]
        cursor += mim.width + 1500
    trunks = plan_trunks(channels, fixed, PORTS)
    draw_trunks(canvas, channels, trunks)

    # MIM CAPACITORS
    cursor = 0
    for name, w, l, top_net, bottom_net in MIMS:
        mim = Mim(w, l)
        top, tab = mim.draw(canvas, cursor, mim_top - mim.height)
        for net, box in ((top_net, top), (bottom_net, tab)):
            x = trunk_at(trunks, net, box[0], box[2])
            canvas.rect("met4", x - 200, box[3] - 400, x + 200, landing + 200)
            via3(canvas, x, landing)
        cursor += mim.width + 1500

    label_ports(canvas, trunks, PORTS)
    canvas.write(path)
    return canvas, rows


def drawn_rows():
    return draw.mos_units(floorplan())


def junction_table():
    return draw.junction_table(drawn_rows())


def gate_table():
    return draw.gate_table(drawn_rows())


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kowhai_core.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    build(out)
