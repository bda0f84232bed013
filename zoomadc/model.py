import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from zoomadc import spectrum

ROOT = Path(__file__).resolve().parent.parent
# the controller with whatever cells it instantiates, without the d_cosim wrapper
SOURCES = tuple(path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "zoom_controller_cosim.sv")
SAMPLE_RATE = 2e6
LSB = 1.68 / 32
FULL_SCALE_POWER = 0.8 ** 2 / 2
COLUMNS = ("cycle", "input", "code", "level", "bit", "y1", "y2", "w", "ovr", "sampling_noise", "white_noise",
           "flicker_noise")

# quantiser weights and third integrator of each loop order; the product's order 2 takes its y2 weight
# from the characterisation
LOOP_ORDERS = {
    1: {"weight_y2": 0.0, "weight_y3": 0.0, "a3": 0.0},
    2: {"weight_y3": 0.0, "a3": 0.0},
    3: {"weight_y2": 1.347, "weight_y3": 0.756, "a3": 0.25},
}


class ModelError(Exception):
    pass


def characterise_run():
    """Run folder and block parameters of a signoff command bench, from its environment."""
    from zoomadc.characterise import characterise

    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ModelError(f"{error} is not set") from None
    return folder, characterise(folder / "characterise", header, netlist)


def settings_from(characterised, sampling_scale=1.0, order=2, noise=("sampling", "white", "flicker")):
    """Model parameters from a characterise() result.

    sampling_scale multiplies both zoom arrays and Cint1, so a1 stays and the kT/C variance
    divides by it. noise names the sources left on.
    """
    c = characterised
    try:
        white = c["ota1_white_v_rthz"] * math.sqrt(math.pi / 2 * c["ota1_unity_hz"])
        settings = {
            "vrefp": c["vrefp_v"], "vrefn": c["vrefn_v"], "vcm": c["vcm_v"],
            "cs1_p": [value * sampling_scale for value in c["cs1_p_f"]],
            "cs1_n": [value * sampling_scale for value in c["cs1_n_f"]],
            "cint1": c["cint1_f"] * sampling_scale,
            "ota1_gain": c["ota1_gain"], "ota1_offset": c["ota1_offset_v"], "ota1_tau": c["ota1_tau_s"],
            "cs2": c["cs2_f"], "cint2": c["cint2_f"],
            "ota2_gain": c["ota2_gain"], "ota2_offset": c["ota2_offset_v"], "ota2_tau": c["ota2_tau_s"],
            "t_integ": c["integ_width_s"],
            "hold_y1_gain": c["hold_y1_gain"], "hold_y1_offset": c["hold_y1_offset_v"],
            "weight_y2": c["weight_y2"],
            "quantizer_offset": c["quantizer_offset_v"],
            "sar_p": list(c["sar_weights_p"]), "sar_n": list(c["sar_weights_n"]),
            "comparator_offset": c["comparator_offset_v"],
            "sampling_sigma": math.sqrt(c["sampling_noise_v2"] / sampling_scale) if "sampling" in noise else 0.0,
            "white_sigma": white if "white" in noise else 0.0,
            "flicker_k": c["ota1_flicker_v_rthz_10k"] ** 2 * 1e4 if "flicker" in noise else 0.0,
        }
    except KeyError as error:
        raise ModelError(f"characterisation has no {error}") from None
    if len(settings["cs1_p"]) != 32 or len(settings["cs1_n"]) != 32:
        raise ModelError("each zoom array needs 32 unit capacitances")
    if len(settings["sar_p"]) != 6 or len(settings["sar_n"]) != 6:
        raise ModelError("each SAR array needs five weights and a dummy")
    settings["loop_order"] = order
    settings.update(LOOP_ORDERS[order])
    return settings


def coherent_frequency(target, cycles, rate=SAMPLE_RATE):
    """Frequency of the odd bin nearest target, so the record holds whole periods."""
    bin_index = round(target * cycles / rate)
    if bin_index % 2 == 0:
        bin_index += 1
    return bin_index * rate / cycles


def write_parameters(path, settings):
    lines = []
    for name, value in settings.items():
        if isinstance(value, (list, tuple)):
            lines += [f"{name} {index} {float(item)!r}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} 0 {float(value)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """Build the model once in its run folder.

    Verilator, because Icarus takes about 400 s for 2^20 cycles against Verilator's 7 s.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "obj_dir" / "zoom_adc_model"
    if not image.exists():
        if shutil.which("verilator") is None:
            raise ModelError("verilator not found")
        # -O1 builds faster than Verilator's default and runs about a fifth faster
        result = subprocess.run(["verilator", "--binary", "-j", "1", "-CFLAGS", "-O1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                                 "--top-module", "zoom_adc_model", "-o", "zoom_adc_model", *map(str, SOURCES)],
                                cwd=folder, capture_output=True, text=True)
        (folder / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not image.exists():
            raise ModelError(f"verilator failed, see {folder / 'verilator.log'}")
    return image


def read_output(path, cycles):
    """The model's per-cycle table, from its rows of little-endian doubles in COLUMNS order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    data = np.fromfile(path, dtype="<f8")
    if data.size != cycles * len(COLUMNS):
        raise ModelError(f"{path}: {data.size} values, expected {cycles} cycles of {len(COLUMNS)}")
    data = data.reshape(cycles, len(COLUMNS))
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: non-finite value")
    if np.any(data[:, 0] != np.arange(cycles)):
        raise ModelError(f"{path}: cycles out of order")
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    for name in ("code", "level", "bit", "ovr"):
        if np.any(table[name] != np.round(table[name])):
            raise ModelError(f"{path}: {name} is not a whole number")
        table[name] = table[name].astype(int)
    return table


REPLAY_MODES = {"held": 1, "free": 2, "step": 3}


def run_model(folder, settings, cycles, m=1, amplitude=0.0, frequency=10e3, phase=0.0, offset=0.0, seed=1, replay=None,
              mode="held", start=(0.0, 0.0), name="model"):
    """Run the model and return its per-cycle table.

    replay holds a record for every cycle: (input, code, bit), with the integrator states (y1, y2)
    that the cycle starts from added for mode step. Mode held drives the recorded codes and bits from
    start, mode free keeps only the inputs, and mode step also starts each cycle from its recorded
    state.
    """
    folder = Path(folder)
    image = compile_model(folder)
    parameters = folder / f"{name}.par"
    output = folder / f"{name}.out"
    log = folder / f"{name}.log"
    output.unlink(missing_ok=True)
    if mode not in REPLAY_MODES:
        raise ModelError(f"unknown replay mode {mode!r}")

    run = dict(settings)
    run.update({"cycles": cycles, "m": m, "seed": seed, "input_amplitude": amplitude, "input_frequency": frequency,
                "input_phase": phase, "input_offset": offset, "replay": 0 if replay is None else REPLAY_MODES[mode],
                "y1_start": start[0], "y2_start": start[1]})
    write_parameters(parameters, run)
    arguments = [str(image), f"+parameters={parameters}", f"+output={output}"]
    if replay is not None:
        if len(replay) < cycles:
            raise ModelError(f"{len(replay)} replay records for {cycles} cycles")
        width = 5 if mode == "step" else 3
        if any(len(record) != width for record in replay):
            raise ModelError(f"mode {mode} needs replay records of {width} values")
        lines = []
        for record in replay:
            state = record[3:] if width == 5 else (0.0, 0.0)
            lines.append(f"{float(record[0])!r} {int(record[1])} {int(record[2])} {float(state[0])!r} {float(state[1])!r}\n")
        records = folder / f"{name}.replay"
        records.write_text("".join(lines))
        arguments.append(f"+replay={records}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model:" in result.stdout:
        raise ModelError(f"model run failed, see {log}")
    return read_output(output, cycles)


def output_voltage(table):
    return (table["level"] - 16) * LSB


def swing(values):
    return float(np.max(values) - np.min(values))


def ideal_characterisation():
    """Exact capacitors, near-infinite gain, full settling, no offset and no noise."""
    unit = 62.5e-15
    return {
        "ota1_gain": 1e9, "ota2_gain": 1e9, "ota1_offset_v": 0.0, "ota2_offset_v": 0.0,
        "ota1_tau_s": 1e-12, "ota2_tau_s": 1e-12,
        "cs1_p_f": [unit] * 32, "cs1_n_f": [unit] * 32, "cint1_f": 4e-12, "cint2_f": 1e-12, "cs2_f": 0.25e-12,
        "sar_weights_p": [16 * unit, 8 * unit, 4 * unit, 2 * unit, unit, unit],
        "sar_weights_n": [16 * unit, 8 * unit, 4 * unit, 2 * unit, unit, unit],
        "comparator_offset_v": 0.0, "comparator_offset_untrimmed_v": 0.0, "quantizer_offset_v": 0.0,
        "ota1_white_v_rthz": 0.0, "ota1_flicker_v_rthz_10k": 0.0, "ota1_unity_hz": 1e7, "sampling_noise_v2": 0.0,
        "weight_y2": 2.0, "integ_width_s": 120e-9, "vrefp_v": 1.02, "vrefn_v": 0.18, "vcm_v": 0.6,
        "hold_y1_gain": 1.0, "hold_y1_offset_v": 0.0,
        "temperature_k": 300.15, "labels": {},
    }


BAND = (9950.0, 10050.0)
SMALL_AMPLITUDE = 0.8e-3
RECORD_CYCLES = 2 ** 20


def inband_powers(values, frequency):
    """In-band noise and tone power (V^2) of one record of output values."""
    try:
        return spectrum.inband_powers(values, SAMPLE_RATE, BAND, frequency)
    except spectrum.SpectrumError as error:
        raise ModelError(f"spectrum: {error}") from None


def decibels(power, reference):
    try:
        return spectrum.decibels(power, reference)
    except spectrum.SpectrumError as error:
        raise ModelError(f"spectrum: {error}") from None


def dynamic_range(folder, settings, seeds, cycles=RECORD_CYCLES, amplitude=SMALL_AMPLITUDE, m=1, columns=(), name="dr"):
    """Dynamic range and tone level over one record a seed, each a tone of the given amplitude.

    Noise and tone powers are averaged over the records before they are put in decibels. The in-band
    noise of each table column in columns is averaged the same way, under the column's name.
    """
    if not seeds:
        raise ModelError("no noise seeds")
    frequency = coherent_frequency(10e3, cycles)
    sums = dict.fromkeys(("noise_v2", "tone_v2", *columns), 0.0)
    records, peaks = [], [0.0, 0.0]
    for seed in seeds:
        table = run_model(folder, settings, cycles, m=m, amplitude=amplitude, frequency=frequency, seed=seed, name=name)
        noise, tone = inband_powers(output_voltage(table), frequency)
        records.append(decibels(FULL_SCALE_POWER, noise))
        sums["noise_v2"] += noise
        sums["tone_v2"] += tone
        for column in columns:
            sums[column] += inband_powers(table[column], frequency)[0]
        peaks = [max(peaks[0], float(np.max(np.abs(table["y1"])))), max(peaks[1], float(np.max(np.abs(table["y2"]))))]

    result = {key: value / len(seeds) for key, value in sums.items()}
    result.update({"dr_db": decibels(FULL_SCALE_POWER, result["noise_v2"]),
                   "tone_dbfs": decibels(result["tone_v2"], FULL_SCALE_POWER),
                   "frequency_hz": frequency, "record_dr_db": records, "y1_peak_v": peaks[0], "y2_peak_v": peaks[1]})
    return result


def over_range_events(table, range_v, in_range_peak, m=1, quiet=16):
    """Cycles from the first sample beyond range_v to OVR, and from the input's return within range
    to recovery.

    The loop counts as recovered at the first cycle that starts quiet cycles with no level clipped
    against the bit and with |y1| within 1.2 times in_range_peak.
    """
    outside = np.abs(table["input"]) > range_v
    ovr = np.nonzero(table["ovr"])[0]
    if not np.any(outside):
        raise ModelError("the input never leaves the range")
    if len(ovr) == 0:
        raise ModelError("OVR never rose")
    first_outside = int(np.argmax(outside))
    back = first_outside + int(np.argmax(~outside[first_outside:]))
    if outside[back]:
        raise ModelError("the input never returns within the range")
    code, bit = table["code"], table["bit"]
    clipped = ((bit == 1) & (code + 1 + m > 32)) | ((bit == 0) & (code - m < 0))
    calm = ~clipped & (np.abs(table["y1"]) <= 1.2 * in_range_peak)
    recovered = next((index for index in range(back, len(calm) - quiet + 1) if np.all(calm[index:index + quiet])), None)
    if recovered is None:
        raise ModelError("the loop does not recover after the input returns within the range")
    return {"over_range_first_cycle": first_outside, "ovr_first_cycle": int(ovr[0]),
            "cycles_to_ovr": int(ovr[0]) - first_outside,
            "ovr_pulses_first_event": int(np.sum(table["ovr"][first_outside:recovered])),
            "input_back_cycle": back, "recovered_cycle": recovered, "recovery_cycles": recovered - back,
            "ovr_to_recovery_cycles": recovered - int(ovr[0])}


def main(argv=None):
    """dr_db and integrator peaks at M = 1 from a parameter file in characterise()'s keys, or ideal ones."""
    import argparse
    import json

    parser = argparse.ArgumentParser(prog="python3 -m zoomadc.model")
    parser.add_argument("parameters", nargs="?", help="JSON file of characterise() keys; ideal values without it")
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--cycles", type=int, default=2 ** 20)
    arguments = parser.parse_args(argv)
    try:
        if arguments.parameters:
            characterised = json.loads(Path(arguments.parameters).read_text())
        else:
            characterised = ideal_characterisation()
        figures = dynamic_range(arguments.folder, settings_from(characterised), (1,), cycles=arguments.cycles)
    except (ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"dr_db = {figures['dr_db']:.2f}")
    print(f"tone_dbfs = {figures['tone_dbfs']:.2f}")
    print(f"y1_peak_mv = {figures['y1_peak_v'] * 1e3:.4g}")
    print(f"y2_peak_mv = {figures['y2_peak_v'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
