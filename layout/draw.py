try:
    import klayout.db as db
except ImportError:  # the geometry and junction tables need no layout database
    db = None

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "nsdm_tap": (1093, 44), "psdm_tap": (1094, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES (nm)
SD = 290           # source or drain strip between gates
ENDCAP = 130       # poly past diffusion
STRIP = 290        # metal 1 strip on a source or drain
GATE_STRIP_GAP = 160
TAP_GAP = 270
TAP_W = 410
TRACK_W = 300      # metal 2 channel track
TRACK_PITCH = 560
TRUNK_W = 400      # metal 3 trunk
TRUNK_PITCH = 900


def snap(value):
    return int(round(value / 5.0)) * 5


class Canvas:
    """One cell of a layout, drawn in nm."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(snap(x), snap(y))))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(x) - 100, snap(y) - 100, snap(x) + 100, snap(y) + 100))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 + space) // pitch))
        ny = max(1, int((y1 - y0 + space) // pitch))
        ox = x0 + (x1 - x0 - (nx * pitch - space)) / 2
        oy = y0 + (y1 - y0 - (ny * pitch - space)) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(ox + i * pitch)
                y = snap(oy + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def write(self, path):
        nsdm_tap, psdm_tap = self.region("nsdm_tap"), self.region("psdm_tap")
        nsdm = (self.region("nsdm") - psdm_tap) + nsdm_tap
        psdm = (self.region("psdm") - nsdm_tap) + psdm_tap
        for key, merged in (("nsdm", nsdm), ("psdm", psdm)):
            self.cell.shapes(self.index[key]).clear()
            self.cell.shapes(self.index[key]).insert(merged.merged())
        for key in ("nsdm_tap", "psdm_tap"):
            self.cell.shapes(self.index[key]).clear()
        for key in ("nwell", "nsdm", "psdm", "lvtn", "npc"):
            merged = self.region(key).merged()
            self.cell.shapes(self.index[key]).clear()
            self.cell.shapes(self.index[key]).insert(merged)
        self.layout.write(path)


# VIA STACKS
def via1(canvas, x, y):
    """Via 1 centred at x, y with metal 1 and metal 2 pads."""
    canvas.rect("via1", x - 75, y - 75, x + 75, y + 75)
    canvas.rect("met1", x - 145, y - 160, x + 145, y + 160)
    canvas.rect("met2", x - 160, y - 150, x + 160, y + 150)


def via2(canvas, x, y):
    canvas.rect("via2", x - 100, y - 100, x + 100, y + 100)
    canvas.rect("met2", x - 185, y - 150, x + 185, y + 150)
    canvas.rect("met3", x - 200, y - 200, x + 200, y + 200)


def via3(canvas, x, y):
    canvas.rect("via3", x - 100, y - 100, x + 100, y + 100)
    canvas.rect("met3", x - 200, y - 200, x + 200, y + 200)
    canvas.rect("met4", x - 200, y - 200, x + 200, y + 200)


def sd_contacts(canvas, x0, x1, y0, y1):
    """Licon, li, mcon and a metal 1 strip over a diffusion strip from y0 to y1."""
    canvas.cuts("licon", 170, 170, x0 + 60, y0 + 60, x1 - 60, y1 - 60)
    middle = (x0 + x1) / 2
    canvas.rect("li", middle - 85, y0 + 60 - 80, middle + 85, y1 - 60 + 80)
    canvas.cuts("mcon", 170, 190, middle - 85, y0 + 60, middle + 85, y1 - 60)


class Strip:
    """A metal 1 strip that a terminal brings up to the row's channel."""

    def __init__(self, net, x0, x1, top):
        self.net, self.x0, self.x1, self.top = net, x0, x1, top


def body_tap(canvas, kind, net, x, y, height):
    """A tap strip beside a device; its implant overrides the device's across the gap."""
    canvas.rect("tap", x, y, x + TAP_W, y + height)
    implant = "psdm_tap" if kind == "n" else "nsdm_tap"
    canvas.rect(implant, x - TAP_GAP / 2, y - 125, x + TAP_W + TAP_GAP / 2, y + height + 125)
    canvas.cuts("licon", 170, 170, x + 120, y + 120, x + TAP_W - 120, y + height - 120)
    middle = x + TAP_W / 2
    canvas.rect("li", middle - 85, y + 120 - 80, middle + 85, y + height - 120 + 80)
    canvas.cuts("mcon", 170, 190, middle - 85, y + 120, middle + 85, y + height - 120)
    canvas.rect("met1", middle - STRIP / 2, y + 60, middle + STRIP / 2, y + height - 60)
    return Strip(net, middle - STRIP / 2, middle + STRIP / 2, y + height - 60)


class Mos:
    """Gate fingers on one diffusion row, which "|" may split into islands.

    pattern alternates diffusion nets and gates, starting and ending on diffusion:
    ["s", "g1", "d", "g1", "s"]. A gate named "dummy" is tied to the diffusion on both
    of its sides, which must be one net. The first gate net is strapped below the row and
    leaves on the left; a second one is strapped above and leaves on the right.
    """

    def __init__(self, kind, length, width, pattern, lvt=False, body=None):
        assert kind in ("n", "p")
        self.kind, self.length, self.width = kind, snap(length * 1000), snap(width * 1000)
        self.lvt = lvt
        self.body = body or ("vss" if kind == "n" else "vdd")
        self.islands = []
        self.breaks = []
        island = []
        for token in pattern:
            if token in ("|", "T"):
                self.islands.append(island)
                self.breaks.append(token)
                island = []
            else:
                island.append(token)
        self.islands.append(island)
        for island in self.islands:
            assert len(island) % 2 == 1, pattern
        gates = []
        for island in self.islands:
            for name in island[1::2]:
                net = name.split("@")[0]
                if net != "dummy" and net not in gates:
                    gates.append(net)
        assert 1 <= len(gates) <= 2, pattern
        self.gates = gates
        self.dummies = any("dummy" in island[1::2] for island in self.islands)
        self.diff_w = 0
        for island in self.islands:
            fingers = len(island) // 2
            self.diff_w += fingers * self.length + (fingers + 1) * SD
        self.diff_w += sum(TAP_GAP if kind == "|" else 2 * TAP_GAP + TAP_W for kind in self.breaks)
        two = len(gates) == 2
        self.bottom_gap = 340 if (two or self.dummies) else 160
        self.top_gap = 800 if self.dummies else 340
        self.tap_x = self.diff_w + (450 + GATE_STRIP_GAP if two else 0) + TAP_GAP
        well = 180 if kind == "p" else 0
        self.left = -450 - well - 180
        self.right = self.tap_x + TAP_W + well
        self.bottom = -(self.bottom_gap + 330 + well)
        self.top = self.width + (self.top_gap + 330 if two else 490) + well

    def draw(self, canvas, x, y):
        """Draws with the diffusion's lower left corner at x, y and returns the strips."""
        L, W = self.length, self.width
        strips = []
        implant = "nsdm" if self.kind == "n" else "psdm"
        tap_implant = "psdm" if self.kind == "n" else "nsdm"
        tap0 = x + self.tap_x
        canvas.rect(implant, x - 125, y - 125, tap0, y + W + 125)
        if self.lvt:
            canvas.rect("lvtn", x - 180, y - 180, x + self.diff_w + 180, y + W + 180)

        # SOURCE, DRAIN AND GATES
        bottom_strap_y = y - self.bottom_gap
        top_strap_y = y + W + self.top_gap
        gate_x = []
        position = x
        for number, island in enumerate(self.islands):
            canvas.rect("diff", position, y, position + (len(island) // 2) * L
                        + (len(island) // 2 + 1) * SD, y + W)
            for index, name in enumerate(island):
                name = name.split("@")[0]
                if index % 2 == 0:
                    sd_contacts(canvas, position, position + SD, y, y + W)
                    canvas.rect("met1", position, y, position + SD, y + W)
                    strips.append(Strip(name, position, position + SD, y + W))
                    position += SD
                    continue
                gate_x.append((position, position + L, name))
                if name == "dummy":
                    assert island[index - 1] == island[index + 1], island
                    canvas.rect("poly", position, y - ENDCAP, position + L, y + W + 490)
                    middle = position + L / 2
                    canvas.rect("licon", middle - 85, y + W + 240, middle + 85, y + W + 410)
                    canvas.rect("npc", middle - 185, y + W + 140, middle + 185, y + W + 510)
                    canvas.rect("li", position - SD + 60, y + W - 60, position + L + SD - 60,
                                y + W + 410)
                elif name == self.gates[0]:
                    canvas.rect("poly", position, bottom_strap_y, position + L, y + W + ENDCAP)
                else:
                    canvas.rect("poly", position, y - ENDCAP, position + L, top_strap_y)
                position += L
            kind = self.breaks[number] if number < len(self.breaks) else "|"
            position += TAP_GAP
            if kind == "T":
                strips.append(body_tap(canvas, self.kind, self.body, position, y, W))
                position += TAP_W + TAP_GAP

        # BOTTOM STRAP, LEFT EXIT
        strap_x0 = x - 450
        first = [g for g in gate_x if g[2] == self.gates[0]]
        self._strap(canvas, strap_x0, first[-1][1], bottom_strap_y - 330, bottom_strap_y)
        gx0, gx1 = strap_x0, strap_x0 + STRIP
        canvas.rect("met1", gx0, bottom_strap_y - 330, gx1, y + W)
        canvas.cuts("mcon", 170, 190, gx0 + 60, bottom_strap_y - 250, gx1 - 60, bottom_strap_y - 80)
        strips.append(Strip(self.gates[0], gx0, gx1, y + W))

        # TOP STRAP, RIGHT EXIT
        if len(self.gates) == 2:
            second = [g for g in gate_x if g[2] == self.gates[1]]
            strap_x1 = x + self.diff_w + 450
            self._strap(canvas, second[0][0], strap_x1, top_strap_y, top_strap_y + 330)
            gx0, gx1 = strap_x1 - STRIP, strap_x1
            canvas.rect("met1", gx0, y, gx1, top_strap_y + 330)
            canvas.cuts("mcon", 170, 190, gx0 + 60, top_strap_y + 80, gx1 - 60, top_strap_y + 250)
            strips.append(Strip(self.gates[1], gx0, gx1, top_strap_y + 330))

        # BODY TAP
        strips.append(body_tap(canvas, self.kind, self.body, tap0, y, W))
        if self.kind == "p":
            canvas.rect("nwell", x + self.left, y + self.bottom, x + self.right, y + self.top)
        return strips

    def _strap(self, canvas, x0, x1, y0, y1):
        canvas.rect("poly", x0, y0, x1, y1)
        canvas.cuts("licon", 170, 170, x0 + 50, y0 + 80, x1 - 50, y1 - 80)
        canvas.rect("npc", x0 - 50, y0 - 20, x1 + 50, y1 + 20)
        canvas.rect("li", x0 + 50 - 80, y0 + 80, x1 - 50 + 80, y1 - 80)


class Channel:
    """Metal 2 tracks above a row, one a net, with each strip brought up to its own track."""

    def __init__(self, y, nets):
        self.y, self.nets = y, list(nets)

    def track_y(self, net):
        return self.y + 300 + self.nets.index(net) * TRACK_PITCH

    def height(self):
        return 300 + len(self.nets) * TRACK_PITCH

    def connect(self, canvas, strips, x0=None, x1=None):
        spans = {}
        for strip in strips:
            ty = self.track_y(strip.net)
            canvas.rect("met1", strip.x0, strip.top - 300, strip.x1, ty + 160)
            middle = (strip.x0 + strip.x1) / 2
            via1(canvas, middle, ty)
            low, high = spans.get(strip.net, (middle, middle))
            spans[strip.net] = (min(low, middle), max(high, middle))
        for net, (low, high) in spans.items():
            ty = self.track_y(net)
            low = min(low, x0) if x0 is not None else low
            high = max(high, x1) if x1 is not None else high
            canvas.rect("met2", low - 160, ty - TRACK_W / 2, high + 160, ty + TRACK_W / 2)
        return spans


class Mim:
    """cap_mim_m3_1: capm over a metal 3 plate, top plate on metal 4, bottom plate's tab on the right."""

    def __init__(self, width, length):
        self.w, self.l = snap(width * 1000), snap(length * 1000)
        self.width = self.w + 400 + 1460
        self.height = self.l + 400

    def draw(self, canvas, x, y):
        cx0, cy0, cx1, cy1 = x + 200, y + 200, x + 200 + self.w, y + 200 + self.l
        canvas.rect("capm", cx0, cy0, cx1, cy1)
        canvas.rect("met3", x, y, x + self.width, y + self.height)
        canvas.cuts("via3", 200, 200, cx0 + 300, cy0 + 300, cx1 - 300, cy1 - 300)
        top = (cx0 + 195, cy0 + 195, cx1 - 195, cy1 - 195)
        canvas.rect("met4", *top)
        tab = (cx1 + 1160, y + 60, cx1 + 1640, y + self.height - 60)
        canvas.rect("met4", *tab)
        canvas.cuts("via3", 200, 200, tab[0] + 65, tab[1] + 90, tab[2] - 65, tab[3] - 90)
        return top, tab


class StrappedMim:
    """cap_mim_m3_1 whose top plate is strapped on metal 4 over a few via 3 rows only.

    Magic counts metal 4 over the metal 3 plate as wiring between the plates, so the straps
    cover a few per cent of the plate. They run along x across the whole plate, at the
    fractions of its length in places (default: straps evenly spread), and the caller joins
    them outside the metal 3 footprint. The metal 3 plate has no tab.
    """

    STRAP_W = 400
    CAPM_ENCLOSURE = 200

    def __init__(self, width, length, straps=4, places=None):
        self.w, self.l = snap(width * 1000), snap(length * 1000)
        self.places = places or [(k + 0.5) / straps for k in range(straps)]
        self.width = self.w + 2 * self.CAPM_ENCLOSURE
        self.height = self.l + 2 * self.CAPM_ENCLOSURE

    def strap_ys(self, y):
        """Centre lines of the straps for a plate whose lower edge is at y."""
        cy0 = y + self.CAPM_ENCLOSURE
        return [snap(cy0 + place * self.l) for place in self.places]

    def draw(self, canvas, x, y, x0=None, x1=None):
        """Plate with its lower left corner at x, y; straps and their via rows from x0 to x1.

        The straps default to the whole capm; a strap that runs on past capm has its via row
        only over capm.
        """
        cx0, cy0 = x + self.CAPM_ENCLOSURE, y + self.CAPM_ENCLOSURE
        cx1, cy1 = cx0 + self.w, cy0 + self.l
        canvas.rect("met3", x, y, x + self.width, y + self.height)
        canvas.rect("capm", cx0, cy0, cx1, cy1)
        x0 = cx0 + 195 if x0 is None else x0
        x1 = cx1 - 195 if x1 is None else x1
        cut0, cut1 = max(cx0 + 300, x0 + 100), min(cx1 - 300, x1 - 100)
        half = self.STRAP_W / 2
        for ys in self.strap_ys(y):
            canvas.cuts("via3", 200, 200, cut0, ys - 100, cut1, ys + 100)
            canvas.rect("met4", x0, ys - half, x1, ys + half)
        return (x, y, x + self.width, y + self.height)


class Resistor:
    """res_high_po lying along x, heads on the left and right."""

    HEAD = 2080

    def __init__(self, width, length):
        self.w, self.l = snap(width * 1000), snap(length * 1000)
        self.width = self.l + 2 * self.HEAD
        self.height = self.w

    def draw(self, canvas, x, y):
        x1 = x + self.width
        canvas.rect("poly", x, y, x1, y + self.w)
        canvas.rect("polyres", x + self.HEAD, y, x1 - self.HEAD, y + self.w)
        canvas.rect("rpm", x - 200, y - 200, x1 + 200, y + self.w + 200)
        canvas.rect("psdm", x - 110, y - 110, x1 + 110, y + self.w + 110)
        canvas.rect("npc", x - 95, y - 95, x1 + 95, y + self.w + 95)
        heads = []
        for hx in (x, x1 - self.HEAD - 80):
            count = (self.w - 2 * 285 + 520) // 710
            offset = (self.w - (count * 710 - 520)) / 2
            for k in range(count):
                cy = y + offset + k * 710
                canvas.rect("licon", hx + 80, cy, hx + 2080, cy + 190)
            canvas.rect("li", hx, y, hx + 2160, y + self.w)
            canvas.cuts("mcon", 170, 190, hx + 80, y + 80, hx + 2080, y + self.w - 80)
            canvas.rect("met1", hx + 20, y + 20, hx + 2140, y + self.w - 20)
            heads.append((hx + 20, hx + 2140))
        return heads


def tap(canvas, kind, x, y, height):
    """A substrate ("p") or n-well ("n") tap strip TAP_W wide; returns its metal 1 strip."""
    canvas.rect("tap", x, y, x + TAP_W, y + height)
    canvas.rect("psdm" if kind == "p" else "nsdm", x - 125, y - 125, x + TAP_W + 125, y + height + 125)
    canvas.cuts("licon", 170, 170, x + 120, y + 120, x + TAP_W - 120, y + height - 120)
    middle = x + TAP_W / 2
    canvas.rect("li", middle - 85, y + 40, middle + 85, y + height - 40)
    canvas.cuts("mcon", 170, 190, middle - 85, y + 120, middle + 85, y + height - 120)
    canvas.rect("met1", middle - STRIP / 2, y + 60, middle + STRIP / 2, y + height - 60)
    return middle - STRIP / 2, middle + STRIP / 2


def junctions(mos):
    """Drain and source areas and perimeters of each instance, split between fingers as Magic does.

    Gate tokens name their instance after an "@" (inp@xmn1); returns
    {instance: {net: [area_um2, perimeter_um]}}.
    """
    W = mos.width / 1000
    result = {}
    for island in mos.islands:
        for index in range(1, len(island), 2):
            gate = island[index]
            if gate == "dummy":
                continue
            instance = gate.split("@")[1] if "@" in gate else gate
            terminals = result.setdefault(instance, {})
            for side in (index - 1, index + 1):
                shared = (side - 1 >= 0 and side + 1 < len(island))
                share = 0.5 if shared else 1.0
                entry = terminals.setdefault(island[side], [0.0, 0.0])
                entry[0] += share * SD / 1000 * W
                entry[1] += share * 2 * (SD / 1000 + W)
    return result


def gate_widths(mos):
    """Total gate width and the length of each instance in um: {instance: (width, length)}."""
    result = {}
    for island in mos.islands:
        for gate in island[1::2]:
            if gate == "dummy":
                continue
            instance = gate.split("@")[1] if "@" in gate else gate
            width, _ = result.get(instance, (0.0, 0.0))
            result[instance] = (width + mos.width / 1000, mos.length / 1000)
    return result


def mos_units(rows):
    """Every MOS of a floorplan's rows, skipping resistors."""
    for units in rows:
        for unit in units:
            if isinstance(unit, Mos):
                yield unit


def junction_table(units):
    """Drain and source junctions of every drawn instance, summed over the rows given."""
    total = {}
    for unit in units:
        for instance, terminals in junctions(unit).items():
            entry = total.setdefault(instance, {})
            for net, (area, perimeter) in terminals.items():
                value = entry.setdefault(net, [0.0, 0.0])
                value[0] += area
                value[1] += perimeter
    return total


def gate_table(units):
    """Total drawn gate width and the length of every instance, summed over the rows given."""
    total = {}
    for unit in units:
        for instance, (width, length) in gate_widths(unit).items():
            drawn, _ = total.get(instance, (0.0, length))
            total[instance] = (drawn + width, length)
    return total


# ROWS
ROW_GAP = 1200
WELL_GAP = 1400
N_GAP = 400
RESISTOR_GAP = 1300


def body_of(unit):
    return unit.body if isinstance(unit, Mos) and unit.kind == "p" else None


def place_row(canvas, units, y0, x0=0):
    """Draws one row from x0 to the right and returns its strips and its top edge.

    A unit is a Mos or a (left net, Resistor, right net) tuple.
    """
    strips = []
    cursor = x0
    previous = None
    bottom = min(unit.bottom if isinstance(unit, Mos) else -1000 for unit in units)
    top = y0
    for unit in units:
        if isinstance(unit, tuple):
            left_net, resistor, right_net = unit
            cursor += RESISTOR_GAP
            x = cursor
            y = y0 - bottom
            heads = resistor.draw(canvas, x, y)
            for net, (h0, h1) in zip((left_net, right_net), heads):
                strips.append(Strip(net, h0, h0 + 290, y + resistor.height - 20))
            cursor = x + resistor.width + RESISTOR_GAP
            top = max(top, y + resistor.height)
            previous = None
            continue
        if previous is not None:
            if unit.kind == "p" and previous.kind == "p":
                cursor += 0 if body_of(unit) == body_of(previous) else WELL_GAP
            else:
                cursor += N_GAP
        x = cursor - unit.left
        y = y0 - bottom
        strips += unit.draw(canvas, x, y)
        cursor = x + unit.right
        top = max(top, y + unit.top)
        previous = unit
    return strips, top


def stack_rows(canvas, rows, y0, x0=0):
    """Rows upwards from y0, each with its metal 2 channel above; returns [(channel, strips)]."""
    channels = []
    y = y0
    for units in rows:
        strips, top = place_row(canvas, units, y, x0)
        nets = []
        for strip in strips:
            if strip.net not in nets:
                nets.append(strip.net)
        channel = Channel(top + 400, nets)
        channels.append((channel, strips))
        y = channel.y + channel.height() + ROW_GAP
    return channels


# TRUNKS
def plan_trunks(channels, fixed=(), ports=(), spread=("vdd", "vss")):
    """Metal 3 trunks, one a net that spans rows, at the free slot nearest its strips.

    fixed holds (net, x, y0) for trunks that must start at y0 at exactly x, such as a
    capacitor plate's landing; they are taken first. A port gets a trunk even in one row,
    and each net of spread gets three. Returns [(net, x, y0, y1)].
    """
    trunks = []

    def free(x, y0, y1):
        return all(abs(x - tx) >= TRUNK_PITCH or y1 + 2000 < t0 or y0 - 2000 > t1
                   for _, tx, t0, t1 in trunks)

    def take(net, preferred, y0, y1, exact=False):
        preferred = snap(preferred)
        for offset in range(0, 4000):
            for x in (preferred + offset * 100, preferred - offset * 100):
                if x > TRUNK_PITCH and free(x, y0, y1):
                    trunks.append((net, x, y0, y1))
                    return
            if exact:
                raise ValueError(f"no room for the trunk of {net} at {preferred}")
        raise ValueError(f"no room for the trunk of {net}")

    rows_of = {}
    xs_of = {}
    for channel, strips in channels:
        for strip in strips:
            rows_of.setdefault(strip.net, set()).add(channel.track_y(strip.net))
            xs_of.setdefault(strip.net, []).append((strip.x0 + strip.x1) / 2)

    for net, x, y0 in fixed:
        take(net, x, y0, sorted(rows_of[net])[-1], exact=True)
    for net, ys in sorted(rows_of.items()):
        ys = sorted(ys)
        if len(ys) < 2 and net not in ports:
            continue
        count = 3 if net in spread else 1
        xs = sorted(xs_of[net])
        for k in range(count):
            x = xs[int((k + 0.5) * len(xs) / count)]
            take(net, x, ys[0], ys[-1])
    return trunks


def draw_trunks(canvas, channels, trunks):
    """Each channel's tracks, joined by via 2 to the trunks that cross them, then the trunks."""
    for channel, strips in channels:
        extra = {}
        for net, x, y0, y1 in trunks:
            if net in channel.nets and y0 <= channel.track_y(net) <= y1:
                extra.setdefault(net, []).append(x)
        spans = channel.connect(canvas, strips)
        for net, xs in extra.items():
            ty = channel.track_y(net)
            low, high = spans[net]
            low, high = min([low] + xs), max([high] + xs)
            canvas.rect("met2", low - 160, ty - 150, high + 160, ty + 150)
            for x in xs:
                via2(canvas, x, ty)
    for net, x, y0, y1 in trunks:
        if y1 - y0 < 1000:
            y1 = y0 + 1000
        canvas.rect("met3", x - TRUNK_W / 2, y0 - 200, x + TRUNK_W / 2, y1 + 200)


def trunk_at(trunks, net, x0, x1):
    for tnet, x, y0, y1 in trunks:
        if tnet == net and x0 <= x <= x1:
            return x
    raise ValueError(f"no trunk of {net} between {x0} and {x1}")


def label_ports(canvas, trunks, ports):
    """Each port's label at the middle of its first trunk."""
    for net in ports:
        for tnet, x, y0, y1 in trunks:
            if tnet == net:
                canvas.label("met3", x, (y0 + y1) / 2, net)
                break
        else:
            raise ValueError(f"port {net} has no trunk")
