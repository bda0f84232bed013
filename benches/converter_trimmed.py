import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import comparator_trim  # noqa: E402
from zoomadc import reading, trim  # noqa: E402

ROOT = comparator_trim.ROOT
INPUT_DEVICE = f"n.{comparator_trim.CONVERTER_COMPARATOR}.xminp.nsg13_lv_pmos"
FIGURES = ("trim_code", "offset_at_trim_mv", "offset_trimmed_mv", "input_delvto_uv", "converter_input_delvto_uv",
           "trim_pins", "coarse_error_lsb", "int1_peak_mv")

CHECK = f"""* the comparator's draw and the trim pins, as the converter ran them
.control
let input_delvto_uv = @{INPUT_DEVICE}[delvto] * 1e6
echo "converter_input_delvto_uv = $&input_delvto_uv"
let trim_pins = 8 * (@vtrim3[dc] gt 0) + 4 * (@vtrim2[dc] gt 0) + 2 * (@vtrim1[dc] gt 0) + (@vtrim0[dc] gt 0)
echo "trim_pins = $&trim_pins"
.endc"""

CHECKS = ("converter_input_delvto_uv", "trim_pins")

_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_values(text, names=None):
    """{name: number} of the lines 'name = number', of the given names only if there are any; a name printed
    twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and (names is None or match[1] in names):
            values[match[1]] = reading.number(match[2], match[1], trim.TrimError)
    return values


def check_same_sample(search_uv, converter_uv):
    # ngspice's echo keeps six digits
    if abs(search_uv - converter_uv) > 1e-3 + 1e-5 * abs(search_uv):
        raise trim.TrimError(f"the search's comparator drew {search_uv} uV and the converter's {converter_uv} uV: "
                             "they are not the same sample")


def run_converter(source, header, netlist, folder, code):
    deck = folder / "converter_run.sp"
    deck.write_text(comparator_trim.converter_deck(source, header, netlist, folder, extra=[CHECK, f".param trim_code = {code}"]))
    log = folder / "converter_run.log"
    with open(log, "w") as output:
        subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    failure = comparator_trim.FAILURE.search(text)
    if failure:
        for name, value in read_values(text, CHECKS).items():
            print(f"{name} = {value:.6g}")
        raise trim.TrimError(f"the converter run failed: {failure.group(0).strip()}; see {log}")
    post = subprocess.run([sys.executable, "-m", "zoomadc.converter"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    if post.returncode:
        raise trim.TrimError(f"the converter post failed: {post.stderr.strip()}")
    return read_values(text) | read_values(post.stdout)


def record(runs, path, command):
    """One line a sample from the command logs of a signoff sim run, written whether or not the runs finished."""
    lines = ["written by make converter-trimmed (benches/converter_trimmed.py record), on the schematic",
             f"$ {command}", "sample  " + "  ".join(FIGURES)]
    logs = sorted(Path(runs).glob("spec/converter_trimmed/*/command.log"), key=lambda log: int(log.parent.name.split("_")[-1]))
    if not logs:
        raise trim.TrimError(f"no command logs under {runs}")
    for log in logs:
        text = log.read_text()
        run = log.parent / "converter_run.log"
        values = (read_values(run.read_text(), CHECKS) if run.is_file() else {}) | read_values(text)
        figures = [f"{values[name]:g}" if name in values else "-" for name in FIGURES]
        stop = [line.replace(f"{ROOT}/", "") for line in text.splitlines() if line.startswith("converter_trimmed:")]
        if stop and run.is_file() and (when := re.search(r"Timestep too small; time = ([^,\s]+)", run.read_text())):
            stop[-1] += f", at {float(when[1]) * 1e6:.2f} us"
        lines.append(f"{log.parent.name}  " + "  ".join(figures) + (f"  ({stop[-1]})" if stop else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    if sys.argv[1:2] == ["record"]:
        record(*sys.argv[2:5])
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "converter.sp"
    started = time.monotonic()

    # the search on the comparator that the converter deck draws at this seed
    draws = comparator_trim.converter_draws(source, header, netlist, folder)
    result = comparator_trim.search(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]),
                                    float(os.environ["SIGNOFF_VDD"]), draws)
    search_uv = [value for device, name, value in draws if device.endswith(".xminp.nsg13_lv_pmos") and name == "delvto"][0] * 1e6
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"input_delvto_uv = {search_uv:.4f}", flush=True)

    # the converter with that code on its pins
    code = int(result["trim_code"])
    values = run_converter(source, header, netlist, folder, code)
    for name in ("converter_input_delvto_uv", "trim_pins", "coarse_error_lsb", "int1_peak_mv", "analog_power_uw",
                 "boot_stress_v", "sample_margin_ns"):
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    check_same_sample(search_uv, values["converter_input_delvto_uv"])
    if values["trim_pins"] != code:
        raise trim.TrimError(f"the converter's trim pins carry {values['trim_pins']:g}, not {code}")
    print(f"run time {time.monotonic() - started:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, KeyError, IndexError) as error:
        print(f"converter_trimmed: {error}", file=sys.stderr)
        sys.exit(1)
