import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        table = run_converter(folder, header, netlist, supply)
        records = swing.cycle_records(table, supply, START, CYCLES)
        characterised = characterise(folder / "characterise", header, netlist)
        figures = swing.compare(folder, records, characterised)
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
