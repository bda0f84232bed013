import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import METAL3, METAL4, METAL5, NWELL, VIA, VIA3, VIA4, WIRE, Cap, Drawing, Mos, Tap, check_latchup, read_schematic, value  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "ota1.spice"
OUTPUT = ROOT / "build" / "layout" / "ota1.gds"

# floorplan, top row first
# a group (devices, units, pattern) splits each device into equal units and
# places them in the pattern's order, A, B and so on for the devices in turn
# and d for a dummy shorted to the first device's bulk, or t for a tap of the row
# amid the units; ntap and ptap are taps on the row's well or on the substrate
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
        "ptap", (["XM14", "XM15"], 6, "ABBAABtBAABBA"), "ptap", (["XM16", "XM17"], 2, "ABBA"), "ptap", (["XM32"], 1, "A"), "ptap"]),
]

# the two halves of the differential path, net by net in the same order
# a channel runs each pair's two tracks side by side and to the same length,
# with a shield track above and below, and the shared nets after the last shield
HALVES = (["inn", "fold_p", "boost_p", "source_p", "outp", "refresh_output_p", "refresh_control_p"],
          ["inp", "fold_n", "boost_n", "source_n", "outn", "refresh_output_n", "refresh_control_n"])
PAIRS = list(zip(*HALVES))
SHIELD = "VSSA"

# wiring, in um
TRACK_PITCH = 0.6
SLOT_GAP = 0.6
CHANNEL_MARGIN = 0.6
ROW_GAP = 3.0
COLUMN_PITCH = 0.6
COLUMN_WIDTH = 0.3
WELL_MARGIN = 0.6


def mirrored_half(index, count):
    return index >= (count + 1) // 2


def row_tap(drawing, row, kind):
    # ntap on the row's well, ptap on the substrate
    return Tap(drawing, kind + "1", row["well"] if kind == "ntap" else "VSSA")


def build_items(drawing, row, devices, used):
    items = []
    for entry in row["items"]:
        if entry in ("ntap", "ptap"):
            items.append(row_tap(drawing, row, entry))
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
            if letter == "t":
                items.append(row_tap(drawing, row, "ntap" if row["well"] else "ptap"))
                continue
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
    drawing = Drawing("ota1")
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

    check_latchup(drawing)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"ota1: {box.width():.1f} um x {box.height():.1f} um, written to {OUTPUT}")


if __name__ == "__main__":
    kit = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"))
    sys.path[:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    main()
