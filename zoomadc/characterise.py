import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from zoomadc import characterise_decks as decks
from zoomadc import reading

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CELLS = ("bias", "bootstrap_switch", "sar_cdac", "sar_comparator", "zoom_dac", "ota1", "ota2", "quantizer",
         "logic_buffer", "clock_phases")

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|Transient op|no such command|Unable to open|Undefined parameter|"
                     r"measure .* failed|out of interval|is not available", re.M | re.I)


class CharacteriseError(Exception):
    pass


def number(text, what):
    return reading.number(text, what, CharacteriseError)


def parse_results(text, names, prefix="result "):
    """Values of the named results from lines 'result NAME = VALUE'; each must appear exactly once."""
    pattern = re.compile(rf"^{re.escape(prefix)}(\w+)\s*=\s*(.*?)\s*$")
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        name = match[1]
        if name not in names:
            continue
        if name in found:
            raise CharacteriseError(f"result {name} appears twice")
        found[name] = number(match[2], f"result {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_table(path, columns=2):
    """Rows of a wrdata file, as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no table {path}")
    rows = []
    for count, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise CharacteriseError(f"{path.name}:{count} has {len(words)} columns, not {columns}")
        rows.append([number(word, f"{path.name}:{count}") for word in words])
    if len(rows) < 2:
        raise CharacteriseError(f"{path.name} holds {len(rows)} rows")
    return np.array(rows)


def subckt_body(netlist, name):
    """Lines of one subcircuit, continuation lines joined, comments left out."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", netlist)
    if not match:
        raise CharacteriseError(f"the netlist holds no subcircuit {name}")
    lines = re.sub(r"\n\+", " ", match[1]).splitlines()[1:]
    return [line.split() for line in lines if line.strip() and not line.lstrip().startswith(("*", "."))]


def capacitors(netlist, subckt, model="cap_cmim"):
    """(instance, plus, minus) of every capacitor of the kit's model in one subcircuit, in netlist order."""
    found = []
    for words in subckt_body(netlist, subckt):
        if len(words) >= 4 and words[0][0].lower() == "x" and words[3].lower() == model:
            found.append((words[0].lower(), words[1], words[2]))
    if not found:
        raise CharacteriseError(f"{subckt} holds no {model}")
    return found


def capacitors_between(netlist, subckt, pair):
    """Instances of the capacitors joining the two nodes of pair, either way round."""
    wanted = {node.lower() for node in pair}
    found = [name for name, plus, minus in capacitors(netlist, subckt) if {plus.lower(), minus.lower()} == wanted]
    if not found:
        raise CharacteriseError(f"{subckt} holds no capacitor between {pair[0]} and {pair[1]}")
    return found


def capacitor_lines(groups):
    """Control lines that print the drawn capacitance of each (result name, instance path) pair."""
    lines = []
    for name, path in groups:
        lines += [f"let {name} = @c.{path}.c1[capacitance]", f'echo "result {name} = $&{name}"']
    return "\n".join(lines)


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CharacteriseError(f"deck template keeps {', '.join(sorted(set(left)))}")
    return text


def ngspice(folder, name, text, settled_optran=False):
    """Runs one deck in batch mode in folder, one thread, and returns its log.

    With settled_optran, an operating point found by ngspice's transient continuation is accepted
    after the deck's first analysis. The AC decks need it, because their operating points with the
    1 Gohm holds fail Newton and gmin stepping; their circuits hold no latch, so the solution is unique.
    """
    folder = Path(folder)
    kit_init = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise CharacteriseError(f"no kit .spiceinit at {kit_init}")
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=folder, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run.stdout
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {run.returncode} on {deck.name}")
    check_log(log, deck.name, settled_optran)
    return log


def check_log(log, name, settled_optran=False):
    """Raises on any ngspice error in a log; see ngspice for settled_optran."""
    checked = log
    if settled_optran:
        first = log.find("No. of Data Rows")
        if first < 0:
            raise CharacteriseError(f"{name} ran no analysis")
        checked = log[:first] + re.sub(r"Transient op (started|finished successfully)", "", log[first:])
    failure = FAILURE.search(checked)
    if failure:
        raise CharacteriseError(f"ngspice failed on {name}: {failure.group(0).strip()}")


def integrator_times():
    """Instants and windows of the integrators deck in seconds, by the name of their template mark."""
    cycle = decks.CYCLE
    step = decks.STEP_TIME
    y1_integ = step - step % cycle + decks.INTEG_START
    y2_integ = y1_integ + cycle
    seconds = {
        "RESET_END": decks.RESET_END, "RESET_OFF": decks.RESET_END + 1e-9, "STEP": step, "STEP_END": step + 1e-9,
        "QUANTIZER_CLOCK": decks.QUANTIZER_CLOCK_CYCLE * cycle + decks.QUANTIZER_CLOCK,
        "OFFSET_FROM": decks.OFFSET_WINDOW[0], "OFFSET_TO": decks.OFFSET_WINDOW[1],
        "Y1_BEFORE_FROM": y1_integ - 40e-9, "Y1_BEFORE_TO": y1_integ - 10e-9,
        "Y1_AFTER_FROM": y1_integ + 80e-9, "Y1_AFTER_TO": y1_integ + 115e-9,
        "Y1_INTEG": y1_integ,
        "Y2_BEFORE_FROM": y2_integ - 40e-9, "Y2_BEFORE_TO": y2_integ - 10e-9,
        "Y2_AFTER_FROM": y2_integ + 80e-9, "Y2_AFTER_TO": y2_integ + 115e-9,
        "Y2_INTEG": y2_integ, "STOP": y2_integ + 130e-9,
    }
    for label, cycle_index in zip("AB", decks.HOLD_CYCLES):
        integ_end = cycle_index * cycle + decks.INTEG_END
        hold_end = (cycle_index + 1) * cycle + decks.HOLD_END
        seconds.update({f"INTEG_{label}_FROM": integ_end - decks.LEVEL_WINDOW, f"INTEG_{label}_TO": integ_end,
                        f"HOLD_{label}_FROM": hold_end - decks.LEVEL_WINDOW, f"HOLD_{label}_TO": hold_end})
    return seconds


def integrators(folder, header, netlist_path, levels):
    """Offsets, settling, gain, loop bandwidth and noise of both integrators, y1 in hold, and their capacitors."""
    netlist = Path(netlist_path).read_text()
    integrator2 = (ROOT / "spice" / "integrator2.spice").read_text()
    cint1 = capacitors_between(netlist, "ota1", ("inn", "outp")) + capacitors_between(netlist, "ota1", ("inp", "outn"))
    cint2 = capacitors_between(netlist, "ota2", ("inn", "outp")) + capacitors_between(netlist, "ota2", ("inp", "outn"))
    cs2 = capacitors_between(integrator2, "integrator2", ("top_p", "bottom_p")) + \
        capacitors_between(integrator2, "integrator2", ("top_n", "bottom_n"))
    groups = [(f"cint1_{index}", f"xdut.{name}") for index, name in enumerate(cint1)]
    groups += [(f"cint2_{index}", f"xint2.xota.{name}") for index, name in enumerate(cint2)]
    groups += [(f"cs2_{index}", f"xint2.{name}") for index, name in enumerate(cs2)]

    values = {key: f"{value * 1e9:.3f}n" for key, value in integrator_times().items()}
    common = levels["vcm_level"]
    values.update(HEADER=header, NETLIST=netlist_path, ROOT=ROOT, NOISE_FILE="ota1_noise.txt", BOTTOM=f"{common:.4f}",
                  BOTTOM_P=f"{common + decks.STEP_V / 2:.4f}", BOTTOM_N=f"{common - decks.STEP_V / 2:.4f}",
                  CAPACITORS=capacitor_lines(groups))
    log = ngspice(folder, "integrators", fill(decks.INTEGRATORS, values), settled_optran=True)
    names = ["vg1", "vg2", "y1", "y2", "y1_step", "y2_step", "tau1", "tau2", "gain1", "unity1", "gain2",
             "y1_integ_a", "y1_hold_a", "y1_integ_b", "y1_hold_b"]
    found = parse_results(log, names + [name for name, _ in groups])
    noise = read_table(Path(folder) / "ota1_noise.txt")
    return found, noise


def hold_line(found, least_span=0.01):
    """Gain and offset of y1 where Cs2 takes it, at the end of hold, against y1 at the end of the integ before it.

    The line runs through two such pairs, before the deck's bottom-plate step and after it.
    """
    span = found["y1_integ_b"] - found["y1_integ_a"]
    if abs(span) < least_span:
        raise CharacteriseError(f"y1 moves by only {span * 1e3:.3f} mV between the two integ levels")
    gain = (found["y1_hold_b"] - found["y1_hold_a"]) / span
    if not 0.8 < gain < 1.25:
        raise CharacteriseError(f"y1 in hold follows y1 at the end of integ with a gain of {gain:.4f}")
    return gain, found["y1_hold_a"] - gain * found["y1_integ_a"]


def white_and_flicker(table, low=1e3, high=3e6):
    """White density and flicker density at 10 kHz, V/rtHz, from a fit of S = W + K / f to a spectrum.

    The fit weighs every point by its own level, so the flat top and the flicker slope count alike.
    Above a few MHz the input-referred density falls with the amplifier's internal poles and is left out.
    """
    frequency, density = table[:, 0], table[:, 1]
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 5:
        raise CharacteriseError(f"fewer than 5 noise points in {low:g} to {high:g} Hz")
    if np.any(density[keep] <= 0):
        raise CharacteriseError("a noise density is not positive")
    power = density[keep] ** 2
    design = np.column_stack([np.ones(power.size), 1 / frequency[keep]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(power.size), rcond=None)
    if white <= 0 or flicker < 0:
        raise CharacteriseError(f"noise spectrum does not fit white plus 1/f (W = {white:.3g}, K = {flicker:.3g})")
    fitted = white + flicker / frequency[keep]
    worst = float(np.max(np.abs(fitted / power - 1)))
    if worst > 0.25:
        raise CharacteriseError(f"white plus 1/f misses the noise spectrum by {worst:.0%}")
    return math.sqrt(white), math.sqrt(flicker / 1e4)


def sampling(folder, header, netlist_path):
    """Sampled noise variance of one zoom array in track, and the noise of the kit's poly resistors."""
    steering = " ".join(["vdda"] * 16 + ["0"] * 16)
    bottoms = " + ".join(f"v(xarray.bottom{unit})" for unit in range(32))
    text = fill(decks.SAMPLING, {"HEADER": header, "NETLIST": netlist_path, "ROOT": ROOT, "STEERING": steering,
                                 "BOTTOMS": bottoms})
    log = ngspice(folder, "sampling", text, settled_optran=True)
    return parse_results(log, ["boost", "variance", "rppd_ohm", "rhigh_ohm", "rppd_density", "rhigh_density"])


def check_resistor_noise(found, temperature):
    """The kit's poly resistors must show their thermal noise in .noise, or no noise figure is trusted."""
    for name in ("rppd", "rhigh"):
        expected = math.sqrt(4 * BOLTZMANN * temperature * found[f"{name}_ohm"])
        ratio = found[f"{name}_density"] / expected
        if not 0.8 < ratio < 1.25:
            raise CharacteriseError(f"{name} makes {ratio:.2f} times its thermal noise in .noise")


def array_units(netlist):
    """Instances of the 32 zoom array units in the order of their bottom plates."""
    units = {}
    for name, _, minus in capacitors(netlist, "zoom_dac"):
        match = re.fullmatch(r"bottom(\d+)", minus.lower())
        if not match:
            raise CharacteriseError(f"zoom_dac capacitor {name} has no unit bottom plate ({minus})")
        units.setdefault(int(match[1]), []).append(name)
    if sorted(units) != list(range(32)) or any(len(names) != 1 for names in units.values()):
        raise CharacteriseError(f"zoom_dac holds units {sorted(units)}, not one each of 0 to 31")
    return [units[unit][0] for unit in range(32)]


SAR_GROUPS = ("4", "3", "2", "1", "0", "d")
SAR_UNITS = (16, 8, 4, 2, 1, 1)


def sar_groups(netlist, side):
    """Instances of each SAR weight (16, 8, 4, 2, 1 units and the dummy) on one side, p or n."""
    groups = {group: [] for group in SAR_GROUPS}
    for name, plus, minus in capacitors(netlist, "sar_cdac"):
        if plus.lower() != f"top_{side}":
            continue
        group = minus.lower().removeprefix(f"bot{side}")
        if group not in groups:
            raise CharacteriseError(f"sar_cdac capacitor {name} sits on an unknown bottom plate {minus}")
        groups[group].append(name)
    counts = tuple(len(groups[group]) for group in SAR_GROUPS)
    if counts != SAR_UNITS:
        raise CharacteriseError(f"sar_cdac side {side} has {counts} units, not {SAR_UNITS}")
    return [groups[group] for group in SAR_GROUPS]


def array_capacitors(folder, header, netlist_path):
    """Drawn unit capacitances of both zoom arrays and the SAR weights of both sides, at this sample."""
    netlist = Path(netlist_path).read_text()
    units = array_units(netlist)
    groups = {side: sar_groups(netlist, side) for side in "pn"}
    lines, prints, names = [], [], []
    for copy in ("p", "n"):
        for unit, instance in enumerate(units):
            name = f"cs1_{copy}_{unit}"
            lines.append(f"{instance}_{copy} top_{copy} bottom_{copy}_{unit} cap_cmim {unit_size(netlist, 'zoom_dac', instance)}")
            prints.append((name, f"{instance}_{copy}"))
            names.append(name)
    for side in "pn":
        for group, instances in zip(SAR_GROUPS, groups[side]):
            for index, instance in enumerate(instances):
                name = f"sar_{side}_{group}_{index}"
                lines.append(f"{instance} sar_top_{side} sar_bottom_{side}_{group} cap_cmim {unit_size(netlist, 'sar_cdac', instance)}")
                prints.append((name, instance))
                names.append(name)
    text = fill(decks.CAPACITORS, {"HEADER": header, "NETLIST": netlist_path, "INSTANCES": "\n".join(lines),
                                   "PRINTS": capacitor_lines(prints)})
    found = parse_results(ngspice(folder, "capacitors", text), names)
    weights = {side: [sum(found[f"sar_{side}_{group}_{index}"] for index in range(count))
                      for group, count in zip(SAR_GROUPS, SAR_UNITS)] for side in "pn"}
    return ([found[f"cs1_p_{unit}"] for unit in range(32)], [found[f"cs1_n_{unit}"] for unit in range(32)],
            weights["p"], weights["n"])


def unit_size(netlist, subckt, instance):
    """The w and l of one capacitor instance, as written in the netlist."""
    for words in subckt_body(netlist, subckt):
        if words[0].lower() == instance:
            sizes = [word for word in words[4:] if re.match(r"(?i)^[wl]=", word)]
            if len(sizes) != 2:
                raise CharacteriseError(f"{subckt} {instance} gives {sizes}, not w and l")
            return " ".join(sizes)
    raise CharacteriseError(f"{subckt} holds no {instance}")


def quantizer(folder, header, netlist_path):
    """Quantiser trip point referred to w = y1 + 2 y2, from the quantizer_offset bisection deck."""
    source = (ROOT / "benches" / "quantizer_offset.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    text = "\n".join([source[0], f'.include "{header}"', f'.include "{netlist_path}"'] + source[1:]) + "\n"
    log = ngspice(folder, "quantizer", text)
    if "trip point outside" in log:
        raise CharacteriseError("quantiser trip point lies outside +-200 mV")
    return parse_results(log, ["offset_mv"], prefix="")["offset_mv"] * 1e-3


def quantizer_weight(folder, header, netlist_path, offset):
    """Weight of y2 in the quantiser's w = y1 + weight y2, from its trip point against y2 with y1 held apart."""
    # the quantiser's offset moves the trip point by half of it, up to 8 mV at fast
    centre = (offset - decks.WEIGHT_Y1) / 2
    low, high = centre - decks.WEIGHT_HALF_WIDTH, centre + decks.WEIGHT_HALF_WIDTH
    text = fill(decks.QUANTIZER_WEIGHT, {"HEADER": header, "NETLIST": netlist_path, "ROOT": ROOT,
                                         "Y1": decks.WEIGHT_Y1, "LOW": low, "HIGH": high, "STEPS": decks.WEIGHT_STEPS})
    found = parse_results(ngspice(folder, "quantizer_weight", text), ["y2_trip", "pinned"])
    if found["pinned"]:
        raise CharacteriseError(f"quantiser y2 trip point lies outside {low * 1e3:g} to {high * 1e3:g} mV")
    return weight(offset, decks.WEIGHT_Y1, found["y2_trip"])


def weight(offset, y1, y2_trip):
    """y2's weight from the trip point offset at y2 = 0 and the y2 trip point with y1 held at y1."""
    if y2_trip == 0:
        raise CharacteriseError("the quantiser trips at y2 = 0 with y1 held apart")
    ratio = (offset - y1) / y2_trip
    if ratio <= 0:
        raise CharacteriseError(f"the quantiser weighs y2 by {ratio:.4f}")
    return ratio


def integ_width(folder, header, netlist_path):
    """Width of INTEG from the clock phases, read at the summing switches' turn-off level."""
    text = fill(decks.PHASES, {"HEADER": header, "NETLIST": netlist_path, "ROOT": ROOT})
    found = parse_results(ngspice(folder, "phases", text), ["turn_off", "integ_width"])
    if not 0 < found["integ_width"] < decks.CYCLE / 2:
        raise CharacteriseError(f"INTEG lasts {found['integ_width'] * 1e9:.3f} ns at its turn-off level "
                                f"{found['turn_off']:.3f} V")
    return found["integ_width"]


def comparator(folder, header, netlist_path, temp, vdd):
    """Signed comparator offsets before and after the production trim, read at temp and vdd."""
    loader = importlib.util.spec_from_file_location("comparator_trim", ROOT / "benches" / "comparator_trim.py")
    trim_bench = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(trim_bench)
    folder = Path(folder)

    # the trim session starts ngspice in the working folder, where it reads the kit's .spiceinit
    here, kit = os.getcwd(), os.environ.get("PDK")
    os.chdir(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        _, _, untrimmed, trimmed, _ = trim_bench.trim_offsets(folder, header, netlist_path, temp, vdd)
    except trim_bench.trim.TrimError as error:
        raise CharacteriseError(f"comparator trim: {error}") from None
    finally:
        os.chdir(here)
        if kit is None:
            os.environ.pop("PDK")
        else:
            os.environ["PDK"] = kit
    return untrimmed * 1e-3, trimmed * 1e-3


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise(folder, header, netlist):
    """Parameters of the real-number model at the run's corner and mismatch sample, in SI units.

    The corner's temperature and supply come from SIGNOFF_TEMP and SIGNOFF_VDD, and the sample from
    the header's seed (SIGNOFF_SEED names it in the labels). The netlist must hold every cell of CELLS.
    """
    cells = Path(netlist).read_text()
    for cell in CELLS:
        subckt_body(cells, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = number(os.environ.get("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    vdd = number(os.environ.get("SIGNOFF_VDD"), "SIGNOFF_VDD")
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    temperature = temp + 273.15

    levels = reading.references(CharacteriseError)
    found, noise = integrators(folder, header, netlist, levels)
    cpu = [("integrators", child_cpu())]
    white, flicker = white_and_flicker(noise)
    hold_gain, hold_offset = hold_line(found)
    sampled = sampling(folder, header, netlist)
    check_resistor_noise(sampled, temperature)
    cpu.append(("sampling", child_cpu()))
    cs1_p, cs1_n, sar_p, sar_n = array_capacitors(folder, header, netlist)
    cpu.append(("capacitors", child_cpu()))
    untrimmed, trimmed = comparator(folder, header, netlist, temp, vdd)
    cpu.append(("comparator", child_cpu()))
    quantizer_offset = quantizer(folder, header, netlist)
    cpu.append(("quantizer", child_cpu()))
    weight_y2 = quantizer_weight(folder, header, netlist, quantizer_offset)
    cpu.append(("quantizer weight", child_cpu()))
    width = integ_width(folder, header, netlist)
    cpu.append(("phases", child_cpu()))
    steps = ", ".join(f"{name} {now - before:.1f} s" for (name, now), (_, before) in zip(cpu, [("", 0.0)] + cpu))
    print(f"characterise: ngspice cpu by step: {steps}", file=sys.stderr)

    def mean(prefix):
        return 0.5 * (found[f"{prefix}_0"] + found[f"{prefix}_1"])

    parameters = {
        "ota1_gain": found["gain1"],
        "ota2_gain": found["gain2"],
        "ota1_offset_v": found["vg1"] - found["y1"] / found["gain1"],
        "ota2_offset_v": found["vg2"] - found["y2"] / found["gain2"],
        "ota1_tau_s": found["tau1"],
        "ota2_tau_s": found["tau2"],
        "cs1_p_f": cs1_p,
        "cs1_n_f": cs1_n,
        "cint1_f": mean("cint1"),
        "cint2_f": mean("cint2"),
        "cs2_f": mean("cs2"),
        "sar_weights_p": sar_p,
        "sar_weights_n": sar_n,
        "comparator_offset_v": trimmed,
        "comparator_offset_untrimmed_v": untrimmed,
        "quantizer_offset_v": quantizer_offset,
        "ota1_white_v_rthz": white,
        "ota1_flicker_v_rthz_10k": flicker,
        "ota1_unity_hz": found["unity1"],
        "sampling_noise_v2": 2 * sampled["variance"],
        "temperature_k": temperature,
        "weight_y2": weight_y2,
        "integ_width_s": width,
        "vrefp_v": levels["vrefp_level"],
        "vrefn_v": levels["vrefn_level"],
        "vcm_v": levels["vcm_level"],
        "hold_y1_gain": hold_gain,
        "hold_y1_offset_v": hold_offset,
    }
    drawn = [name for name in parameters
             if name.startswith(("ota", "cs", "cint", "sar", "comparator", "quantizer", "weight", "integ", "hold"))
             and not name.endswith(("_rthz", "_10k", "_unity_hz"))]
    parameters["labels"] = {
        "noise_estimate": ["ota1_white_v_rthz", "ota1_flicker_v_rthz_10k", "sampling_noise_v2"],
        "matching_figure": [],
        "kit_mismatch_model": drawn if seed else [],
        "sample": f"seed {seed}" if seed else "nominal, no mismatch",
    }
    return parameters


def printable(parameters):
    """Lines 'name = number', a list's items as name_0, name_1 and so on."""
    lines = []
    for name, value in parameters.items():
        if name == "labels":
            continue
        if isinstance(value, list):
            lines += [f"{name}_{index} = {item:.6e}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} = {value:.6e}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"characterise: {missing} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        parameters = characterise(folder, header, netlist)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print("\n".join(printable(parameters)))
    for kind, names in parameters["labels"].items():
        print(f"characterise: {kind}: {names if names else 'none'}", file=sys.stderr)
    print(f"characterise: {time.monotonic() - started:.1f} s wall, ngspice {child_cpu():.1f} s cpu", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
