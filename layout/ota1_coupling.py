"""Coupling of OTA1's mirrored nets in an extracted netlist (make ota1-coupling)."""

import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "ota1.py"
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def read_halves(path=LAYOUT):
    # taken from the layout script's source, so that no klayout module is needed here
    for node in ast.parse(Path(path).read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "HALVES" for target in node.targets):
            halves = ast.literal_eval(node.value)
            if len(halves) != 2 or len(halves[0]) != len(halves[1]):
                raise SystemExit(f"{path}: HALVES is not two lists of equal length")
            return [list(half) for half in halves]
    raise SystemExit(f"{path}: no HALVES")


def farads(text, where):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpnum]?)f?", text, re.IGNORECASE)
    if not match:
        raise SystemExit(f"{where}: capacitance {text!r} is no number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_coupling(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no extracted netlist")
    coupling, nets, subcircuits = {}, set(), 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0][0].lower()
        if words[0].lower() == ".subckt":
            subcircuits += 1
            nets.update(words[2:])
        elif words[0].lower() == ".ends":
            continue
        elif first in "xmrdq+":
            nets.update(word for word in words[1:] if "=" not in word)
        elif first == "c":
            if len(words) != 4:
                raise SystemExit(f"{where}: a capacitor needs two nodes and a value: {line.strip()}")
            a, b = words[1], words[2]
            if a == b:
                continue
            key = frozenset((a, b))
            coupling[key] = coupling.get(key, 0.0) + farads(words[3], where)
            nets.update((a, b))
        else:
            raise SystemExit(f"{where}: unread line: {line.strip()}")
    if subcircuits != 1:
        raise SystemExit(f"{path}: {subcircuits} subcircuits, one expected")
    return coupling, nets


def table(coupling, nets, halves):
    missing = [net for net in halves[0] + halves[1] if net not in nets]
    if missing:
        raise SystemExit(f"nets of HALVES not in the netlist: {' '.join(missing)}")
    mirror = {p: n for p, n in zip(*halves)}
    mirror.update({n: p for p, n in zip(*halves)})

    rows, seen = [], set()
    for p, n in zip(*halves):
        for other in sorted(nets - {p, n}):
            image = mirror.get(other, other)
            key = frozenset((frozenset((p, other)), frozenset((n, image))))
            if key in seen:
                continue
            seen.add(key)
            p_side = coupling.get(frozenset((p, other)), 0.0) * 1e15
            n_side = coupling.get(frozenset((n, image)), 0.0) * 1e15
            if p_side or n_side:
                rows.append((p, n, other, image, p_side, n_side))
    rows.sort(key=lambda row: (halves[0].index(row[0]), -abs(row[4] - row[5]), row[2]))
    within = [(p, n, coupling.get(frozenset((p, n)), 0.0) * 1e15) for p, n in zip(*halves)]
    return rows, within


def render(rows, within, source):
    lines = [f"coupling of the mirrored nets of ota1 in {source}, in fF",
             "",
             f"{'p side':18} {'n side':18} {'other, p side':18} {'other, n side':18} {'p':>8} {'n':>8} {'p - n':>8}"]
    for p, n, other, image, p_side, n_side in rows:
        lines.append(f"{p:18} {n:18} {other:18} {image:18} {p_side:8.3f} {n_side:8.3f} {p_side - n_side:8.3f}")
    worst = max(rows, key=lambda row: abs(row[4] - row[5]))
    lines += ["",
              f"largest difference: {worst[0]} to {worst[2]} against {worst[1]} to {worst[3]}, "
              f"{worst[4] - worst[5]:.3f} fF",
              f"largest relative difference of pairs above 1 fF: {relative(rows)}",
              "",
              "within each pair"]
    lines += [f"{p:18} {n:18} {value:8.3f}" for p, n, value in within]
    return "\n".join(lines) + "\n"


def relative(rows):
    large = [row for row in rows if max(row[4], row[5]) > 1.0]
    if not large:
        return "none"
    p, n, other, image, p_side, n_side = max(large, key=lambda row: abs(row[4] - row[5]) / max(row[4], row[5]))
    return f"{p} to {other} against {n} to {image}, {p_side:.3f} against {n_side:.3f} fF"


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: ota1_coupling.py NETLIST [LAYOUT_SCRIPT]")
    halves = read_halves(arguments[1] if len(arguments) == 2 else LAYOUT)
    coupling, nets = read_coupling(arguments[0])
    rows, within = table(coupling, nets, halves)
    sys.stdout.write(render(rows, within, arguments[0]))


if __name__ == "__main__":
    main(sys.argv[1:])
