import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import comparator_trim  # noqa: E402
from zoomadc import model, swing  # noqa: E402
from zoomadc.characterise import characterise  # noqa: E402
from zoomadc.converter import MeasurementError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 100
START = 1e-6

CONTROL = """.control
set num_threads=1
* the XSPICE default of trtol = 1 makes the run seven times longer for no accuracy the figures need
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(k4) v(k3) v(k2) v(k1) v(k0) v(valid) v(bit) v(xdut.ptop) v(xdut.integ)
+ v(xdut.xmod.y1p) v(xdut.xmod.y1n) v(xdut.xmod.y2p) v(xdut.xmod.y2n)
tran 0.5n 51.2u 0 5n uic

let vin = v(inp) - v(inn)
let ptop = v(xdut.ptop)
let kval = 16 * (v(k4) gt {half}) + 8 * (v(k3) gt {half}) + 4 * (v(k2) gt {half}) + 2 * (v(k1) gt {half}) + (v(k0) gt {half})
let valid = v(valid)
let bitval = v(bit)
let y1 = v(xdut.xmod.y1p) - v(xdut.xmod.y1n)
let y2 = v(xdut.xmod.y2p) - v(xdut.xmod.y2n)
let integ = v(xdut.integ)
linearize vin ptop kval valid bitval y1 y2 integ
wrdata swing.dat vin ptop kval valid bitval y1 y2 integ
.endc
"""

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"Transient op|Unable to open|Undefined parameter", re.M)


def run_converter(folder, header, netlist, supply):
    deck = folder / "converter_swing.sp"
    deck.write_text(comparator_trim.converter_deck(ROOT / "benches/converter.sp", header, netlist, folder, controls=False,
                                                   extra=[CONTROL.format(half=supply / 2)]))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    log = folder / "converter_swing.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise MeasurementError(f"converter run failed ({reason}), see {log}")
    return read_table(folder / "swing.dat", swing.COLUMNS)


def compare(folder, records, characterised):
    """Replay the transistor run in the model and compare the two.

    y1 is compared as replayed. With the bits held, y2 integrates any constant input difference twice
    (79 uV gave 45 % at tt), so y2 and the signs of w are compared on a second replay whose ota1 offset
    takes up the steady drift of y1, which does not depend on y2.
    """
    settings = model.settings_from(characterised)
    replay = list(zip(records["input"], records["code"], records["bit"]))
    replayed = model.run_model(folder, settings, CYCLES, replay=replay, start=records["start"], name="replay")
    if list(replayed["code"]) != list(records["code"]) or list(replayed["bit"]) != list(records["bit"]):
        raise MeasurementError("the replay did not reproduce the recorded codes and bits")

    a1 = sum(settings["cs1_p"]) / settings["cint1"]
    alignment = swing.offset_alignment(replayed["y1"], records["y1"], a1)
    aligned_settings = dict(settings, ota1_offset=settings["ota1_offset"] + alignment)
    aligned = model.run_model(folder, aligned_settings, CYCLES, replay=replay, start=records["start"], name="aligned")

    free = model.run_model(folder, settings, CYCLES, replay=replay, start=records["start"], own_decisions=True,
                           name="free")
    return {
        "swing_error_pct": swing.swing_error_pct(replayed["y1"], records["y1"]),
        "y2_error_pct": swing.swing_error_pct(aligned["y2"], records["y2"]),
        "sign_mismatches": swing.sign_mismatches(aligned["w"], records["bit"], settings["quantizer_offset"]),
        "alignment_offset_uv": alignment * 1e6,
        "aligned_swing_error_pct": swing.swing_error_pct(aligned["y1"], records["y1"]),
        "unaligned_y2_error_pct": swing.swing_error_pct(replayed["y2"], records["y2"]),
        "transistor_y1_swing_mv": np.ptp(records["y1"]) * 1e3,
        "model_y1_swing_mv": np.ptp(replayed["y1"]) * 1e3,
        "transistor_y2_swing_mv": np.ptp(records["y2"]) * 1e3,
        "model_y2_swing_mv": np.ptp(aligned["y2"]) * 1e3,
        "free_y1_swing_mv": np.ptp(free["y1"]) * 1e3,
        "free_swing_error_pct": swing.swing_error_pct(free["y1"], records["y1"]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        table = run_converter(folder, header, netlist, supply)
        records = swing.cycle_records(table, supply, START, CYCLES)
        characterised = characterise(folder / "characterise", header, netlist)
        figures = compare(folder, records, characterised)
    except KeyError as error:
        print(f"model_swing: {error} is not set", file=sys.stderr)
        return 1
    except (MeasurementError, model.ModelError) as error:
        print(f"model_swing: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"sign dead band: {swing.DEAD_BAND * 1e3:.0f} mV about the quantiser's trip point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
