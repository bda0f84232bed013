"""Datasheet curves from signoff run folders.

    python3 doc/plots.py loop RUN_FOLDER...   ota1 loop gain in INTEG from ota1_loop run folders
                                             (ota1_loop_integ.txt), written to doc/ota1_loop_gain.png
    python3 doc/plots.py swing [FOLDER]      first integrator peak swing per corner from the run.log of
                                             every converter and converter_negative run under FOLDER
                                             (default build/signoff/zoom_adc), written to doc/int1_swing.png

Needs matplotlib (doc/requirements.txt).
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWING_LIMIT_MV = 300.0
CORNER_ORDER = ("tt", "slow", "fast")


class PlotError(Exception):
    pass


def read_loop(folder):
    """Frequency, loop gain in dB and phase in degrees from an ota1_loop run folder."""
    path = Path(folder) / "ota1_loop_integ.txt"
    if not path.is_file():
        raise PlotError(f"no {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "loop_db", "loop_deg"]:
        raise PlotError(f"{path} does not start with the columns frequency, loop_db, loop_deg")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number} is not numeric") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number} is not three finite numbers")
        rows.append(row)
    if len(rows) < 10:
        raise PlotError(f"{path} holds {len(rows)} points")
    return [list(column) for column in zip(*rows)]


def read_peak(run_log):
    """The int1_peak_mv figure printed once in a converter run's log."""
    values = re.findall(r"(?m)^int1_peak_mv = (\S+)\s*$", Path(run_log).read_text())
    if len(values) != 1:
        raise PlotError(f"{run_log} prints int1_peak_mv {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{run_log} prints int1_peak_mv = {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PlotError(f"{run_log} prints int1_peak_mv = {values[0]!r}")
    return value


def read_swings(folder):
    """{bench: {corner: peak mV}} from the converter run folders under a signoff folder."""
    swings = {}
    for bench in ("converter", "converter_negative"):
        for run_log in sorted((Path(folder) / "spec" / bench).glob("*/run.log")):
            swings.setdefault(bench, {})[run_log.parent.name] = read_peak(run_log)
    if not swings:
        raise PlotError(f"no converter run.log under {folder}/spec")
    return swings


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def plot_loop(folders, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for folder in folders:
        frequency, gain, phase = read_loop(folder)
        label = Path(folder).name
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, phase, label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)


def plot_swing(folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    swings = read_swings(folder)
    corners = sorted({corner for runs in swings.values() for corner in runs}, key=corner_key)
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    width = 0.8 / len(swings)
    for index, (bench, runs) in enumerate(sorted(swings.items())):
        positions = [corners.index(corner) + (index - (len(swings) - 1) / 2) * width for corner in runs]
        axis.bar(positions, list(runs.values()), width, label=bench)
    axis.axhline(SWING_LIMIT_MV, color="red", linewidth=1, label="limit")
    axis.set_xticks(range(len(corners)), corners)
    axis.set_ylabel("peak |y1| (mV)")
    axis.set_ylim(0, SWING_LIMIT_MV * 1.15)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(arguments):
    if not arguments or arguments[0] not in ("loop", "swing"):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if arguments[0] == "loop":
            if len(arguments) < 2:
                raise PlotError("loop needs at least one ota1_loop run folder")
            png = ROOT / "doc" / "ota1_loop_gain.png"
            plot_loop(arguments[1:], png)
        else:
            png = ROOT / "doc" / "int1_swing.png"
            plot_swing(arguments[1] if len(arguments) > 1 else ROOT / "build" / "signoff" / "zoom_adc", png)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"written {png} ({png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
