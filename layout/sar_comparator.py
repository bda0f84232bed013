import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, VIA, VIA1, VIA2, VIA3, VIA4, WIRE, Drawing, Mos,  # noqa: E402
                  Pin, Tap, check_latchup, read_schematic, um, value)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "sar_comparator.spice"
OUTPUT = ROOT / "build" / "layout" / "sar_comparator.gds"

TRIMS = ["XMtrim3", "XMtrim2", "XMtrim1", "XMtrim0", "XMtrimfix"]
PAIR = ["XMinp", "XMinn"]

# floorplan, top row first
# a group (devices, pattern) places one unit of a device for each of its letters,
# A, B and so on for the devices in turn, and d for a dummy of the first device's
# size shorted to its bulk; a device is split into as many equal units as its
# letter appears in the whole floorplan
# the load resistors sit right above the input pair, whose two rows make a common centroid, so that the
# preamplifier outputs stay short; the trim sources take the rows above them, with a well tap
# in the middle for the latch-up rule
ROWS = [
    dict(well="VDDA", items=["ntap", (["XMtail1", "XMbias", "XMtail2"], "dABCd"), "ntap"]),
    dict(well="VDDA", items=["ntap", (TRIMS, "dAB"), "ntap", (TRIMS, "ADd"), "ntap"]),
    dict(well="VDDA", items=["ntap", (TRIMS, "dAC"), "ntap", (TRIMS, "ABd"), "ntap"]),
    dict(well="VDDA", items=["ntap", (TRIMS, "dBA"), "ntap", (TRIMS, "CAd"), "ntap"]),
    dict(well="VDDA", items=["ntap", (TRIMS, "dEA"), "ntap", (TRIMS, "BAd"), "ntap"]),
    dict(well=None, items=["ptap", ("resistors", ["XRloada", "XRloadb"], "dABBAABBAd"), "ptap"]),
    dict(well="VDDA", items=["ntap", (PAIR, "dABBAd"), "ntap"]),
    dict(well="VDDA", items=["ntap", (PAIR, "dBAABd"), "ntap"]),
    dict(well="VDDA", items=["ntap", (["XMsteer3a", "XMsteer2a", "XMsteer1a", "XMsteer0a", "XMsteerfix",
                                        "XMsteer0b", "XMsteer1b", "XMsteer2b", "XMsteer3b"], "ABCDEFGHI"), "ntap"]),
    dict(well="VDDA", items=["ntap", (["XMcrossa", "XMlatcha", "XMlatchtail", "XMlatchb", "XMcrossb"], "dABCDEd"), "ntap"]),
    dict(well=None, items=[
        "ptap", (["XMreseta", "XMresetset", "XMpullset", "XMpullclear", "XMresetclear", "XMresetb"], "ABCDEF"), "ptap"]),
    dict(well="VDDA", items=[
        "ntap", (["XMinv3p", "XMinv2p"], "AB"), "ntap",
        (["XMoutbp", "XMnorqp1", "XMnorqp2", "XMclkp", "XMnorbp2", "XMnorbp1", "XMoutp"], "ABCDEFG"), "ntap",
        (["XMinv1p", "XMinv0p"], "AB"), "ntap"]),
    dict(well=None, items=[
        "ptap", (["XMinv3n", "XMinv2n"], "AB"), "ptap",
        (["XMoutbn", "XMnorqn1", "XMnorqn2", "XMclkn", "XMnorbn2", "XMnorbn1", "XMoutn"], "ABCDEFG"), "ptap",
        (["XMinv1n", "XMinv0n"], "AB"), "ptap"]),
]

# the two halves, net by net in the same order
# each channel takes one half's tracks first and the other's last, with the
# shared nets between them, and draws a pair's two tracks to the same length
HALVES = (["inp", "pre_a", "la", "set", "q", "qs", "out"],
          ["inn", "pre_b", "lb", "clear", "q_b", "qbs", "out_b"])
PAIRS = list(zip(*HALVES))
# shield tracks and columns, on the substrate net
SHIELD, SHIELD_NET = "(shield)", "VSSA"
# clock columns on the axis, clk_b in the middle and clk on both sides of it
CLOCKS = ["clk", "clk_b", "clk"]

# wiring, in um
TRACK_PITCH = 0.6
SLOT_GAP = 0.6
CHANNEL_MARGIN = 0.6
ROW_GAP = 3.0
COLUMN_PITCH = 0.6
COLUMN_WIDTH = 0.3
WELL_MARGIN = 0.6
SEGMENT_PITCH = 1.6
PAD_WIDTH = 0.5
# a track under a single stub, long enough for the Metal4 area rule
MIN_TRACK = 0.3


class Resistors:
    # equal rppd segments side by side, each device's in series through links at alternate ends
    def __init__(self, drawing, names, pattern, devices):
        self.drawing, self.pattern = drawing, pattern
        counts = {letter: pattern.count(letter) for letter in set(pattern) - {"d"}}
        self.segments, first = {}, devices[names[0]]
        for letter, count in counts.items():
            device = devices[names[ord(letter) - ord("A")]]
            if count % 2:
                raise SystemExit(f"{device['name']}: an odd count of segments leaves one end at the top")
            if device["nodes"][2] != "VSSA":
                raise SystemExit(f"{device['name']}: bulk {device['nodes'][2]}, not the substrate")
            self.segments[letter] = (device, count)
        lengths = {value(device["params"]["l"]) / count for device, count in self.segments.values()}
        widths = {value(device["params"]["w"]) for device, _ in self.segments.values()}
        if len(lengths) != 1 or len(widths) != 1:
            raise SystemExit("resistor segments of unequal size")
        self.w, self.l = widths.pop() * 1e6, lengths.pop() * 1e6
        self.cell = drawing.pcell("rppd", {"w": um(self.w), "l": um(self.l), "b": "0", "ps": "0.18u"})
        self.bulk = first["nodes"][2]
        self.width = SEGMENT_PITCH * len(pattern) + 0.4
        self.below = 2.0
        self.height = self.below + self.l + 1.2

    def link(self, layer, level, x0, x1):
        d = self.drawing
        if layer == METAL2:
            for x in (x0, x1):
                d.square(VIA1, x, level, VIA)
        d.box(layer, x0 - PAD_WIDTH / 2, level - WIRE / 2, x1 + PAD_WIDTH / 2, level + WIRE / 2)

    def draw(self, x0, base):
        d = self.drawing
        body = base + self.below
        bottom, top = body - 0.28, body + self.l + 0.28
        centres = [x0 + 0.2 + SEGMENT_PITCH * (index + 0.5) for index in range(len(self.pattern))]
        for centre in centres:
            d.place(self.cell, centre - self.w / 2, body)

        # series links, adjacent segments on Metal1 and the others on Metal2 over them
        pins, spans = [], {}
        for letter, (device, count) in self.segments.items():
            places = [index for index, other in enumerate(self.pattern) if other == letter]
            if letter != "A":
                places.reverse()
            for step, ends in enumerate(zip(places, places[1:])):
                left, right = sorted(ends)
                level = top if step % 2 == 0 else bottom
                layer = METAL1 if right - left == 1 else METAL2
                if layer == METAL2:
                    spans.setdefault(level, []).append((left, right))
                self.link(layer, level, centres[left], centres[right])
            for index, net in ((places[0], device["nodes"][0]), (places[-1], device["nodes"][1])):
                pins.append(self.pin(centres[index], bottom, net))
        for level, ranges in spans.items():
            ranges.sort()
            if any(right >= left for (_, right), (left, _) in zip(ranges, ranges[1:])):
                raise SystemExit("resistor links overlap on Metal2")

        # dummies shorted on Metal1 over their body
        for index, letter in enumerate(self.pattern):
            if letter == "d":
                d.box(METAL1, centres[index] - PAD_WIDTH / 2, bottom - WIRE / 2, centres[index] + PAD_WIDTH / 2, top + WIRE / 2)
                pins.append(self.pin(centres[index], bottom, self.bulk))
        return pins

    def pin(self, x, level, net):
        d = self.drawing
        d.square(VIA1, x, level, VIA)
        d.box(METAL2, x - PAD_WIDTH / 2, level - WIRE / 2, x + PAD_WIDTH / 2, level + WIRE / 2)
        d.square(VIA2, x, level, VIA)
        return Pin(net, x, level, METAL3)


def track_order(net):
    if net in HALVES[0]:
        return (0, HALVES[0].index(net), net)
    if net in HALVES[1]:
        return (2, -HALVES[1].index(net), net)
    return (1, 0, net)


def interleave(nets):
    # a pair's two nets side by side between shields, so that each of them has the other and a shield as neighbours
    order = []
    for pair in PAIRS:
        if all(net in nets for net in pair):
            order += [SHIELD, *pair]
    if order:
        order.append(SHIELD)
    return order + sorted((net for net in nets if net not in order), key=track_order)


def unit_counts():
    counts = {}
    for row in ROWS:
        for entry in row["items"]:
            if isinstance(entry, tuple) and entry[0] != "resistors":
                names, pattern = entry
                for letter in pattern:
                    if letter != "d":
                        name = names[ord(letter) - ord("A")]
                        counts[name] = counts.get(name, 0) + 1
    return counts


def build_items(drawing, row, devices, units, used):
    items = []
    for entry in row["items"]:
        if entry in ("ntap", "ptap"):
            net = row["well"] if entry == "ntap" else "VSSA"
            items.append(Tap(drawing, entry + "1", net))
            continue
        if entry[0] == "resistors":
            items.append(Resistors(drawing, entry[1], entry[2], devices))
            used.update((name, used.get(name, 0) + 1) for name in entry[1])
            continue
        names, pattern = entry
        for letter in pattern:
            device = devices[names[0] if letter == "d" else names[ord(letter) - ord("A")]]
            drain, gate, source, bulk = device["nodes"]
            params = device["params"]
            count = units[device["name"]]
            w, l, ng = value(params["w"]) * 1e6, value(params["l"]) * 1e6, int(params.get("ng", "1"))

            # a single finger splits into narrower ones, more fingers into groups
            if ng % count and ng != 1:
                raise SystemExit(f"{device['name']}: ng={ng} does not split into {count} units")
            w_unit, ng_unit = w / count, max(ng // count, 1)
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
                used[device["name"]] = used.get(device["name"], 0) + 1.0 / count
            items.append(Mos(drawing, device["model"], w_unit, l, ng_unit, nets))
    return items


def orient(item, x, axis):
    # units right of the axis take the mirror image of their pins, and a unit on the axis has its gate there
    if isinstance(item, Mos):
        centre = x + item.width / 2
        item.mirrored = centre > axis + 0.01
        if abs(centre - axis) <= 0.01:
            item.terminals = ["a", "g", "b"]


def column_order(shared):
    # each half's columns between shield columns, mirrored about the clock columns on the axis
    right = []
    for pair in PAIRS:
        if all(net in shared for net in pair):
            right += [SHIELD, pair[1]]
    left = [SHIELD if net == SHIELD else dict(zip(HALVES[1], HALVES[0]))[net] for net in reversed(right)]
    clocks = [net for net in CLOCKS if net in shared]
    others = [net for net in shared if net not in HALVES[0] + HALVES[1] + CLOCKS]
    return others[:len(others) // 2] + left + [SHIELD] + clocks + [SHIELD] + right + [SHIELD] + others[len(others) // 2:]


def main():
    ports, devices = read_schematic(SCHEMATIC)
    drawing = Drawing("sar_comparator")
    units, used = unit_counts(), {}

    # rows, centred on the axis of the input pair, and their pins
    built = [build_items(drawing, row, devices, units, used) for row in ROWS]
    widths = [sum(item.width for item in items) + SLOT_GAP * (len(items) - 1) for items in built]
    axis = max(widths) / 2
    rows, y = [], 0.0
    for row, items, width in zip(ROWS, built, widths):
        base = y - max(item.height for item in items)
        x, pins = round(axis - width / 2, 2), []
        left = x
        for item in items:
            orient(item, x, axis)
            pins += item.draw(x, base)
            x += item.width + SLOT_GAP
        rows.append(dict(row=row, base=base, top=y, left=left, right=x - SLOT_GAP, pins=pins))
        order = interleave({pin.net for pin in pins})
        channel_top = base - CHANNEL_MARGIN
        levels = [channel_top - TRACK_PITCH * (index + 0.5) for index in range(len(order))]
        rows[-1]["tracks"] = {net: level for net, level in zip(order, levels) if net != SHIELD}
        rows[-1]["shields"] = [level for net, level in zip(order, levels) if net == SHIELD]
        nets = order
        y = channel_top - TRACK_PITCH * len(nets) - ROW_GAP

    missing = [name for name in devices if abs(used.get(name, 0) - 1) > 1e-6]
    if missing:
        raise SystemExit(f"devices not placed exactly once: {' '.join(missing)}")

    # wells, one rectangle for each run of rows on the same well
    groups = []
    for index, row in enumerate(rows):
        well = row["row"]["well"]
        if well and groups and groups[-1][0] == well and groups[-1][1][-1] is rows[index - 1]:
            groups[-1][1].append(row)
        elif well:
            groups.append((well, [row]))
    for well, members in groups:
        drawing.box(NWELL, min(m["left"] for m in members) - WELL_MARGIN, members[-1]["base"] - WELL_MARGIN,
                    max(m["right"] for m in members) + WELL_MARGIN, members[0]["top"] + WELL_MARGIN)

    # columns on the axis for nets that reach several channels, over the devices and under no track of their own,
    # the pairs in the middle between shield columns and the other nets on either side
    channels = {}
    for row in rows:
        for net in row["tracks"]:
            channels.setdefault(net, []).append(row)
    shared = sorted(net for net in channels if len(channels[net]) > 1)
    if len(channels.get(SHIELD_NET, [])) < 2:
        raise SystemExit(f"the shield net {SHIELD_NET} reaches fewer than two channels")
    order = column_order(shared)
    columns, shield_columns = {}, []
    for index, net in enumerate(order):
        x = round(axis + COLUMN_PITCH * (index - (len(order) - 1) / 2), 3)
        if net == SHIELD:
            shield_columns.append(x)
        else:
            columns.setdefault(net, []).append(x)
    block = (min(min(xs) for xs in columns.values()), max(max(xs) for xs in columns.values()))
    top_level = max(level for row in rows for level in [*row["tracks"].values(), *row["shields"]])
    bottom_level = min(level for row in rows for level in [*row["tracks"].values(), *row["shields"]])
    for x in [*columns[SHIELD_NET], *shield_columns]:
        drawing.box(METAL5, x - COLUMN_WIDTH / 2, bottom_level - WIRE / 2, x + COLUMN_WIDTH / 2, top_level + WIRE / 2)

    # stubs, tracks and columns
    for row in rows:
        spans = {}
        for net, level in row["tracks"].items():
            xs = [pin.x for pin in row["pins"] if pin.net == net]
            for x in columns.get(net, []):
                xs.append(x)
                drawing.square(VIA4, x, level, VIA)
            spans[net] = (min(xs), max(xs))
        for pair in PAIRS:
            if all(net in spans for net in pair):
                left, right = min(spans[net][0] for net in pair), max(spans[net][1] for net in pair)
                spans.update((net, (left, right)) for net in pair)
        for net, level in row["tracks"].items():
            left, right = spans[net]
            right = max(right, left + MIN_TRACK)
            drawing.box(METAL4, left - WIRE / 2, level - WIRE / 2, right + WIRE / 2, level + WIRE / 2)
        left = min(block[0], *(start for start, _ in spans.values()))
        right = max(block[1], *(end for _, end in spans.values()))
        for level in row["shields"]:
            drawing.box(METAL4, left - WIRE / 2, level - WIRE / 2, right + WIRE / 2, level + WIRE / 2)
            for x in [*columns[SHIELD_NET], *shield_columns]:
                drawing.square(VIA4, x, level, VIA)
        for pin in row["pins"]:
            level = row["tracks"][pin.net]
            drawing.box(pin.layer, pin.x - WIRE / 2, level - WIRE / 2, pin.x + WIRE / 2, pin.y + WIRE / 2)
            drawing.square(VIA3 if pin.layer == METAL3 else VIA4, pin.x, level, VIA)
    for net, xs in columns.items():
        levels = [row["tracks"][net] for row in channels[net]]
        for x in xs:
            drawing.box(METAL5, x - COLUMN_WIDTH / 2, min(levels) - WIRE / 2, x + COLUMN_WIDTH / 2, max(levels) + WIRE / 2)

    # labels on every net's first track
    labelled = set()
    for row in rows:
        for net, level in row["tracks"].items():
            if net not in labelled:
                xs = [pin.x for pin in row["pins"] if pin.net == net]
                drawing.label(METAL4, net, min(xs), level)
                labelled.add(net)
    unlabelled = [port for port in ports if port not in labelled]
    if unlabelled:
        raise SystemExit(f"ports that no device touches: {' '.join(unlabelled)}")

    check_latchup(drawing)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"sar_comparator: {box.width():.1f} um x {box.height():.1f} um, written to {OUTPUT}")


if __name__ == "__main__":
    kit = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"))
    sys.path[:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    main()
