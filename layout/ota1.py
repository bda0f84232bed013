import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "ota1.spice"
OUTPUT = ROOT / "build" / "layout" / "ota1.gds"

# floorplan, top row first
# a group (devices, units, pattern) splits each device into equal units and
# places them in the pattern's order, A, B and so on for the devices in turn
# and d for a dummy shorted to the first device's bulk; ntap and ptap are taps
# on the row's well or on the substrate
# the units and capacitors in a group's right half are drawn mirrored, so a
# pattern such as CABD or AB is the mirror image of its two halves
ROWS = [
    dict(well=None, items=[("caps", ["XC1", "XC2"])]),
    dict(well="VDDA", items=[
        "ntap", (["XM3"], 2, "AA"), "ntap", (["XM4", "XM5"], 4, "ABBAABBA"), "ntap",
        (["XM6", "XM7"], 2, "ABBA"), "ntap", (["XM12", "XM13"], 1, "AB"), "ntap", (["XM30", "XM31"], 1, "AB"), "ntap",
        (["XM19", "XM21", "XM23", "XM25"], 1, "CABD"), "ntap"]),
    dict(well="tail", items=["ntap", (["XM1", "XM2"], 4, "dABBAd"), "ntap"]),
    dict(well="tail", items=["ntap", (["XM1", "XM2"], 4, "dBAABd"), "ntap"]),
    dict(well=None, items=[
        "ptap", (["XM8", "XM9"], 2, "ABBA"), "ptap", (["XM10", "XM11"], 1, "AB"), "ptap",
        (["XM18", "XM20", "XM22", "XM24"], 1, "CABD"), "ptap",
        (["XM26", "XM27", "XM28", "XM29"], 1, "CABD"), "ptap", ("caps", ["XC5", "XC3", "XC4", "XC6"])]),
    dict(well=None, items=[
        "ptap", (["XM14", "XM15"], 6, "ABBAABBAABBA"), "ptap", (["XM16", "XM17"], 2, "ABBA"), "ptap", (["XM32"], 1, "A"), "ptap"]),
]

# the two halves of the differential path, net by net in the same order
# a channel runs each pair's two tracks side by side and to the same length,
# with a shield track above and below, and the shared nets after the last shield
HALVES = (["inn", "fold_p", "boost_p", "source_p", "outp", "refresh_output_p", "refresh_control_p"],
          ["inp", "fold_n", "boost_n", "source_n", "outn", "refresh_output_n", "refresh_control_n"])
PAIRS = list(zip(*HALVES))
SHIELD = "VSSA"

# layers
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
NWELL = (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, TEXT = 2, 25

# wiring, in um
WIRE = 0.3
VIA = 0.19
TRACK_PITCH = 0.6
STUB_PITCH = 0.6
SLOT_GAP = 0.6
TAP_MARGIN = 1.0
CHANNEL_MARGIN = 0.6
ROW_GAP = 3.0
COLUMN_PITCH = 0.6
COLUMN_WIDTH = 0.3
WELL_MARGIN = 0.6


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
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota1")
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
    def __init__(self, drawing, model, w, l, ng, nets, mirrored=False):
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
        self.terminals = ["g", "a", "b"]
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


def mirrored_half(index, count):
    return index >= (count + 1) // 2


def build_items(drawing, row, devices, used):
    items = []
    for entry in row["items"]:
        if entry in ("ntap", "ptap"):
            net = row["well"] if entry == "ntap" else "VSSA"
            items.append(Tap(drawing, entry + "1", net))
            continue
        if entry[0] == "caps":
            for index, name in enumerate(entry[1]):
                device = devices[name]
                used[name] = used.get(name, 0) + 1
                top, bottom = device["nodes"][:2]
                items.append(Cap(drawing, value(device["params"]["w"]) * 1e6, value(device["params"]["l"]) * 1e6, top, bottom,
                                 mirrored_half(index, len(entry[1]))))
            continue
        names, units, pattern = entry
        for index, letter in enumerate(pattern):
            device = devices[names[0] if letter == "d" else names[ord(letter) - ord("A")]]
            drain, gate, source, bulk = device["nodes"]
            params = device["params"]
            w, l, ng = value(params["w"]) * 1e6, value(params["l"]) * 1e6, int(params.get("ng", "1"))
            if ng % units:
                raise SystemExit(f"{device['name']}: ng={ng} does not split into {units} units")
            w_unit, ng_unit = w / units, ng // units
            finger = w_unit / ng_unit
            if finger < 0.3 - 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise SystemExit(f"{device['name']}: finger width {finger:g} um is under 0.3 um or off the 10 nm grid")
            expected = "VSSA" if "nmos" in device["model"] else row["well"]
            if bulk != expected:
                raise SystemExit(f"{device['name']}: bulk {bulk}, but the row's well is {expected}")
            if letter == "d":
                nets = dict(g=bulk, a=bulk, b=bulk)
            else:
                nets = dict(g=gate, a=source, b=drain)
                used[device["name"]] = used.get(device["name"], 0) + 1.0 / units
            items.append(Mos(drawing, device["model"], w_unit, l, ng_unit, nets, mirrored_half(index, len(pattern))))
    return items


def channel_tracks(nets):
    halves = set(HALVES[0]) | set(HALVES[1])
    order = [SHIELD]
    for pair in PAIRS:
        present = [net in nets for net in pair]
        if any(present) and not all(present):
            raise SystemExit(f"a channel holds {pair[present.index(True)]} without its mirror {pair[present.index(False)]}")
        if all(present):
            order += [*pair, SHIELD]
    return order + sorted(nets - halves - {SHIELD})


def column_order(channels):
    # shield columns frame each pair's two columns as the tracks are framed
    reaching = {net for net, members in channels.items() if len(members) > 1}
    halves = set(HALVES[0]) | set(HALVES[1])
    order = [SHIELD]
    for pair in PAIRS:
        present = [net in reaching for net in pair]
        if any(present) and not all(present):
            raise SystemExit(f"{pair[present.index(True)]} reaches more channels than its mirror {pair[present.index(False)]}")
        if all(present):
            order += [*pair, SHIELD]
    order += sorted(reaching - halves - {SHIELD})
    columns = {}
    for index, net in enumerate(order):
        columns.setdefault(net, []).append(-1.0 - COLUMN_PITCH * index)
    return columns


def track_spans(row, columns):
    spans = {}
    for net, level in row["tracks"]:
        if net == SHIELD or net in spans:
            continue
        spans[net] = [pin.x for pin in row["pins"] if pin.net == net] + columns.get(net, [])
    for pair in PAIRS:
        if all(net in spans for net in pair):
            joined = spans[pair[0]] + spans[pair[1]]
            spans.update((net, joined) for net in pair)
    shield = [x for xs in spans.values() for x in xs] + columns[SHIELD]
    shield += [pin.x for pin in row["pins"] if pin.net == SHIELD]
    spans[SHIELD] = shield
    return {net: (min(xs), max(xs)) for net, xs in spans.items()}


def route(drawing, rows, columns):
    for row in rows:
        spans = track_spans(row, columns)
        for net, level in row["tracks"]:
            left, right = spans[net]
            drawing.box(METAL4, left - WIRE / 2, level - WIRE / 2, right + WIRE / 2, level + WIRE / 2)
            for x in columns.get(net, []):
                drawing.square(VIA4, x, level, VIA)
        for pin in row["pins"]:
            level = row["level"][pin.net]
            drawing.box(pin.layer, pin.x - WIRE / 2, level - WIRE / 2, pin.x + WIRE / 2, pin.y + WIRE / 2)
            drawing.square(VIA3 if pin.layer == METAL3 else VIA4, pin.x, level, VIA)
    for net, xs in columns.items():
        levels = [level for row in rows for track, level in row["tracks"] if track == net]
        for x in xs:
            drawing.box(METAL5, x - COLUMN_WIDTH / 2, min(levels) - WIRE / 2, x + COLUMN_WIDTH / 2, max(levels) + WIRE / 2)


def main():
    ports, devices = read_schematic(SCHEMATIC)
    drawing = Drawing()
    used = {}

    # rows and their channels
    rows, y = [], 0.0
    for row in ROWS:
        items = build_items(drawing, row, devices, used)
        base = y - max(item.height for item in items)
        x, pins = 0.0, []
        for item in items:
            pins += item.draw(x, base)
            x += item.width + SLOT_GAP
        channel_top = base - CHANNEL_MARGIN
        nets = channel_tracks({pin.net for pin in pins})
        tracks = [(net, channel_top - TRACK_PITCH * (index + 0.5)) for index, net in enumerate(nets)]
        level = {}
        for net, height in tracks:
            level.setdefault(net, height)
        rows.append(dict(row=row, base=base, top=y, right=x, pins=pins, tracks=tracks, level=level))
        y = channel_top - TRACK_PITCH * len(nets) - ROW_GAP

    missing = [name for name in devices if abs(used.get(name, 0) - 1) > 1e-6]
    if missing:
        raise SystemExit(f"devices not placed exactly once: {' '.join(missing)}")

    # wells, one rectangle for each run of rows on the same well
    groups = []
    for row in rows:
        well = row["row"]["well"]
        if well and groups and groups[-1][0] == well and groups[-1][1][-1] is rows[rows.index(row) - 1]:
            groups[-1][1].append(row)
        elif well:
            groups.append((well, [row]))
    for well, members in groups:
        drawing.box(NWELL, -WELL_MARGIN, members[-1]["base"] - WELL_MARGIN,
                    max(m["right"] for m in members) - SLOT_GAP + WELL_MARGIN, members[0]["top"] + WELL_MARGIN)

    # stubs, tracks and columns
    channels = {}
    for row in rows:
        for net in row["level"]:
            channels.setdefault(net, []).append(row)
    route(drawing, rows, column_order(channels))

    # labels on every net's first track, and a labelled stub for ports that no device touches
    labelled = set()
    for row in rows:
        for net, level in row["level"].items():
            xs = [pin.x for pin in row["pins"] if pin.net == net]
            if net not in labelled and xs:
                drawing.label(METAL4, net, min(xs), level)
                labelled.add(net)
    spare = min(level for net, level in rows[-1]["tracks"]) - 2.0
    for port in ports:
        if port not in labelled:
            drawing.box(METAL4, 0.0, spare - WIRE / 2, 2.0, spare + WIRE / 2)
            drawing.label(METAL4, port, 1.0, spare)
            spare -= 1.0

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"ota1: {box.width():.1f} um x {box.height():.1f} um, written to {OUTPUT}")


if __name__ == "__main__":
    kit = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"))
    sys.path[:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    main()
