import math
import re

import klayout.db as db

# layers
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
NWELL, PSD = (31, 0), (14, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25

# wiring, in um
WIRE = 0.3
VIA = 0.19
STUB_PITCH = 0.6
TAP_MARGIN = 1.0

# latch-up: every part of N+Activ outside NWell within 20 um of a substrate tie (LU.b), and every
# part of P+Activ inside an NWell within 20 um of a tie in that well (LU.a)
LATCHUP_SPACE = 20.0


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_schematic(path):
    lines, ports, devices = [], [], {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            devices[words[0]] = dict(name=words[0], nodes=nodes, model=model, params=params)
    return ports, devices


def grid(number, step=0.005):
    return round(round(number / step) * step, 4)


def um(number):
    return f"{round(number, 4):g}u"


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        pin = (layer[0], PIN)
        self.box(pin, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        self.top.shapes(self.layout.layer(layer[0], TEXT)).insert(db.DText(text, x, y))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"SG13_dev has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, layer):
        boxes = set()
        found = cell.begin_shapes_rec(self.layout.layer(*layer))
        while not found.at_end():
            box = found.shape().dbbox().transformed(found.dtrans())
            boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
            found.next()
        return sorted(boxes)


class Pin:
    def __init__(self, net, x, y, layer):
        self.net, self.x, self.y, self.layer = net, x, y, layer


class Mos:
    # one unit, gate bar above and the two drain-source bands below
    def __init__(self, drawing, model, w, l, ng, nets, mirrored=False, terminals=("g", "a", "b")):
        kind = "pmos" if "pmos" in model else "nmos"
        self.cell = drawing.pcell(kind, {"model": model, "w": um(w), "l": um(l), "ng": str(ng)})
        self.drawing, self.kind, self.nets, self.mirrored = drawing, kind, nets, mirrored
        active = max(drawing.shapes(self.cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.active = active
        height = active[3] - active[1]
        self.strips = sorted({b for b in drawing.shapes(self.cell, METAL1) if abs((b[3] - b[1]) - height) < 1e-3})
        self.fingers = sorted(drawing.shapes(self.cell, GATPOLY))
        if len(self.strips) != ng + 1 or len(self.fingers) != ng:
            raise SystemExit(f"{kind} w={w} l={l} ng={ng}: {len(self.strips)} strips and {len(self.fingers)} fingers")
        self.terminals = list(terminals)
        self.width = grid(max(active[2] - active[0] + 0.4, len(self.terminals) * STUB_PITCH), 0.01)
        self.below = 1.5
        self.height = self.below + height + 0.6

    def draw(self, x0, base):
        d = self.drawing
        terminals = self.terminals[::-1] if self.mirrored else self.terminals
        ox = grid(x0 + (self.width - (self.active[2] - self.active[0])) / 2 - self.active[0])
        oy = base + self.below - self.active[1]
        d.place(self.cell, ox, oy)
        bottom, top = oy + self.active[1], oy + self.active[3]

        # gate bar
        left = ox + self.fingers[0][0] - 0.1
        right = ox + self.fingers[-1][2] + 0.1
        d.box(GATPOLY, left, top + 0.18, right, top + 0.54)
        for finger in self.fingers:
            d.box(GATPOLY, ox + finger[0], top, ox + finger[2], top + 0.18)
            d.square(CONT, ox + (finger[0] + finger[2]) / 2, top + 0.36, 0.16)
        d.box(METAL1, left, top + 0.20, right, top + 0.52)
        d.square(VIA1, (left + right) / 2, top + 0.36, VIA)
        d.box(METAL2, x0, top + 0.21, x0 + self.width, top + 0.51)

        # drain and source bands
        levels = {"a": bottom - 0.6, "b": bottom - 1.2}
        for index, strip in enumerate(self.strips):
            level = levels["a" if index % 2 == 0 else "b"]
            centre = ox + (strip[0] + strip[2]) / 2
            d.box(METAL1, ox + strip[0], level, ox + strip[2], bottom)
            d.square(METAL1, centre, level, WIRE)
            d.square(VIA1, centre, level, VIA)
        for level in levels.values():
            d.box(METAL2, x0, level - WIRE / 2, x0 + self.width, level + WIRE / 2)

        levels["g"] = top + 0.36
        pins = []
        spacing = self.width / len(terminals)
        for index, terminal in enumerate(terminals):
            x = grid(x0 + spacing * (index + 0.5))
            d.square(VIA2, x, levels[terminal], VIA)
            pins.append(Pin(self.nets[terminal], x, levels[terminal], METAL3))
        return pins


class Tap:
    def __init__(self, drawing, kind, net):
        self.cell = drawing.pcell(kind, {"w": "1u", "l": "1u"})
        self.drawing, self.net = drawing, net
        self.width = 1.0 + 2 * TAP_MARGIN
        self.below = 0.5
        self.height = 2.0

    def draw(self, x0, base):
        d = self.drawing
        d.place(self.cell, x0 + TAP_MARGIN, base + self.below)
        x, y = x0 + TAP_MARGIN + 0.5, base + self.below + 0.5
        d.square(VIA1, x, y, VIA)
        d.square(METAL2, x, y, 0.4)
        d.square(VIA2, x, y, VIA)
        return [Pin(self.net, x, y, METAL3)]


class Cap:
    def __init__(self, drawing, w, l, top_net, bottom_net, mirrored=False):
        self.cell = drawing.pcell("cmim", {"w": um(w), "l": um(l)})
        self.drawing, self.w, self.l, self.mirrored = drawing, w, l, mirrored
        self.top_net, self.bottom_net = top_net, bottom_net
        self.width = w + 1.2
        self.below = 3.0
        self.height = self.below + l + 0.6

    def draw(self, x0, base):
        d = self.drawing
        mx, my = x0 + 0.6, base + self.below
        d.place(self.cell, mx, my)
        centre = grid(mx + self.w / 2)

        # top plate lead, TopMetal1 down to a TopVia1 clear of the plate
        d.box(TOPMETAL1, centre - 1.0, base, centre + 1.0, my + 1.0)
        d.square(TOPVIA1, centre, base + 0.7, 0.42)
        d.square(METAL5, centre, base + 0.7, 1.0)
        pins = [Pin(self.top_net, centre, base + 0.7, METAL5)]

        # bottom plate lead from the plate's lower edge
        x = x0 + self.width - 1.0 if self.mirrored else x0 + 1.0
        pins.append(Pin(self.bottom_net, x, my - 0.6, METAL5))
        return pins


def latchup_misses(layout, cell, space=LATCHUP_SPACE):
    # parts of active farther than space from a tie of their own well, as (rule, x, y, distance)
    # the reach of a tie is its Minkowski sum with a 64-gon inscribed in the circle of radius space,
    # so the reach is short of the circle by at most space * (1 - cos(pi / 64)), 0.024 um at 20 um
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    active, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    pactive, nactive = active & psd, active - psd
    radius = round(space / layout.dbu)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
                         for k in range(64)])
    checks = [("LU.b", nactive - nwell, pactive - nwell, None)]
    for well in map(db.Region, nwell.each()):
        checks.append(("LU.a", pactive & well, nactive & well, well))
    misses = []
    for rule, guarded, ties, well in checks:
        reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
        if well is not None:
            reach &= well
        for part in (guarded - reach).each():
            far = max(min(_distance(point, tie) for tie in ties.each()) if not ties.is_empty() else math.inf
                      for point in part.each_point_hull())
            centre = part.bbox().center()
            misses.append((rule, centre.x * layout.dbu, centre.y * layout.dbu, far * layout.dbu))
    return misses


def _distance(point, polygon):
    # from a point to a polygon's hull, zero inside it, in database units (KLayout rounds each edge's distance)
    if polygon.inside(point):
        return 0.0
    return min(edge.euclidian_distance(point) for edge in polygon.each_edge())


def check_latchup(drawing):
    misses = latchup_misses(drawing.layout, drawing.top)
    if misses:
        raise SystemExit("\n".join(f"{drawing.top.name}: {rule} active at ({x:.2f}, {y:.2f}) is {far:.2f} um from a tie, "
                                    f"over {LATCHUP_SPACE:g} um" for rule, x, y, far in misses))
